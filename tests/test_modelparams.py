import math
from pathlib import Path

import numpy as np
import pytest

from colqdac import bench, modelparams

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# deck printouts

def test_core_figures_of_a_known_run():
    # C_BB = 40 pF + 1 pF a trim step, G = 771.6 uS + 0.01 uS a step: trim 10 is 0.55 % long, trim 9 1.46 % short
    found = modelparams.core_figures(case("modelparams_core.log"))
    assert (found["vdd"], found["vrefh"], found["vrefl"], found["vcm"]) == (1.08, 0.95, 0.25, 0.6)
    assert found["c_bb"][0] == pytest.approx(40e-12, rel=1e-9)
    assert found["c_bb"][16] == pytest.approx(56e-12, rel=1e-9)
    assert found["c_bb"][31] == pytest.approx(71e-12, rel=1e-9)
    assert found["g_code64"][10] == pytest.approx(771.7e-6, rel=1e-9)
    assert found["trim"] == 10
    assert found["search_errors"][9] == pytest.approx(-1.46338)
    assert found["v_reset"] == pytest.approx(0.2518)
    assert found["tap"] == pytest.approx(0.627)


@pytest.mark.parametrize("change", [
    ("levels vdd", "level vdd"),                        # no reference levels
    ("trim 16 c_bb", "trim sixteen c_bb"),               # a trim row lost
    ("c_bb 5.6E-11", "c_bb 5.6E-11x"),                  # a capacitance that is not a number
    ("c_bb 5.6E-11", "c_bb 4.6E-11"),                   # C_BB falls with the trim
    ("trim 31 c_bb", "trim 30 c_bb"),                   # a trim twice
    ("trim_code = 1.0000000000e+01", "trim_code = 9"),  # not the trim nearest the target
    ("trim_code = 1.0000000000e+01", "trim_code = 10.5"),
    ("tap = 6.27", "tip = 6.27"),
    ("v_reset = 2.5180000000e-01", "v_reset = nan"),
    ("trial 20 rc_error_pct", "trial 2O rc_error_pct"),
    ("trial 20 rc_error_pct", "trial 21 rc_error_pct"),  # trials out of step with the table
    ("tau_target = 6.444", "tau_target = 6.544"),
])
def test_garbled_core_runs_fail(change):
    text = case("modelparams_core.log")
    assert change[0] in text
    with pytest.raises(bench.BenchError):
        modelparams.core_figures(text.replace(change[0], change[1], 1))


def test_empty_core_run_fails():
    with pytest.raises(bench.BenchError):
        modelparams.core_figures("")


def test_ac_figures_of_a_known_run():
    found = modelparams.ac_figures(case("blockparams_ac.log"))
    assert found == {"g_unit": 9.5e-6, "g_load_ratio": 22.0, "c_bb64": 52e-12, "c_a": 13e-15, "c_a_ratio": 2.5e-4,
                     "tau_target": 64.44e-9, "trim_code": 12}


def test_ac_run_without_a_figure_fails():
    with pytest.raises(bench.BenchError):
        modelparams.ac_figures(case("blockparams_ac.log").replace("c_a = ", "c_a: "))


def test_edges_of_a_known_run():
    edges = modelparams.edge_figures(case("edges.log"))
    assert edges["edge_on_high"][0] == pytest.approx(527.36e-12)
    assert edges["edge_off_high"][7] == pytest.approx(747.2e-12)
    assert edges["edge_on_low"][6] == pytest.approx(969.77e-12)
    assert edges["edge_off_low"][3] == pytest.approx(448.41e-12)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("bit 7 ", "bit 6 "),
    lambda text: text.replace("high_off_ps 747.2", "high_off_ps x"),
    lambda text: text.replace("low_on_ps", "low_in_ps", 1),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("bit 2 ")),
])
def test_garbled_edge_runs_fail(change):
    with pytest.raises(bench.BenchError):
        modelparams.edge_figures(change(case("edges.log")))


def test_edges_deck_takes_the_driver_from_the_netlist():
    text = "\n".join(modelparams.edges_deck())
    assert ".subckt qdac_driver" not in text.lower()
    assert "Xdrv" in text


def test_offset_of_a_known_run_keeps_its_sign():
    assert modelparams.offset_volts(case("offset.log")) == pytest.approx(-2.924144603e-3, rel=1e-9)
    assert modelparams.offset_volts(case("offset.log").replace("= -2.92", "= 2.92")) == pytest.approx(2.924144603e-3)


