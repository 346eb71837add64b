"""qdac_driver's netlist: its ports, its device count and the buffer's dummy loads."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "qdac_driver.spice"
PORTS = ("VDD VSS CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 SGN RSTI STBI gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 "
         "gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 RST STB")


def subcircuits(text):
    """{name: (ports, [instance lines])}, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for name, ports, body in re.findall(r"(?ms)^\.subckt (\S+) (.*?)$(.*?)^\.ends", text):
        ports = " ".join(word for word in ports.split() if "=" not in word)
        found[name] = (ports, [line for line in body.split("\n") if line[:1].lower() == "x"])
    return found


def mos_count(circuits, name):
    count = 0
    for line in circuits[name][1]:
        model = [word for word in line.split() if "=" not in word][-1]
        count += 1 if model.startswith("sg13_") else mos_count(circuits, model)
    return count


def test_ports_are_as_the_block_expects():
    assert subcircuits(NETLIST.read_text())["qdac_driver"][0] == PORTS


def test_device_count_stays_lean():
    circuits = subcircuits(NETLIST.read_text())
    assert mos_count(circuits, "qdac_driver_flop") == 22
    assert mos_count(circuits, "qdac_driver") <= 450


def test_buffer_dummies_make_up_to_the_widest_slice():
    text = re.sub(r"\n\+", " ", NETLIST.read_text())
    slices = [dict((key, float(value)) for key, value in re.findall(r"\b(\w+)=(\S+)u", line))
              for line in re.findall(r"(?m)^xb\d .* qdac_driver_bit .*$", text)]
    assert len(slices) == 8
    loads_p = [size["norp"] + size["norn"] + size["padp"] for size in slices]
    loads_n = [size["nandp"] + size["nandn"] + size["padn"] for size in slices]
    assert max(loads_p) - min(loads_p) < 0.015
    assert max(loads_n) - min(loads_n) < 0.015
    assert min(size["padp"] for size in slices) == min(size["padn"] for size in slices) == 0.15
