import importlib.util
from pathlib import Path

import numpy as np
import pytest

from colqdac import spectrum
from colqdac.codes import Tone

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def tone_run(folder, frequency=1.75e6):
    start, stop = spectrum.tone_window(Tone())
    time = np.linspace(0, stop + 20e-9, 60000)
    value = 0.6 + 0.3 * np.sin(2 * np.pi * frequency * (time - start))
    np.savetxt(folder / "tone_bb.txt", np.column_stack([time, value]))


def test_plots_of_a_run(tmp_path, capsys):
    tone_run(tmp_path)
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path), "test", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert f"waveform: {tmp_path / 'tone_bb.txt'}" in printed
    for name in plots.NAMES:
        assert (out / name).read_bytes().startswith(b"\x89PNG")


def test_plots_refuse_a_file_or_folder_in_the_way(tmp_path, capsys):
    tone_run(tmp_path)
    (tmp_path / "taken").write_text("")
    assert plots.main([str(tmp_path), "test", "--out", str(tmp_path / "taken")]) == 2
    (tmp_path / "plots" / "tone_spectrum.png").mkdir(parents=True)
    assert plots.main([str(tmp_path), "test", "--out", str(tmp_path / "plots")]) == 2
    errors = capsys.readouterr().err
    assert "is a file" in errors and "is a folder" in errors


@pytest.mark.parametrize("frequency", [None, 1.8e6])
def test_plots_of_a_missing_or_off_tone_fail(tmp_path, capsys, frequency):
    if frequency:
        tone_run(tmp_path, frequency)
    assert plots.main([str(tmp_path), "test", "--out", str(tmp_path / "plots")]) == 1
    assert capsys.readouterr().err.startswith("error:")