@pytest.mark.parametrize("text", ["", "resolution_mv = 3.1e-02\n", "offset_mv = -2.9x\n", "offset_mv = nan\n"])
def test_missing_or_garbled_offset_fails(text):
    with pytest.raises(bench.BenchError):
        modelparams.offset_volts(text)


def test_unit_conductances_of_a_known_run():
    # unit k: (9 + 0.01 k) uS to VREFH and (9.1 + 0.01 k) uS to VREFL, 2 nA leaking out of BB
    high, low = modelparams.unit_conductances(case("unit_mismatch.log"))
    assert high == pytest.approx([9e-6, 9.01e-6, 9.02e-6, 9.03e-6], rel=1e-5)
    assert low == pytest.approx([9.1e-6, 9.11e-6, 9.12e-6, 9.13e-6], rel=1e-5)


@pytest.mark.parametrize("change", [
    ("current low 3 -3.1975E-06\n", ""),              # a unit without its VREFL current
    ("current high 2 3.155E-06", "current high 2 3.155E-O6"),
    ("current off 1", "current of 1"),
    ("levels vrefh", "level vrefh"),
    ("current high 0 3.148E-06", "current high 0 -3.148E-06"),  # no current from VREFH
])
def test_garbled_unit_runs_fail(change):
    text = case("unit_mismatch.log")
    assert change[0] in text
    with pytest.raises(bench.BenchError):
        modelparams.unit_conductances(text.replace(change[0], change[1]))


# statistics

def test_sigma_of_a_known_list():
    assert modelparams.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert modelparams.sigma([-2e-3, -3e-3]) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-12)
    assert modelparams.relative_sigma([8.0, 10.0, 12.0]) == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_sigma_needs_two_finite_values(values):
    with pytest.raises(bench.BenchError):
        modelparams.sigma(values)


def test_relative_sigma_needs_a_positive_mean():
    with pytest.raises(bench.BenchError):
        modelparams.relative_sigma([-1.0, -2.0])


# mismatch header

def test_mismatch_header_renames_every_statistical_section():
    text = modelparams.mismatch_header(case("corner_header.spice"), 7)
    lines = text.split("\n")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    assert ".option seed=7 rshunt=1e9" in lines
    assert sum("seed" in line for line in lines) == 1
    # nothing else changes
    changed = [(old, new) for old, new in zip(case("corner_header.spice").split("\n"), lines) if old != new]
    assert len(changed) == 6


def test_mismatch_header_adds_a_seed_where_none_is_set():
    text = case("corner_header.spice").replace(".option seed=1 rshunt=1e9\n", ".option rshunt=1e9\n")
    lines = modelparams.mismatch_header(text, 3).split("\n")
    assert ".option rshunt=1e9" in lines
    assert ".option seed=3" in lines


@pytest.mark.parametrize("change", [
    ("cap_wcs", "capwcs"),                                  # no CAP section left
    (".lib /kit/models/cornerHBT.lib hbt_wcs\n", ""),       # no HBT section
    ("mos_ss\n.lib", "mos_ss_mismatch\n.lib"),              # a sample's header already
    (".param vcm=0.6", ".option seed=2\n.param vcm=0.6"),   # two seeds
])
def test_unusable_headers_fail(change):
    text = case("corner_header.spice")
    assert change[0] in text
    with pytest.raises(bench.BenchError):
        modelparams.mismatch_header(text.replace(change[0], change[1], 1), 1)


def test_header_without_model_sections_fails():
    with pytest.raises(bench.BenchError):
        modelparams.mismatch_header("* tt\n.temp 27\n.param vdd=1.2\n", 1)


# decks

def test_offset_deck_keeps_the_bisection_alone():
    text = "\n".join(modelparams.offset_deck())
    assert "let offset_mv = 1000 * offset" in text
    assert "kick_mv" not in text and "cin_low" not in text


def test_blockparams_deck_runs_at_the_given_trim_without_a_search():
    lines = [line.strip() for line in modelparams.blockparams_deck(17)]
    assert "let trim_code = 17" in lines
    assert "let tau_target = 64.44e-9" in lines
    assert not any(line.startswith("echo \"trial") for line in lines)


def test_edited_deck_needs_each_line_once(tmp_path):
    path = tmp_path / "twice.sp"
    path.write_text("title\nlet a = 1\nlet a = 1\n")
    with pytest.raises(bench.BenchError):
        modelparams.edited(path, {"let a = 1": []})
    with pytest.raises(bench.BenchError):
        modelparams.edited(path, {"let b = 1": []})


