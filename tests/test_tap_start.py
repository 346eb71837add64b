"""The tap_start bench's measurement (benches/tap_start.ctl) on an ideal RC with a known answer."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tap_start_rc.sp"
PARAMS = ".param rup=32.3k rlo=37.7k ctap=29p tramp=10n tstop=10u"


def run(tmp_path, rup=32.3e3, rlo=37.7e3, ctap=29e-12, tstop=10e-6, node="tap"):
    """Run the case with the given values; return ngspice's exit code and the printed figures."""
    text = CASE.read_text()
    assert PARAMS in text
    text = text.replace(PARAMS, f".param rup={rup} rlo={rlo} ctap={ctap} tramp=10n tstop={tstop}")
    # the case's netlist lines name the node " tap "; nothing else in it does
    text = text.replace(" tap ", f" {node} ")
    (tmp_path / "rc.sp").write_text(text)
    shutil.copy(ROOT / "benches" / "tap_start.ctl", tmp_path)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.e]+)$", done.stdout, re.MULTILINE)}
    return done.returncode, figures


def expected(rup, rlo, ctap, tramp=10e-9):
    """Level, time constant and time from the ramp's end to 1 mV below the level, for a ramp input."""
    level = 0.7 * rlo / (rup + rlo)
    tau = rup * rlo / (rup + rlo) * ctap
    # after a ramp of length tramp the error is level * tau / tramp * (1 - exp(-tramp / tau)) * exp(-t / tau)
    start = level * tau / tramp * (1 - math.exp(-tramp / tau))
    return level, tau, tau * math.log(start / 1e-3)


@pytest.mark.parametrize("rup, rlo, ctap", [(32.3e3, 37.7e3, 29e-12), (37.7e3, 32.3e3, 14.5e-12)])
def test_known_rc(tmp_path, rup, rlo, ctap):
    code, figures = run(tmp_path, rup, rlo, ctap)
    level, tau, settle = expected(rup, rlo, ctap)
    assert code == 0
    assert figures["tap_mv"] == pytest.approx(1000 * level, abs=0.01)
    assert figures["tau_us"] == pytest.approx(1e6 * tau, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(1e6 * settle, rel=2e-3)


def test_record_too_short_for_the_tap_to_settle_fails(tmp_path):
    code, figures = run(tmp_path, ctap=290e-12)
    assert code != 0
    assert "tau_us" not in figures


def test_missing_tap_node_fails(tmp_path):
    code, figures = run(tmp_path, node="thr")
    assert code != 0
    assert "tau_us" not in figures
