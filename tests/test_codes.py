import math

import numpy as np
import pytest

from colqdac import codes


def tone_spectrum(design):
    tone = codes.Tone()
    code, sign, _, _ = codes.tone_codes(design, tone)
    wave = codes.waveform(design, code[tone.reset:], sign[tone.reset:], design.vrefl)
    start = (tone.ramp + tone.warmup) * 64
    spectrum = np.abs(np.fft.rfft(wave[start:start + tone.record * 64]))
    return code, spectrum


def test_one_sample_into_unloaded_cbb():
    # 50 pF from 0.25 V to 0.35 V toward 0.95 V: G = -ln(1 - 0.1/0.7) * 50p * 64M = 493.3 uS
    design = codes.Design(g_load_ratio=0, c_a_ratio=0)
    g = codes.conductance(design, 0.25, 0.35, 1)
    assert g == pytest.approx(493.28e-6, rel=1e-4)
    assert codes.formula(design, 50e-12 * 0.1, 0.7, 50e-12) == pytest.approx(g, rel=1e-9)
    assert codes.next_code(design, 0.25, 0.35, (0, 0))[:2] == (55, 1)


def test_downward_step_takes_the_low_reference():
    design = codes.Design(g_load_ratio=0, c_a_ratio=0)
    # 0.6 V to 0.5 V toward 0.25 V: -ln(1 - 0.1/0.35) * 3.2 mS = 1076.8 uS, code 119.6
    assert codes.conductance(design, 0.6, 0.5, 0) == pytest.approx(1076.75e-6, rel=1e-4)
    assert codes.next_code(design, 0.6, 0.5, (0, 0))[:2] == (120, 0)


def test_code_zero_where_the_load_alone_lands():
    design = codes.Design(c_a_ratio=0)
    v_end = codes.segment(design, 0.8, 0, 0)
    assert v_end < 0.8
    code, sign, predicted = codes.next_code(design, 0.8, v_end, (0, 0))
    assert (code, sign) == (0, 0)
    assert predicted == pytest.approx(v_end)


def test_sign_follows_the_load_only_level():
    design = codes.Design(c_a_ratio=0)
    load_only = codes.segment(design, 0.8, 0, 0)
    assert codes.next_code(design, 0.8, load_only + 0.01, (0, 0))[1] == 1
    assert codes.next_code(design, 0.8, load_only - 0.01, (0, 0))[1] == 0


def test_clipping_at_full_scale():
    design = codes.Design(c_a_ratio=0)
    code, sign, predicted = codes.next_code(design, 0.25, 0.9, (0, 0))
    assert (code, sign) == (255, 1)
    assert predicted == pytest.approx(codes.segment(design, 0.25, 255, 1))
    assert predicted < 0.9


def test_turn_off_charge():
    # 64 units leave VREFH with BB at 0.6 V: 64 * C_a * 0.35 V onto C_BB(0) = 50 pF + 64 C_a
    design = codes.Design(c_a_ratio=12e-15 / 50e-12)
    step = codes.turn_off_step(design, 0.6, (64, 1), 0)
    assert step == pytest.approx(64 * 12e-15 * 0.35 / (50e-12 + 64 * 12e-15), rel=1e-9)
    assert codes.turn_off_step(design, 0.6, (64, 0), 0) == pytest.approx(-step * 0.35 / 0.35 * (0.35 / 0.35), rel=1e-9)
    assert codes.turn_off_step(design, 0.6, (64, 1), 64) == 0


def test_capacitance_grows_with_off_units():
    design = codes.Design(c_a_ratio=12e-15 / 50e-12)
    assert design.capacitance(64) == pytest.approx(50e-12)
    assert design.capacitance(0) - design.capacitance(255) == pytest.approx(255 * 12e-15)


