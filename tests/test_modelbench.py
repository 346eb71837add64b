import threading

import pytest

from colqdac import modelbench, modelparams
from colqdac.bench import BenchError


@pytest.fixture(autouse=True)
def plain_deck(monkeypatch):
    """The tone deck as the lines that its edits put in, so that no code file is needed."""
    monkeypatch.setattr(modelbench, "deck", lambda path, lines: list(lines[1::2]))


def fake_measure(events, trim=10, call=True, fail=False):
    """modelparams.measure that reports the trim, then runs its block simulations."""

    def measure(folder, header, netlist, on_trim=None):
        events.append("search")
        if call:
            on_trim(trim)
        events.append("blocks")
        if fail:
            raise BenchError("switching: ngspice failed")
        return {"trim": trim}

    return measure


def test_tone_starts_with_the_searched_trim_before_the_block_simulations(monkeypatch):
    events, started = [], threading.Event()

    def run_deck(name, lines, folder, header, netlist):
        assert name == "tone"
        events.append(("tone", [line for line in lines if "trim_code" in line]))
        started.set()

    monkeypatch.setattr(modelparams, "measure", fake_measure(events, trim=13))
    monkeypatch.setattr(modelbench, "run_deck", run_deck)
    assert modelbench.measure_with_tone("f", "h", "n") == {"trim": 13}
    assert started.is_set()
    tone = [event for event in events if isinstance(event, tuple)]
    assert tone == [("tone", ["let trim_code = 13"])]
    assert events.index(tone[0]) > events.index("search")


def test_failed_tone_fails_the_bench(monkeypatch):
    def run_deck(name, lines, folder, header, netlist):
        raise BenchError("tone: ngspice failed")

    monkeypatch.setattr(modelparams, "measure", fake_measure([]))
    monkeypatch.setattr(modelbench, "run_deck", run_deck)
    with pytest.raises(BenchError, match="tone"):
        modelbench.measure_with_tone("f", "h", "n")


def test_failed_block_simulation_fails_the_bench(monkeypatch):
    monkeypatch.setattr(modelparams, "measure", fake_measure([], fail=True))
    monkeypatch.setattr(modelbench, "run_deck", lambda *args: "")
    with pytest.raises(BenchError, match="switching"):
        modelbench.measure_with_tone("f", "h", "n")


def test_tone_that_never_started_fails(monkeypatch):
    monkeypatch.setattr(modelparams, "measure", fake_measure([], call=False))
    monkeypatch.setattr(modelbench, "run_deck", lambda *args: "")
    with pytest.raises(BenchError, match="did not start"):
        modelbench.measure_with_tone("f", "h", "n")
