import re
from pathlib import Path

import pytest

from colqdac import codes, vectors

ROOT = Path(__file__).resolve().parent.parent
T = 1 / 64e6


def test_clock_events_start_the_bench_clock_edges_less_the_cosim_delay():
    rows = vectors.clock(2)
    assert rows[0] == (0.0, [0])
    assert rows[1][1] == [1] and rows[1][0] == pytest.approx(T - 50e-12 - 1e-12, abs=1e-18)
    assert rows[2][1] == [0] and rows[2][0] == pytest.approx(1.5 * T - 50e-12 - 1e-12, abs=1e-18)
    assert len(rows) == 5


def test_code_in_is_launched_half_a_sample_before_its_capture():
    rows = vectors.launched([(0, 0), (130, 1), (130, 1), (1, 0)], first_capture=45.5 * T)
    # sample 1 is captured at 46.5 T and launched where the rising edge at 46 T starts
    assert rows[1][0] == pytest.approx(46 * T - 50e-12, abs=1e-18)
    assert rows[1][1] == [1, 0, 0, 0, 0, 0, 1, 0, 1]
    # the held sample adds no row; code 1 with sign low follows for sample 3
    assert rows[2][0] == pytest.approx(48 * T - 50e-12, abs=1e-18) and rows[2][1] == [0] * 7 + [1, 0]
    assert len(rows) == 3


@pytest.mark.parametrize("levels", [[(256, 1)], [(-1, 0)], [(3, 2)]])
def test_code_in_refuses_codes_out_of_range(levels):
    with pytest.raises(codes.CodeError):
        vectors.launched(levels, first_capture=45.5 * T)


def test_cal_levels_hold_code_64_in_its_windows():
    levels = vectors.cal_levels()
    assert len(levels) == 97
    assert levels[4] == (0, 0) and levels[5] == (64, 1) and levels[24] == (64, 1) and levels[25] == (0, 0)
    assert levels[76] == (0, 0) and levels[77] == (64, 1) and levels[96] == (64, 1)


def test_vector_text_refuses_ragged_or_unordered_rows():
    assert vectors.vector_text("x", [(0.0, [0, 1]), (1e-9, [1, 1])]).splitlines()[1:] == ["0 0s 1s", "1e-09 1s 1s"]
    with pytest.raises(codes.CodeError):
        vectors.vector_text("x", [(0.0, [0, 1]), (1e-9, [1])])
    with pytest.raises(codes.CodeError):
        vectors.vector_text("x", [(0.0, [0]), (2e-9, [1]), (1e-9, [0])])


def test_cosim_delay_is_the_one_the_sequencer_bench_uses():
    text = (ROOT / "benches" / "sequencer.inc").read_text()
    delay = re.search(r"d_cosim .*delay=(\d+)p", text)
    assert delay and float(delay[1]) * 1e-12 == pytest.approx(vectors.COSIM_DELAY)


def test_cli_writes_each_file_and_refuses_a_folder(tmp_path):
    for kind in ("clock", "cal", "caltone"):
        out = tmp_path / f"{kind}.txt"
        assert vectors.main([kind, "--out", str(out)]) == 0
        assert out.read_text().startswith("* ")
    assert vectors.main(["clock", "--out", str(tmp_path)]) == 2