def test_ideal_generator_spectrum():
    # Without C_a at 50 pF the generator's own prediction gives HD3 near -61 dBc and image near -59 dBc
    code, spectrum = tone_spectrum(codes.Design(c_a_ratio=0))
    hd3 = 20 * math.log10(spectrum[21] / spectrum[7])
    image = 20 * math.log10(spectrum[249] / spectrum[7])
    assert hd3 == pytest.approx(-61.2, abs=1.0)
    assert image == pytest.approx(-59.0, abs=1.0)
    assert 180 <= code.max() <= 190
    assert 2 * 2 * spectrum[7] / (256 * 64) == pytest.approx(0.6, rel=0.01)


def test_tone_schedule():
    design = codes.Design()
    code, sign, reset, predicted = codes.tone_codes(design)
    tone = codes.Tone()
    assert len(code) == tone.reset + tone.ramp + tone.warmup + tone.record
    assert list(reset[:4]) == [1, 1, 1, 0]
    assert not code[:tone.reset].any()
    assert predicted[tone.ramp - 1] == pytest.approx(design.vcm, abs=5e-3)


@pytest.mark.parametrize("target", [float("nan"), 1.2, -0.1, "0.5"])
def test_garbled_targets_fail(target):
    with pytest.raises(codes.CodeError):
        codes.generate(codes.Design(), [0.5, target], 0.25)


@pytest.mark.parametrize("changes", [{"c_bb": 0}, {"g_unit": -9e-6}, {"c_a_ratio": float("nan")}, {"vcm": 1.0}])
def test_garbled_design_fails(changes):
    with pytest.raises(codes.CodeError):
        codes.Design(**changes)


@pytest.mark.parametrize("text", ["", "g_load_ratio = 22.2\n", "g_load_ratio = 'x'\nc_a_ratio = 1e-4\n", "g_load_ratio = [\n"])
def test_garbled_block_parameters_fail(tmp_path, text):
    path = tmp_path / "params.toml"
    path.write_text(text)
    with pytest.raises(codes.CodeError):
        codes.load_design(path)


def test_missing_block_parameters_fail(tmp_path):
    with pytest.raises(codes.CodeError):
        codes.load_design(tmp_path / "absent.toml")


def test_pwl_include_edges():
    text = codes.pwl_include([0, 3, 1], [0, 1, 1], [1, 0, 0], period=10e-9, edge=100e-12)
    lines = {line.split()[0]: line for line in text.split("\n") if line.startswith("v")}
    # d0 rises for sample 1 at its falling clock edge, 15 ns, and stays high
    assert "1.500000e-08 {vdd*0} 1.510000e-08 {vdd*1}" in lines["vd0_tone"]
    assert "2.5" not in lines["vd0_tone"]
    # d1 falls for sample 2 at 25 ns
    assert "2.500000e-08 {vdd*1} 2.510000e-08 {vdd*0}" in lines["vd1_tone"]
    # reset is high from the start and falls for sample 1
    assert lines["vrsti_tone"].startswith("vrsti_tone rsti_src 0 pwl(0 0 5.000000e-09 {vdd*0} 5.100000e-09 {vdd*1}")


@pytest.mark.parametrize("codes_in", [[256], [-1]])
def test_pwl_include_refuses_bad_codes(codes_in):
    with pytest.raises(codes.CodeError):
        codes.pwl_include(codes_in, [0], [0])


def test_cli_writes_include(tmp_path):
    out = tmp_path / "tone.inc"
    assert codes.main(["--out", str(out)]) == 0
    assert out.read_text().count("pwl(") == 10


def test_cli_fails_on_missing_parameters(tmp_path):
    assert codes.main(["--params", str(tmp_path / "none.toml"), "--out", str(tmp_path / "x.inc")]) == 2


def test_idle_schedule_has_no_reset_and_starts_at_vcm():
    design = codes.Design()
    code, sign, reset, predicted = codes.tone_codes(design, idle=True)
    assert not reset.any()
    assert not code[:codes.Tone().reset].any()
    assert abs(predicted[0] - design.vcm) < 5e-3
