import numpy as np
import pytest

from colqdac import bench, blockparams, caltone, codes, tone

PERIOD = 1 / 64e6


def switching_log(g_unit=9e-6, r_source=10.0, c_on=8e-15, c_off=17e-15, q_inject=0.8e-15, low_side=None,
                  levels=(0.4, 0.6, 0.8), references=(0.95, 0.25), load=1e-12):
    """A switching run's log built from known unit figures (low_side: the VREFL figures, else the same)."""
    sides = {"high": (g_unit, r_source, c_on, c_off, q_inject),
             "low": low_side or (g_unit, r_source, c_on, c_off, -q_inject)}
    lines = [f"references {references[0]} {references[1]}"]
    for level in levels:
        words = [f"level {level}", f"load {load:.9e}"]
        for side, reference in zip(("high", "low"), references):
            g, r, on, off, inject = sides[side]
            swing = reference - level
            steady = 64 * g / (1 + 64 * g * r) * swing * PERIOD
            words += [f"first_{side} {load + steady - 64 * on * swing:.9e}", f"steady_{side} {load + steady:.9e}",
                      f"off_{side} {load + 64 * (off * swing + inject):.9e}"]
        for side, reference in zip(("high", "low"), references):
            g, r = sides[side][:2]
            words.append(f"steady192_{side} {load + 192 * g / (1 + 192 * g * r) * (reference - level) * PERIOD:.9e}")
        order = {name: n for n, name in enumerate(blockparams.SAMPLE_NAMES)}
        pairs = sorted(words[1:], key=lambda word: order[word.split()[0]])
        lines.append(" ".join([words[0], *pairs]))
    return "\n".join(lines) + "\n"


def test_switching_figures_recover_known_units():
    figures = blockparams.switching_figures(*blockparams.switching_levels(switching_log()))
    assert figures["g_unit_high"] == pytest.approx(9e-6, rel=1e-6)
    assert figures["r_source_high"] == pytest.approx(10.0, rel=1e-4)
    assert figures["c_on_high"] == pytest.approx(8e-15, rel=1e-6)
    assert figures["c_off_high"] == pytest.approx(17e-15, rel=1e-6)
    assert figures["q_inject_high"] == pytest.approx(0.8e-15, rel=1e-5)
    assert figures["q_inject_low"] == pytest.approx(-0.8e-15, rel=1e-5)


def test_switching_figures_keep_the_references_apart():
    log = switching_log(low_side=(9.1e-6, 20.0, 6e-15, 15e-15, -0.5e-15))
    figures = blockparams.switching_figures(*blockparams.switching_levels(log))
    assert figures["g_unit_high"] == pytest.approx(9e-6, rel=1e-6)
    assert figures["g_unit_low"] == pytest.approx(9.1e-6, rel=1e-6)
    assert figures["r_source_low"] == pytest.approx(20.0, rel=1e-4)
    assert figures["c_on_low"] == pytest.approx(6e-15, rel=1e-6)
    assert figures["c_off_low"] == pytest.approx(15e-15, rel=1e-6)
    assert figures["q_inject_low"] == pytest.approx(-0.5e-15, rel=1e-5)


@pytest.mark.parametrize("log", ["", "references 0.95 0.25\n", switching_log(levels=(0.6,)),
                                 switching_log().replace("steady_low", "steady_lo"),
                                 switching_log().replace("first_high 5", "first_high x5")])
def test_missing_or_garbled_switching_runs_fail(log):
    with pytest.raises(bench.BenchError):
        blockparams.switching_figures(*blockparams.switching_levels(log))


def test_conductance_that_rises_with_the_code_fails():
    with pytest.raises(bench.BenchError):
        blockparams.switching_figures(*blockparams.switching_levels(switching_log(r_source=-10.0)))


def recorded():
    return {"g_load_ratio": 22.4, "c_a_ratio": 2.4e-4, "tau_target": 64.44e-9, "g_low_ratio": 1.008,
            "r_source_ratio_high": 9.1e-5, "r_source_ratio_low": 9.1e-5, "c_on_ratio_high": 1.6e-4,
            "c_on_ratio_low": 1.3e-4, "c_off_ratio_high": 3.4e-4, "c_off_ratio_low": 3.4e-4,
            "v_inject_high": 1.6e-5, "v_inject_low": -1.2e-5}


def test_block_parameters_round_trip():
    text = blockparams.render(recorded(), "a run")
    assert 'source = "a run"' in text
    assert blockparams.parse(text) == pytest.approx(recorded())


@pytest.mark.parametrize("change", [{"c_a_ratio": 2.4e-2}, {"g_load_ratio": float("nan")}, {"tau_target": 6.4e-6},
                                    {"c_off_ratio_high": -1e-4}])
def test_implausible_block_parameters_fail(change):
    text = blockparams.render(recorded() | change, "a run")
    with pytest.raises(bench.BenchError):
        blockparams.parse(text)


def test_missing_block_parameter_fails():
    text = blockparams.render(recorded(), "a run").replace("v_inject_low", "v_inject_lo")
    with pytest.raises(bench.BenchError):
        blockparams.parse(text)


