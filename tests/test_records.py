"""Known answers of the model's long records."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from colqdac import model, records
from colqdac.spectrum import OVERSAMPLE, PERIOD

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def params():
    return model.load(CASES / "model_params.toml")


def test_transistor_points_read_every_row():
    assert records.transistor_points(CASES / "hd3_sweep.rst") == [(-2.0, -55.0, -59.0), (0.5, -66.0, -59.5)]


def test_transistor_points_refuse_a_table_without_rows(tmp_path):
    path = tmp_path / "sweep.rst"
    path.write_text((CASES / "hd3_sweep.rst").read_text().replace("   * - 9", "   * 9").replace("   * - 10", "   * 10"))
    with pytest.raises(records.RecordError):
        records.transistor_points(path)


@pytest.mark.parametrize("error", [-0.05, 0.02, 0.2])
def test_at_error_sets_the_time_constant(params, error):
    circuit = records.at_error(model.Circuit.nominal(params, 11), error)
    assert circuit.time_constant() / params.tau_target - 1 == pytest.approx(error, rel=1e-9)


def test_floor_of_a_known_tone_pair():
    samples, carrier, other = 256, 7, 40
    t = np.arange(samples * OVERSAMPLE) / OVERSAMPLE
    wave = 0.3 * np.sin(2 * np.pi * carrier * t / samples) + 0.003 * np.sin(2 * np.pi * other * t / samples)
    psd = records.floor_psd(wave, carrier, samples, exclude={3 * carrier})
    width = 1 / (samples * PERIOD)
    assert psd[other] == pytest.approx(-40 - 10 * math.log10(width), abs=0.01)
    assert np.isnan(psd[3 * carrier])


def test_residual_draws_without_spread_repeat_the_nominal(params):
    quiet = dataclasses.replace(params, unit_sigma=0.0, offset_sigma=0.0)
    values, hd3 = records.residual_draws(quiet, quiet, draws=4, seed=1, spread=0.0)
    nominal = model.residual(model.Circuit.nominal(quiet, 16))
    assert np.allclose(values, nominal, rtol=0, atol=1e-12)
    assert len(hd3) == 0


def test_residual_draws_widen_with_offset(params):
    quiet = dataclasses.replace(params, unit_sigma=0.0, offset_sigma=0.0)
    noisy = dataclasses.replace(params, unit_sigma=0.0, offset_sigma=5e-3)
    calm, _ = records.residual_draws(quiet, quiet, draws=60, seed=2)
    wide, _ = records.residual_draws(noisy, quiet, draws=60, seed=2)
    assert wide.std() > calm.std()


def test_trim_of_reads_the_searched_trim(tmp_path):
    import argparse

    assert records.trim_of(argparse.Namespace(trim=None, params=CASES / "model_params.toml")) == 11
    assert records.trim_of(argparse.Namespace(trim=4, params=CASES / "model_params.toml")) == 4
    for text in ("", "trim = 40\n", "trim = 3.5\n"):
        path = tmp_path / "params.toml"
        path.write_text(text)
        with pytest.raises(records.RecordError):
            records.trim_of(argparse.Namespace(trim=None, params=path))


def test_parameter_table_lists_each_corner(tmp_path):
    out = tmp_path / "table.rst"
    assert records.main(["parameters", str(CASES / "model_params.toml"), "--table", str(out)]) == 0
    text = out.read_text()
    assert "     - model_params" in text and "     - 11" in text
