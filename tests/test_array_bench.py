"""The array bench drives each gate line like qdac_driver's last stage of that bit."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the inverter of spice/checks/qdac_array_unit.sp, whose switching resistance the bench divides
UNIT_NMOS = 0.3
UNIT_PMOS = 0.6


def driver_scales(text):
    """{(bit, 'p' or 'n'): scale}: each last inverter against the unit one, the mean of its two halves."""
    found = re.findall(r"(?m)^xb(\d) q\d sn gp\d gn\d VDD VSS qdac_driver_bit"
                       r" wpn=(\S+)u wpp=(\S+)u wnp=(\S+)u wnn=(\S+)u(?: ngp=\d+ ngn=\d+)?$", text)
    scales = {}
    for bit, wpn, wpp, wnp, wnn in found:
        scales[int(bit), "p"] = round((float(wpn) / UNIT_NMOS + float(wpp) / UNIT_PMOS) / 2, 2)
        scales[int(bit), "n"] = round((float(wnn) / UNIT_NMOS + float(wnp) / UNIT_PMOS) / 2, 2)
    return scales


def bench_scales(text):
    found = re.findall(r"\bscale([pn])(\d)=(\S+)", "\n".join(re.findall(r"(?m)^\.param (scale.*)$", text)))
    return {(int(bit), side): float(scale) for side, bit, scale in found}


def test_bench_scales_follow_the_driver():
    driver = driver_scales((ROOT / "spice" / "qdac_driver.spice").read_text())
    bench = bench_scales((ROOT / "benches" / "array.sp").read_text())
    assert sorted(driver) == [(bit, side) for bit in range(8) for side in "np"]
    assert bench == driver


def test_a_changed_width_is_seen():
    text = (ROOT / "spice" / "qdac_driver.spice").read_text()
    changed = re.sub(r"(?m)^(xb7 .* wpn=)(\S+)u", lambda match: f"{match[1]}{2 * float(match[2]):g}u", text)
    assert driver_scales(changed)[7, "p"] > driver_scales(text)[7, "p"]
    assert driver_scales(changed)[7, "n"] == driver_scales(text)[7, "n"]
    assert driver_scales(changed) != bench_scales((ROOT / "benches" / "array.sp").read_text())