def test_recorded_parameters_load_into_the_generator(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text(blockparams.render(recorded(), "a run"))
    design = codes.load_design(path)
    assert design.c_off_ratio_low == pytest.approx(3.4e-4)
    # C_BB(64) = tau * (G(64) + G_load) on 9 uS units
    g64 = 64 * 9e-6 / (1 + 64 * 9.1e-5)
    assert design.c_bb == pytest.approx(64.44e-9 * (g64 + 22.4 * 9e-6), rel=1e-9)


def test_record_cli_fails_on_missing_log(tmp_path):
    assert blockparams.main(["--record", str(tmp_path / "none.log")]) == 1


def test_expand_reads_includes_and_drops_the_title(tmp_path):
    (tmp_path / "part.inc").write_text("* part\nR1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title line\n.include part.inc\nC1 a 0 1p\n")
    assert [line for line in bench.expand(tmp_path / "deck.sp") if line] == ["* part", "R1 a b 1k", "C1 a 0 1p"]


def test_expand_refuses_a_loop_and_a_missing_file(tmp_path):
    (tmp_path / "a.inc").write_text("* a\n.include b.inc\n")
    (tmp_path / "b.inc").write_text("* b\n.include a.inc\n")
    (tmp_path / "deck.sp").write_text("title\n.include a.inc\n")
    with pytest.raises(bench.BenchError):
        bench.expand(tmp_path / "deck.sp")
    with pytest.raises(bench.BenchError):
        bench.expand(tmp_path / "absent.sp")


def test_deck_swaps_one_line_of_the_deck_itself(tmp_path):
    (tmp_path / "part.inc").write_text("* part\nlet trim_code = 16\n")
    (tmp_path / "deck.sp").write_text("title\nlet trim_code = 16\n.include part.inc\n")
    lines = bench.deck(tmp_path / "deck.sp", ("let trim_code = 16", "let trim_code = 9"))
    assert lines[:2] == ["let trim_code = 9", "* part"]
    assert "let trim_code = 16" in lines


@pytest.mark.parametrize("text", ["title\nR1 a b 1k\n", "title\nlet trim_code = 16\nlet trim_code = 16\n"])
def test_deck_refuses_a_line_that_is_not_there_once(tmp_path, text):
    (tmp_path / "deck.sp").write_text(text)
    with pytest.raises(bench.BenchError):
        bench.deck(tmp_path / "deck.sp", ("let trim_code = 16", "let trim_code = 9"))


def test_the_benches_hold_the_lines_that_their_commands_swap():
    tone_lines = bench.deck(bench.BENCHES / "tone.sp", (tone.RESET_TRIM_LINE, "let trim_code = 13"))
    assert "let trim_code = 13" in tone_lines and "ac lin 1 1meg 1meg" not in tone_lines
    noise_lines = bench.deck(bench.BENCHES / "noise.sp", (caltone.SEARCH_LINE, "let trim_code = 13"))
    assert "let trim_code = 13" in noise_lines and "while trial < 32" not in noise_lines


def test_value_reads_the_last_print_and_refuses_garbage():
    assert bench.value("trim_found = 3\ntrim_found = 1.100000e+01\n", "trim_found") == 11
    with pytest.raises(bench.BenchError):
        bench.value("trim_found = failed\n", "trim_found")
    with pytest.raises(bench.BenchError):
        bench.value("other = 1\n", "trim_found")


def search_log(errors):
    return "".join(f"trial {trim} rc_error_pct {error}\n" for trim, error in enumerate(errors))


def test_search_errors_read_every_trial():
    errors = bench.search_errors(search_log(np.linspace(-20, 40, 32)))
    assert errors[0] == -20 and errors[31] == 40 and len(errors) == 32


@pytest.mark.parametrize("log", [search_log(range(31)), search_log(range(32)).replace("trial 5 rc_error_pct 5", "trial 5 rc_error_pct x")])
def test_search_errors_refuse_a_short_or_garbled_search(log):
    with pytest.raises(bench.BenchError):
        bench.search_errors(log)


@pytest.mark.parametrize("text, step", [("-2.0", -2), ("1", 1), ("0.0", 0)])
def test_trim_step_from_the_sweep(monkeypatch, text, step):
    monkeypatch.setenv("SIGNOFF_TRIM_STEP", text)
    assert tone.trim_step() == step


@pytest.mark.parametrize("text", ["1.5", "x"])
def test_trim_step_refuses_garbage(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TRIM_STEP", text)
    with pytest.raises(bench.BenchError):
        tone.trim_step()


@pytest.mark.parametrize("command", [caltone.main, lambda: tone.main([]), lambda: blockparams.main([])])
def test_commands_need_the_signoff_environment(monkeypatch, command):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert command() == 1


COUNTS_LOG = """Transient timepoints = 3941
Accepted timepoints = 3744
Rejected timepoints = 197
Transient iterations = 15647
Transient analysis time = 158.873
"""


def test_transient_counts_read_the_rusage_lines():
    counts = bench.transient_counts("Doing analysis at TEMP = 27\n" + COUNTS_LOG)
    assert counts == {"tran_points": 3941, "tran_rejected": 197, "tran_iterations": 15647, "tran_cpu_s": 158.873}


@pytest.mark.parametrize("log", ["", COUNTS_LOG.replace("Rejected timepoints = 197\n", ""),
                                 COUNTS_LOG.replace("15647", "nan?")])
def test_transient_counts_refuse_a_missing_or_garbled_count(log):
    with pytest.raises(bench.BenchError):
        bench.transient_counts(log)
