"""Known answers of the model of errors and noise."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from colqdac import model

CASE = Path(__file__).parent / "cases" / "model_params.toml"


@pytest.fixture
def params():
    return model.load(CASE)


def bare(params, **changes):
    """The case's parameters without source resistance and switching charge."""
    zero = dict(r_source_high=0.0, r_source_low=0.0, c_a=0.0, c_on_high=0.0, c_on_low=0.0, c_off_high=0.0,
                c_off_low=0.0, q_inject_high=0.0, q_inject_low=0.0, offset=0.0, unit_sigma=0.0)
    zero |= {name: (5e-10,) * 8 for name in model.EDGES}
    return dataclasses.replace(params, **(zero | changes))


# One segment

def test_segment_matches_the_closed_form(params):
    p = bare(params)
    circuit = model.Circuit.nominal(p, 11)
    g = 64 * p.g_unit_high
    g_total = g + p.g_load
    v_th = (g * p.vrefh + p.g_load * p.vcm) / g_total
    tau = p.c_bb[11] / g_total
    expected = v_th + (0.3 - v_th) * math.exp(-model.PERIOD / tau)
    assert float(model.segment(circuit, 0.3, 64, 1, 1.0)) == pytest.approx(expected, rel=1e-12)


def test_segment_toward_vrefl_falls(params):
    circuit = model.Circuit.nominal(bare(params), 11)
    assert float(model.segment(circuit, 0.6, 64, 0, 1.0)) < 0.6 < float(model.segment(circuit, 0.6, 64, 1, 1.0))


def test_source_resistance_compresses_large_codes(params):
    circuit = model.Circuit.nominal(bare(params, r_source_high=10.0), 11)
    units = 200 * params.g_unit_high
    assert circuit.conductance(200, 1) == pytest.approx(units / (1 + 10.0 * units), rel=1e-12)


def test_off_units_add_c_a(params):
    circuit = model.Circuit.nominal(params, 11)
    assert circuit.capacitance(0) - circuit.capacitance(64) == pytest.approx(64 * params.c_a, rel=1e-9)


def test_turn_off_charge_pushes_toward_the_old_reference(params):
    circuit = model.Circuit.nominal(bare(params, c_off_high=20e-15), 11)
    step = model.switching_step(circuit, 0.6, (128, 1), 0, 0)
    assert step == pytest.approx(128 * 20e-15 * 0.35 / circuit.capacitance(0), rel=1e-9)


def test_a_late_gate_misses_charge_as_it_turns_on(params):
    late = (5e-10,) * 7 + (6e-10,)
    early = bare(params, c_on_high=7e-15)
    circuit = model.Circuit.nominal(bare(params, c_on_high=7e-15, edge_on_high=late), 11)
    base = model.switching_step(model.Circuit.nominal(early, 11), 0.5, (0, 0), 128, 1)
    step = model.switching_step(circuit, 0.5, (0, 0), 128, 1)
    extra = -128 * params.g_unit_high * 100e-12 * 0.45 / circuit.capacitance(128)
    assert step - base == pytest.approx(extra, rel=1e-9)
    assert base == pytest.approx(-128 * 7e-15 * 0.45 / circuit.capacitance(128), rel=1e-9)


def test_edges_out_of_the_sample_fail(params):
    with pytest.raises(model.ModelError):
        dataclasses.replace(params, edge_off_low=(5e-10,) * 7 + (9e-9,))


# Noise

def test_noise_of_one_resistor_is_4ktr():
    psd = model.noise_psd(1 / 5e3, 1e-18, 0.0, 27.0)
    assert psd == pytest.approx(4 * 1.380649e-23 * 300.15 * 5e3, rel=1e-9)


def test_noise_halves_with_twice_the_conductance():
    low = model.noise_psd(2e-3, 50e-12, 1e3, 27.0)
    high = model.noise_psd(1e-3, 50e-12, 1e3, 27.0)
    assert high / low == pytest.approx(2.0, rel=1e-3)


