import tomllib
from pathlib import Path

import pytest

from colqdac import bench, tone

ROOT = Path(__file__).resolve().parent.parent

# what signoff sets for one tone run at tt with --at trim_step=-1
RUN = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice", "SIGNOFF_NETLIST": "/tmp/run/cells.spice",
       "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
       "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ", "SIGNOFF_SEED": "",
       "SIGNOFF_VREFH": "0.95", "SIGNOFF_VREFL": "0.25", "SIGNOFF_VCM": "0.6", "SIGNOFF_TRIM_STEP": "-1",
       "HOME": "/root"}


def test_known_parameters_pass():
    bench.check_parameters({"trim_step"}, RUN)


def test_misspelt_parameter_is_refused():
    with pytest.raises(bench.BenchError, match="unknown parameter trim_stpe .*takes trim_step"):
        bench.check_parameters({"trim_step"}, RUN | {"SIGNOFF_TRIM_STPE": "1"})


def test_parameter_of_another_bench_is_refused():
    run = {name: value for name, value in RUN.items() if name != "SIGNOFF_TRIM_STEP"}
    with pytest.raises(bench.BenchError, match="trim_step"):
        bench.check_parameters(set(), run | {"SIGNOFF_TRIM_STEP": "1"})


def test_tone_stops_before_the_search(monkeypatch, capsys):
    def never(*args, **kwargs):
        raise AssertionError("a deck ran")

    monkeypatch.setattr(tone, "search", never)
    monkeypatch.setattr(tone, "run_deck", never)
    for name, value in RUN.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_TRIM_STPE", "1")
    assert tone.main([]) == 1
    assert "unknown parameter trim_stpe" in capsys.readouterr().err


def test_every_corner_parameter_is_known():
    files = [*ROOT.glob("signoff/*.limits.toml"), *ROOT.glob("crossed/*.toml")]
    assert files
    for path in files:
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            names = {name.upper() for name in corner.get("params", {})}
            assert names <= bench.CORNER_PARAMETERS, f"{path}: corner {corner['name']} sets {names}"
