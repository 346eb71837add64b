import math
import re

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


def test_full_scale_is_the_last_code_taken():
    design = codes.Design(c_a_ratio=0)
    reachable = codes.segment(design, 0.25, 255, 1)
    code, sign, predicted = codes.next_code(design, 0.25, reachable, (0, 0))
    assert (code, sign) == (255, 1)
    assert predicted == pytest.approx(reachable)
    with pytest.raises(codes.CodeError, match="needs 256"):
        codes.next_code(design, 0.25, codes.segment(design, 0.25, 256, 1), (0, 0))
    with pytest.raises(codes.CodeError, match="the array has 255"):
        codes.next_code(design, 0.25, 0.9, (0, 0))


@pytest.mark.parametrize("scale", [10, 0.1])
def test_time_constant_ten_times_off_is_refused(scale):
    nominal = codes.load_design()
    with pytest.raises(codes.CodeError, match="faster than the array can follow"):
        codes.tone_codes(codes.load_design(c_bb=nominal.c_bb * scale))


def test_refused_codes_write_nothing(tmp_path, capsys):
    params = tmp_path / "params.toml"
    table = codes.tomllib.loads(codes.PARAMS.read_text())
    table["tau_target"] *= 10
    params.write_text(parameter_text({name: table[name] for name in codes.PARAMETER_NAMES}))
    out = tmp_path / "tone.inc"
    assert codes.main(["--params", str(params), "--out", str(out)]) == 2
    assert not out.exists()
    assert "sample 1" in capsys.readouterr().err


def test_design_a_third_off_still_tracks():
    nominal = codes.load_design()
    code, _, _, _ = codes.tone_codes(codes.load_design(c_bb=nominal.c_bb * 1.3))
    assert 200 < code.max() <= 255


def test_turn_off_charge_of_c_a_alone():
    # 64 units leave VREFH with BB at 0.6 V: 64 * C_a * 0.35 V onto C_BB(0) = 50 pF + 64 C_a
    design = codes.Design(c_a_ratio=12e-15 / 50e-12)
    step = codes.transition_step(design, 0.6, (64, 1), 0, 0)
    assert step == pytest.approx(64 * 12e-15 * 0.35 / (50e-12 + 64 * 12e-15), rel=1e-9)
    # toward VREFL the swing is -0.35 V
    assert codes.transition_step(design, 0.6, (64, 0), 0, 0) == pytest.approx(-step, rel=1e-9)
    assert codes.transition_step(design, 0.6, (64, 1), 64, 1) == 0


def switching_design():
    return codes.Design(c_a_ratio=12e-15 / 50e-12, c_off_ratio_high=17e-15 / 50e-12, c_off_ratio_low=15e-15 / 50e-12,
                        c_on_ratio_high=8e-15 / 50e-12, c_on_ratio_low=6e-15 / 50e-12,
                        v_inject_high=0.8e-15 / 50e-12, v_inject_low=-0.5e-15 / 50e-12)


def test_transition_of_units_that_leave():
    # 64 units leave VREFH at 0.6 V: 64 * (17 fF * 0.35 V + 0.8 fC) = 432 fC onto 50.768 pF
    step = codes.transition_step(switching_design(), 0.6, (64, 1), 0, 0)
    assert step == pytest.approx(432e-15 / 50.768e-12, rel=1e-9)
    # 64 units leave VREFL at 0.4 V: 64 * (15 fF * -0.15 V - 0.5 fC) = -176 fC
    step = codes.transition_step(switching_design(), 0.4, (64, 0), 0, 0)
    assert step == pytest.approx(-176e-15 / 50.768e-12, rel=1e-9)


def test_transition_of_units_that_join():
    # 64 units join VREFH at 0.6 V and miss 8 fF * 0.35 V each: -179.2 fC onto 50 pF
    assert codes.transition_step(switching_design(), 0.6, (0, 0), 64, 1) == pytest.approx(-179.2e-15 / 50e-12, rel=1e-9)
    # 64 join VREFL at 0.8 V: 6 fF * -0.55 V each, +211.2 fC
    assert codes.transition_step(switching_design(), 0.8, (0, 0), 64, 0) == pytest.approx(211.2e-15 / 50e-12, rel=1e-9)


def test_units_that_change_sign_leave_and_join():
    # 96 units go from VREFH to VREFL, 32 stay off, at 0.6 V onto C_BB(96) = 50 pF - 32 * 12 fF
    leave = 96 * (17e-15 * 0.35 + 0.8e-15)
    join = -96 * 6e-15 * -0.35
    step = codes.transition_step(switching_design(), 0.6, (96, 1), 96, 0)
    assert step == pytest.approx((leave + join) / (50e-12 - 32 * 12e-15), rel=1e-9)
    # with the same sign only the two units of bit 1 change
    step = codes.transition_step(switching_design(), 0.6, (96, 1), 98, 1)
    assert step == pytest.approx(-2 * 8e-15 * 0.35 / (50e-12 - 34 * 12e-15), rel=1e-9)