def test_unit_subcircuit_of_the_schematic():
    lines = modelparams.unit_subcircuit(modelparams.UNIT_SCHEMATIC.read_text())
    text = "\n".join(lines)
    assert lines[0] == ".subckt model_unit VREFH VREFL BB VDD VSS GP GN SW"
    assert lines[-1] == ".ends model_unit"
    assert "rppd w=0.5u l=13.655u b=14 ps=0.18u" in text
    assert "qdac_array_unit" not in text


def test_unit_subcircuit_missing_fails():
    with pytest.raises(bench.BenchError):
        modelparams.unit_subcircuit(".subckt qdac_array VREFH VREFL BB\n.ends qdac_array\n")


def test_unit_deck_holds_every_unit_in_each_state():
    text = "\n".join(modelparams.unit_deck(64))
    assert text.count(" model_unit\nVbb") == 64
    for state in ("off", "high", "low"):
        assert text.count(f'echo "current {state} ') == 64
    assert text.count("\nop\n") == 3


# model_params.toml

def known():
    found = {name: 1e-6 * (n + 1) for n, name in enumerate(modelparams.SCALAR_KEYS)}
    found |= {"offset": -2.5e-3, "trim": 10, "offset_seeds": 16, "unit_count": 128,
              "c_bb": [40e-12 + trim * 1e-12 for trim in range(32)]}
    found |= {name: [(500 + 10 * n + bit) * 1e-12 for bit in range(8)] for n, name in enumerate(modelparams.EDGE_KEYS)}
    return found


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_params.toml"
    modelparams.write(path, known(), "ss_cold")
    assert path.read_text().startswith("# Written by python3 -m colqdac.modelparams at corner ss_cold")
    found = modelparams.read(path)
    assert found == known()
    assert isinstance(found["trim"], int)


@pytest.mark.parametrize("change", [
    ("offset_sigma = ", "offset_sigm = "),   # a key missing, another unknown
    ("tap = ", "# tap = "),                  # a key missing
    ("v_reset = 1", "v_reset = \"1"),         # a string
    ("trim = 10", "trim = 10.0"),            # a trim that is not a whole number
    ("trim = 10", "trim = 32"),
    ("g_load = ", "g_load = nan # "),
    ("c_bb = [4e-11, ", "c_bb = ["),         # 31 capacitances
    ("c_bb = [4e-11, ", "c_bb = [true, "),
    ("vdd = ", "vdd = true # "),
    ("edge_on_low = [5.2e-10, ", "edge_on_low = ["),         # 7 edges
    ("edge_off_high = [5.1e-10, ", "edge_off_high = [1e-08, "),  # beyond half a sample
])
def test_bad_parameter_files_fail_to_load(tmp_path, change):
    text = modelparams.render(known(), "tt")
    assert change[0] in text
    path = tmp_path / "model_params.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(bench.BenchError):
        modelparams.read(path)


def test_missing_or_broken_parameter_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        modelparams.read(tmp_path / "none.toml")
    path = tmp_path / "broken.toml"
    path.write_text("vdd = = 1\n")
    with pytest.raises(bench.BenchError):
        modelparams.read(path)


def test_writer_refuses_a_number_that_is_not_finite(tmp_path):
    with pytest.raises(bench.BenchError):
        modelparams.write(tmp_path / "model_params.toml", known() | {"offset": float("inf")}, "tt")


def test_figures_in_readable_units():
    shown = modelparams.figures(known() | {"g_unit_high": 8.97e-6, "offset": -2.5e-3, "offset_sigma": 0.71e-3,
                                           "unit_sigma": 2.16e-3, "v_reset": 0.2515, "vrefl": 0.25})
    assert shown["g_unit_high_us"] == pytest.approx(8.97)
    assert shown["r_unit_high_kohm"] == pytest.approx(1e3 / 8.97)
    assert shown["c_bb_t16_pf"] == pytest.approx(56.0)
    assert shown["offset_mv"] == pytest.approx(-2.5)
    assert shown["offset_sigma_mv"] == pytest.approx(0.71)
    assert shown["unit_sigma_pct"] == pytest.approx(0.216)
    assert shown["reset_above_vrefl_mv"] == pytest.approx(1.5)
    assert all(np.isfinite(number) for number in shown.values())
