import re
from pathlib import Path

import pytest

from colqdac import bench, tapratio


def test_ratio_of_a_known_trial():
    # BB falls 4.5 mV a trim step of 2 %: 0.6275 V at 0 %, TAP half a step lower at 0.62525 V;
    # with a -2.5 mV offset the tap must sit at 0.62775 V, alpha = 0.37775 / 0.7
    errors = {10: -2.0, 11: 0.0, 12: 2.0}
    levels = {10: 0.632, 11: 0.6275, 12: 0.623}
    alpha, target, tap = tapratio.ratio(errors, levels, -2.5e-3, 0.95, 0.25)
    assert target == pytest.approx(0.6275, abs=1e-9)
    assert tap == pytest.approx(0.62525, abs=1e-9)
    assert alpha == pytest.approx(0.37775 / 0.7, abs=1e-9)


def test_offset_of_the_other_sign_moves_the_tap_the_other_way():
    errors = {10: -2.0, 11: 0.0, 12: 2.0}
    levels = {10: 0.632, 11: 0.6275, 12: 0.623}
    low = tapratio.ratio(errors, levels, 2.5e-3, 0.95, 0.25)[0]
    high = tapratio.ratio(errors, levels, -2.5e-3, 0.95, 0.25)[0]
    assert high - low == pytest.approx(5e-3 / 0.7, abs=1e-9)


def test_target_between_trims():
    # the searched trim is 1 % short: the target level lies a quarter of the way to the next trim's
    errors = {10: -3.0, 11: -1.0, 12: 1.0}
    levels = {10: 0.636, 11: 0.6315, 12: 0.627}
    assert tapratio.ratio(errors, levels, 0.0, 0.95, 0.25)[1] == pytest.approx(0.62925, abs=1e-9)


def test_levels_that_rise_with_the_trim_fail():
    with pytest.raises(bench.BenchError):
        tapratio.ratio({10: -2.0, 11: 0.0, 12: 2.0}, {10: 0.623, 11: 0.6275, 12: 0.632}, 0.0, 0.95, 0.25)


def test_trials_read_three_trims_and_refuse_fewer_or_garbage():
    log = "trial 10 bb 0.631 tap 0.62\ntrial 11 bb 0.6265 tap 0.62\ntrial 12 bb 0.622 tap 0.62\n"
    assert tapratio.trials(log) == {10: 0.631, 11: 0.6265, 12: 0.622}
    with pytest.raises(bench.BenchError):
        tapratio.trials(log.split("\n", 1)[1])
    with pytest.raises(bench.BenchError):
        tapratio.trials(log.replace("0.6265", "nan0"))


def test_tap_bench_holds_the_tap_to_its_own_default_ratio():
    root = Path(__file__).resolve().parent.parent
    default = re.search(r"\.subckt thr_tap .*alpha=(\S+)", (root / "spice" / "thr_tap.spice").read_text())
    design = re.search(r"(?m)^\.param alpha=(\S+)", (root / "benches" / "tap.sp").read_text())
    assert default and design and float(default[1]) == float(design[1])
