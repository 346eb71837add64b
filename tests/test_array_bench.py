"""The array bench drives each gate line like qdac_driver's last stage of that bit."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def driver_scales(text):
    found = dict(re.findall(r"(?m)^xb(\d) q\d qn\d sign signn gp\d gn\d VDD VSS qdac_driver_bit scale=(\S+) gate=\S+$", text))
    return {int(bit): float(scale) for bit, scale in found.items()}


def bench_scales(text):
    line = re.search(r"(?m)^\.param (scale0=.*)$", text)
    return {int(bit): float(scale) for bit, scale in re.findall(r"scale(\d)=(\S+)", line[1])} if line else {}


def test_bench_scales_follow_the_driver():
    driver = driver_scales((ROOT / "spice" / "qdac_driver.spice").read_text())
    bench = bench_scales((ROOT / "benches" / "array.sp").read_text())
    assert sorted(driver) == list(range(8))
    assert bench == driver


def test_a_changed_scale_is_seen():
    text = (ROOT / "spice" / "qdac_driver.spice").read_text()
    changed = re.sub(r"(xb7 .* scale=)(\S+)", lambda match: match[1] + str(2 * float(match[2])), text)
    assert driver_scales(changed)[7] == 2 * driver_scales(text)[7]
    assert driver_scales(changed) != bench_scales((ROOT / "benches" / "array.sp").read_text())
