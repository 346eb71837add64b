import importlib.util
import subprocess
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cpu_profile", Path(__file__).resolve().parent.parent / "doc" / "cpu_profile.py")
cpu_profile = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_profile)

NETLIST = """* two levels
.subckt inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends inv
.subckt pair A Y VDD VSS
x1 A m VDD VSS inv
x2 m Y
+ VDD VSS inv
xr Y VSS VSS rppd w=0.5u l=10u
.ends pair
"""


def test_mos_count_flattens_calls_and_continuation_lines():
    netlist = cpu_profile.subcircuits(NETLIST)
    assert cpu_profile.mos_count(netlist, "inv") == 2
    assert cpu_profile.mos_count(netlist, "pair") == 4


def test_mos_count_refuses_an_unknown_cell():
    with pytest.raises(cpu_profile.ProfileError):
        cpu_profile.mos_count(cpu_profile.subcircuits(NETLIST), "qdac_driver")


def test_seconds_reads_spice_times_and_refuses_garbage():
    assert cpu_profile.seconds("4.85u") == pytest.approx(4.85e-6)
    assert cpu_profile.seconds("5.53125e-6") == pytest.approx(5.53125e-6)
    assert cpu_profile.seconds("500p") == pytest.approx(5e-10)
    with pytest.raises(cpu_profile.ProfileError):
        cpu_profile.seconds("4.85x")


REPORT = """# Overhead  Pid:Command  Shared Object
    40.00%  200:ngspice  psp103.osdi
    10.00%  200:ngspice  ngspice
     8.00%  100:ngspice  psp103.osdi
     2.00%  100:ngspice  ngspice
     5.00%  300:python3  libpython3.11.so
"""


def fake_report(stdout, code=0):
    return lambda *args, **kwargs: subprocess.CompletedProcess(args, code, stdout, "")


def test_shares_are_those_of_the_busiest_ngspice_process(monkeypatch):
    monkeypatch.setattr(cpu_profile.subprocess, "run", fake_report(REPORT))
    assert cpu_profile.shares("x.perf") == pytest.approx({"psp103.osdi": 0.8, "ngspice": 0.2})
    order = REPORT.splitlines()
    monkeypatch.setattr(cpu_profile.subprocess, "run", fake_report("\n".join([order[0], *order[3:5], *order[1:3]])))
    assert cpu_profile.shares("x.perf") == pytest.approx({"psp103.osdi": 0.8, "ngspice": 0.2})


@pytest.mark.parametrize("stdout,code", [("", 0), ("    5.00%  300:python3  libpython3.11.so\n", 0), (REPORT, 1)])
def test_shares_fail_without_an_ngspice_process_or_a_report(monkeypatch, stdout, code):
    monkeypatch.setattr(cpu_profile.subprocess, "run", fake_report(stdout, code))
    with pytest.raises(cpu_profile.ProfileError):
        cpu_profile.shares("x.perf")


def test_mos_share_splits_the_model_and_maths_by_instances():
    shares = {"psp103.osdi": 0.5, "libm.so.6": 0.1, "ngspice": 0.4}
    mos = {"qdac_driver": 100, "qdac_array": 300}
    assert cpu_profile.mos_share(shares, mos, "qdac_driver") == pytest.approx(0.15)
    assert cpu_profile.mos_share(shares, mos, "qdac_array") == pytest.approx(0.45)
    assert cpu_profile.mos_share(shares, {"qdac_driver": 0}, "qdac_driver") == 0
