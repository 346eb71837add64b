"""Tests of the logic bench: its analog model, the best trim, its summary lines and runs on the RTL."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from colqdac import logicbench
from colqdac.logicbench import LogicBenchError

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def model():
    """The design's core: 9 uS units, 200 uS load, 50 pF on target, a linear bank and TAP half a step low."""
    bank, _ = logicbench.linear_bank(50e-12)
    fields = dict(period=15.625e-9, vrefh=0.95, vrefl=0.25, vcm=0.6, g_unit=9e-6, g_load=200e-6,
                  c_target=50e-12, c_bb=bank, v_reset=0.25)
    draft = logicbench.TrialModel(tap=0.6, **fields)
    tap = logicbench.trial_level(draft, 50e-12 * (1 + logicbench.BANK_STEP / 2))
    return logicbench.TrialModel(tap=tap, **fields)


def patched(tmp_path, patch):
    """A copy of the sequencer with a fault's patch applied."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(logicbench.SEQUENCER, tmp_path / "rtl" / "qdac_seq.sv")
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug")
    subprocess.run(["git", "apply", "-"], input=text, text=True, cwd=tmp_path, check=True)
    return tmp_path / "rtl" / "qdac_seq.sv"


# Analog model

def test_load_alone_settles_to_one_over_e_in_one_time_constant(model):
    level = logicbench.segment(model, 0.25, 0, 0, 50e-12, 50e-12 / 200e-6)
    assert level == pytest.approx(0.6 - 0.35 / math.e, abs=1e-12)


def test_trial_code_goes_halfway_to_its_thevenin_level_in_a_half_life(model):
    g_total = 64 * 9e-6 + 200e-6
    for sign, reference in ((1, 0.95), (0, 0.25)):
        v_th = (64 * 9e-6 * reference + 200e-6 * 0.6) / g_total
        level = logicbench.segment(model, 0.4, 64, sign, 40e-12, math.log(2) * 40e-12 / g_total)
        assert level == pytest.approx((0.4 + v_th) / 2, abs=1e-12)


def test_target_reaches_the_plans_level_after_four_samples(model):
    # 0.25 V toward 0.860 V with tau = 50 pF / 776 uS = 64.4 ns for 62.5 ns: 0.6286 V
    assert logicbench.trial_level(model, 50e-12) == pytest.approx(0.6286, abs=1e-4)


def test_a_longer_product_gives_a_lower_level(model):
    # 2.24 mV less BB for each percent of R*C
    slope = logicbench.strobe_level(model, 16, 0.01) - logicbench.strobe_level(model, 16, 0.0)
    assert slope == pytest.approx(-2.24e-3, abs=0.1e-3)


def test_linear_bank_has_the_drawn_span_and_step():
    bank, centre = logicbench.linear_bank(50e-12)
    assert bank[31] / bank[0] == pytest.approx(1.899, abs=1e-9)
    assert (bank[17] - bank[16]) / 50e-12 == pytest.approx(0.0198, abs=1e-12)
    assert centre == pytest.approx(16.02, abs=0.01)


def test_tap_sits_half_a_step_below_the_target_level(model):
    # a step of 1.98 % moves BB by 4.4 mV
    below = logicbench.trial_level(model, 50e-12) - model.tap
    assert below == pytest.approx(2.2e-3, abs=0.1e-3)


# Best trim

def test_best_trim_follows_the_sign_of_the_product_error(model):
    # BB clears TAP while (1 + 0.0198 (t - 16.02)) (1 + p) < 1.0099: t < 11.88 at +10 %, t < 22.19 at -10 %
    assert logicbench.best_trim(model, 0.10, 0.0) == 11
    assert logicbench.best_trim(model, -0.10, 0.0) == 22
    assert logicbench.best_trim(model, 0.0, 0.0) == 16


def test_best_trim_follows_the_sign_of_the_offset(model):
    # 3 mV is 1.34 % of R*C, 0.68 of a step from the trip at t < 16.52
    assert logicbench.best_trim(model, 0.0, 3e-3) == 15
    assert logicbench.best_trim(model, 0.0, -3e-3) == 17


def test_best_trim_stops_at_both_ends_of_the_bank(model):
    assert logicbench.best_trim(model, -0.25, 0.0) == 31
    assert logicbench.best_trim(model, 0.6, -3e-3) == 0


def test_sweep_covers_the_range_and_lands_between_trims(model):
    products = logicbench.products(model)
    inside = [p for p in products if abs(p) <= 0.25]
    assert min(inside) == -0.25 and max(inside) == 0.25 and len(inside) >= 11
    _, centre = logicbench.linear_bank(50e-12)
    positions = [centre + (1 / (1 + p) - 1) / 0.0198 for p in inside]
    assert sum(abs(position % 1 - 0.5) < 1e-9 for position in positions) >= 2
    offsets = logicbench.offsets(model)
    assert min(offsets) == pytest.approx(-3e-3) and max(offsets) == pytest.approx(3e-3) and len(offsets) >= 5


def test_cases_restart_some_searches(model):
    searches = logicbench.cases(model)
    restarts = [case for case in searches if case.interrupt]
    assert len(restarts) == len(logicbench.INTERRUPTS)
    assert all(case.trim == logicbench.best_trim(model, case.product, case.offset) for case in searches)


def test_model_refuses_a_short_bank_or_a_tap_outside_the_references(model):
    with pytest.raises(LogicBenchError):
        logicbench.TrialModel(**{**model.__dict__, "c_bb": model.c_bb[:31]})
    with pytest.raises(LogicBenchError):
        logicbench.TrialModel(**{**model.__dict__, "tap": 1.0})
    with pytest.raises(LogicBenchError):
        logicbench.TrialModel(**{**model.__dict__, "offset": math.nan})


def test_include_lists_every_trim_and_case(model):
    searches = logicbench.cases(model)
    text = logicbench.include_text(model, searches)
    assert text.count("c_bb[") == 32
    assert f"localparam int CASES = {len(searches)};" in text
    assert text.count("case_trim[") == len(searches)


# Summary lines

def test_summary_reads_the_last_line():
    assert logicbench.summary("case 0: trim 16\nfailures = 0\n", "failures") == 0
    assert logicbench.summary("FAIL: a\ncase 0\nFAIL: b\nfailures = 2\n\n", "failures") == 2


@pytest.mark.parametrize("log", [
    "",
    "case 0: trim 16\n",
    "failures = 0\ncase 1: trim 3\n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 1\n",
    "FAIL: a\nFAIL: b\nfailures = 1\n",
    "reset_unknowns = 0\n",
])
def test_summary_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(LogicBenchError):
        logicbench.summary(log, "failures")


# Runs

def test_product_rtl_passes(tmp_path):
    failures, unknowns, lines = logicbench.run(tmp_path)
    assert (failures, unknowns, lines) == (0, 0, [])


def test_keep_on_the_wrong_comparator_sense_fails(tmp_path):
    sequencer = patched(tmp_path, FAULTS / "seq_keep_inverted.patch")
    failures, unknowns, _ = logicbench.run(tmp_path / "run", sequencer)
    assert failures > 0


def test_register_left_out_of_reset_is_counted(tmp_path):
    sequencer = patched(tmp_path, FAULTS / "seq_cmp_en_no_reset.patch")
    _, unknowns, lines = logicbench.run(tmp_path / "run", sequencer)
    assert unknowns == 1
    assert "FAIL: cmp_en[0] is x after the reset" in lines


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicBenchError):
        logicbench.run(tmp_path / "run")
    assert logicbench.main(["--out", str(tmp_path / "main")]) == 1


def test_sequencer_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "qdac_seq.sv"
    broken.write_text(logicbench.SEQUENCER.read_text().replace("endmodule", ""))
    with pytest.raises(LogicBenchError):
        logicbench.run(tmp_path / "run", broken)
    with pytest.raises(LogicBenchError):
        logicbench.run(tmp_path / "other", tmp_path / "no_such_file.sv")