def test_source_resistance_compresses_large_codes():
    # 100 units of 9 uS through 10 Ohm: 900 uS / 1.009
    design = codes.Design(r_source_ratio_high=10 * 9e-6, r_source_ratio_low=20 * 9e-6, g_low_ratio=1.01)
    assert design.array_conductance(100, 1) == pytest.approx(900e-6 / 1.009, rel=1e-12)
    assert design.array_conductance(100, 0) == pytest.approx(909e-6 / (1 + 909e-6 * 20), rel=1e-12)
    for sign in (0, 1):
        assert design.units(design.array_conductance(137.5, sign), sign) == pytest.approx(137.5, rel=1e-12)
    assert design.units(1 / 10, 1) == math.inf


def test_generator_takes_the_source_resistance_into_its_codes():
    # a step that needs 100 units of 9 uS needs 100 * 1.009 of them through 10 Ohm
    ideal = codes.Design(g_load_ratio=0, c_a_ratio=0)
    v_end = codes.segment(ideal, 0.3, 100, 1)
    assert codes.next_code(ideal, 0.3, v_end, (0, 0))[0] == 100
    loaded = codes.Design(g_load_ratio=0, c_a_ratio=0, r_source_ratio_high=10 * 9e-6)
    assert codes.next_code(loaded, 0.3, v_end, (0, 0))[0] == 101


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


@pytest.mark.parametrize("changes", [{"c_bb": 0}, {"g_unit": -9e-6}, {"c_a_ratio": float("nan")}, {"vcm": 1.0},
                                     {"g_low_ratio": 0}, {"c_on_ratio_low": -1e-4}, {"v_inject_high": float("inf")},
                                     {"c_off_ratio_high": "1e-4"}])
def test_garbled_design_fails(changes):
    with pytest.raises(codes.CodeError):
        codes.Design(**changes)


PARAMETERS = {name: 0.0 for name in codes.PARAMETER_NAMES} | {"g_load_ratio": 22.2, "tau_target": 64.44e-9,
                                                               "g_low_ratio": 1.0}


def parameter_text(table):
    return "".join(f"{name} = {value!r}\n" for name, value in table.items())


def test_block_parameters_set_c_bb_from_the_target(tmp_path):
    # 64.44 ns * (64 + 22.2) * 9 uS = 49.99 pF
    path = tmp_path / "params.toml"
    path.write_text(parameter_text(PARAMETERS))
    assert codes.load_design(path).c_bb == pytest.approx(64.44e-9 * 86.2 * 9e-6, rel=1e-12)


@pytest.mark.parametrize("text", ["", "g_load_ratio = 22.2\n", "g_load_ratio = [\n",
                                  parameter_text(PARAMETERS | {"c_a_ratio": "x"}),
                                  parameter_text(PARAMETERS | {"tau_target": -1.0}),
                                  parameter_text({k: v for k, v in PARAMETERS.items() if k != "v_inject_low"})])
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
    # d0 rises for sample 1 on its falling clock edge at 15 ns, centred on it, and stays high
    assert "1.495e-08 {vdd*0} 1.505e-08 {vdd*1}" in lines["vd0_tone"]
    assert "2.49" not in lines["vd0_tone"]
    # d1 falls for sample 2 on the falling edge at 25 ns
    assert "2.495e-08 {vdd*1} 2.505e-08 {vdd*0}" in lines["vd1_tone"]
    # reset is high from the start and falls for sample 1
    assert lines["vrsti_tone"].startswith("vrsti_tone rsti_src 0 pwl(0 0 4.95e-09 {vdd*0} 5.05e-09 {vdd*1}")


def test_pwl_include_times_are_exact():
    # sample 1000 at 64 MS/s: a six-digit time would land 0.5 ps off the clock's own breakpoint
    text = codes.pwl_include([0] * 1000 + [1], [1] * 1001, [0] * 1001, period=1 / 64e6, edge=100e-12)
    change = 1001 / 64e6 - 0.5 / 64e6 - 50e-12
    assert f"{change:.12g} {{vdd*0}}" in text


@pytest.mark.parametrize("codes_in", [[256], [-1]])
def test_pwl_include_refuses_bad_codes(codes_in):
    with pytest.raises(codes.CodeError):
        codes.pwl_include(codes_in, [0], [0])


def test_cli_writes_include(tmp_path):
    out = tmp_path / "tone.inc"
    assert codes.main(["--out", str(out)]) == 0
    assert out.read_text().count("pwl(") == 10


def test_cli_reports_its_tracking_error(tmp_path, capsys):
    assert codes.main(["--out", str(tmp_path / "tone.inc")]) == 0
    assert re.search(r"peak code \d+, largest tracking error \d+\.\d\d mV", capsys.readouterr().out)


def test_cli_refuses_a_folder_as_output(tmp_path, capsys):
    assert codes.main(["--out", str(tmp_path)]) == 2
    assert "is a folder" in capsys.readouterr().err


def test_cli_fails_on_missing_parameters(tmp_path):
    assert codes.main(["--params", str(tmp_path / "none.toml"), "--out", str(tmp_path / "x.inc")]) == 2


def test_idle_schedule_has_no_reset_and_starts_at_vcm():
    design = codes.Design()
    code, sign, reset, predicted = codes.tone_codes(design, idle=True)
    assert not reset.any()
    assert not code[:codes.Tone().reset].any()
    assert abs(predicted[0] - design.vcm) < 5e-3
