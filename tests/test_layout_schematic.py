import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from schematic import Schematic, SchematicError  # noqa: E402

NETLIST = """* two gates
.param unit=0.3u
.subckt inv A Y VDD VSS wn={unit} wp={2*wn} ng=1
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
+ as=0.1p ad=0.1p
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends inv

.subckt pair IN OUT VDD VSS scale=1
.param big={nint(scale*3)*0.2u}
x1 IN mid VDD VSS inv
x2 mid OUT VDD VSS inv wn={big} ng=3  $ last stage
.ends

.subckt top A Z VDD VSS
xa A Z VDD VSS pair scale=2
.ends
"""


def test_flattens_a_known_netlist():
    devices = Schematic(NETLIST).flatten("top")
    found = [(d.name, d.kind, d.drain, d.gate, d.source, d.bulk, round(d.w * 1e6, 4), round(d.l * 1e6, 4), d.ng)
             for d in devices]
    assert found == [
        ("xa_x1_xp", "p", "xa_mid", "A", "VDD", "VDD", 0.6, 0.13, 1),
        ("xa_x1_xn", "n", "xa_mid", "A", "VSS", "VSS", 0.3, 0.13, 1),
        ("xa_x2_xp", "p", "Z", "xa_mid", "VDD", "VDD", 2.4, 0.13, 3),
        ("xa_x2_xn", "n", "Z", "xa_mid", "VSS", "VSS", 1.2, 0.13, 3),
    ]


def test_nets_differ_only_by_case_are_one_net():
    text = NETLIST.replace("x1 IN mid", "x1 IN MID")
    devices = Schematic(text).flatten("top")
    assert {d.drain for d in devices if d.path[:2] == ("xa", "x1")} == {"xa_mid"}


@pytest.mark.parametrize("line, says", [
    ("xp Y A VDD VDD sg13_lv_pmos w={wp*} l=0.13u ng={ng}", "cannot read the expression"),
    ("xp Y A VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}", "needs drain, gate, source and bulk"),
    ("xp Y A VDD VDD sg13_lv_pmos w={wq} l=0.13u ng={ng}", "unknown parameter"),
    ("rp Y A 1k", "cannot place"),
    ("xp Y A VDD VDD sg13_hv_pmos w={wp} l=0.13u ng={ng}", "neither a kit transistor nor a subcircuit"),
])
def test_garbled_line_fails(line, says):
    text = NETLIST.replace("xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}", line)
    with pytest.raises(SchematicError, match=says):
        Schematic(text).flatten("top")