def test_noise_falls_40_db_a_decade_above_the_pole():
    g, c = 1e-3, 50e-12
    pole = g / (2 * math.pi * c)
    ratio = model.noise_psd(g, c, 100 * pole, 27.0) / model.noise_psd(g, c, 1000 * pole, 27.0)
    assert 10 * math.log10(ratio) == pytest.approx(20.0, abs=0.01)


# Calibration

def test_residual_is_the_quantization_alone(params):
    """With no mismatch and no offset and TAP at the target's level, the search keeps the largest
    trim whose time constant is still short of the target."""
    p = bare(params)
    circuit = model.Circuit.nominal(p, 0)
    g_total = 64 * p.g_unit_high + p.g_load
    target_circuit = dataclasses.replace(circuit, params=dataclasses.replace(p, c_bb=(p.tau_target * g_total,) * 32))
    p = dataclasses.replace(p, tap=model.trial_level(target_circuit))
    taus = [c / g_total for c in p.c_bb]
    best = max(t for t in range(32) if taus[t] < p.tau_target)
    circuit = model.Circuit.nominal(p, 0)
    assert model.calibrate(circuit) == best
    assert model.residual(circuit) == pytest.approx(taus[best] / p.tau_target - 1, rel=1e-9)
    assert -0.021 < model.residual(circuit) < 0


def test_positive_rc_error_calibrates_to_a_smaller_trim(params):
    short = model.calibrate(model.Circuit.nominal(params, 0, -0.10))
    long = model.calibrate(model.Circuit.nominal(params, 0, 0.10))
    assert long < short
    # 10 % of R*C is about five steps of 2 %
    assert 8 <= short - long <= 12


def test_offset_moves_the_trim_by_its_sign(params):
    high = dataclasses.replace(params, offset=+6e-3)
    low = dataclasses.replace(params, offset=-6e-3)
    assert model.calibrate(model.Circuit.nominal(high, 0)) < model.calibrate(model.Circuit.nominal(low, 0))


def test_residual_stays_within_a_step_across_the_spread(params):
    for error in (-0.25, -0.1, 0.0, 0.1, 0.25):
        assert abs(model.residual(model.Circuit.nominal(bare(params), 0, error))) < 0.03


def test_mismatch_draw_moves_the_conductance(params):
    rng = np.random.default_rng(3)
    drawn = model.Circuit.drawn(params, 11, rng)
    nominal = model.Circuit.nominal(params, 11)
    spread = drawn.conductance(1, 1) / nominal.conductance(1, 1) - 1
    assert 0 < abs(spread) < 5 * params.unit_sigma


# Tone

def test_tone_at_target_is_clean_and_worse_away(params):
    centre = model.tone(model.Circuit.nominal(params, 11))
    off = model.tone(model.Circuit.nominal(params, 11, -0.04))
    assert centre["fund_vpp"] == pytest.approx(0.6, abs=0.01)
    assert centre["hd3_dbc"] < -60
    assert off["hd3_dbc"] > centre["hd3_dbc"] + 6


def test_waveform_holds_v_reset_in_reset(params):
    wave = model.waveform(model.Circuit.nominal(params, 11), [0, 64], [0, 1], [1, 0], oversample=4)
    assert np.all(wave[:4] == params.v_reset)
    assert wave[4] < wave[7]


# Parameter files

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "none.toml")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("tap = ", "tip = "),
    lambda text: text.replace("g_load = 0.0002", 'g_load = "0.0002"'),
    lambda text: text.replace("g_load = 0.0002", "g_load = nan"),
    lambda text: text.replace("g_load = 0.0002", "g_load = -0.0002"),
    lambda text: text.replace("c_bb = [3.8225e-11, ", "c_bb = ["),
    lambda text: text.replace("vcm = 0.6", "vcm = 0.6 ="),
    lambda text: text.replace("v_reset = 0.2512", "v_reset = 0.7"),
    lambda text: text.replace("edge_on_low = [7.24e-10, ", "edge_on_low = ["),
    lambda text: text.replace("edge_off_high", "edge_of_high"),
])
def test_garbled_file_fails(tmp_path, change):
    path = tmp_path / "params.toml"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(model.ModelError):
        model.load(path)
