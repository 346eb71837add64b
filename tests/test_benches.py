import pytest

from colqdac import blockparams, caltone

RUN_LOG = """trim_code = 1.100000e+01
search_error_pct = 3.342800e-01
g_unit = 8.919352e-06
g_load_ratio = 2.244507e+01
c_bb64 = 4.953952e-11
c_a = 1.209360e-14
c_a_ratio = 2.441202e-04
"""


def test_block_parameters_from_a_run_log():
    found = blockparams.parse(RUN_LOG)
    assert found["g_load_ratio"] == pytest.approx(22.44507)
    assert found["c_a_ratio"] == pytest.approx(2.441202e-4)
    text = blockparams.render(found, "a run")
    assert "c_a_ratio = 0.00024412" in text and 'source = "a run"' in text


@pytest.mark.parametrize("log", ["", RUN_LOG.replace("g_load_ratio", "g_lode"), RUN_LOG.replace("2.441202e-04", "2.4e-02"),
                                 RUN_LOG.replace("2.244507e+01", "nan")])
def test_missing_or_garbled_block_parameters_fail(log):
    with pytest.raises(ValueError):
        blockparams.parse(log)


def test_blockparams_cli_fails_on_missing_log(tmp_path):
    assert blockparams.main([str(tmp_path / "none.log")]) == 1


def test_expand_reads_includes_and_drops_the_title(tmp_path):
    (tmp_path / "part.inc").write_text("* part\nR1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title line\n.include part.inc\nC1 a 0 1p\n")
    assert [line for line in caltone.expand(tmp_path / "deck.sp") if line] == ["* part", "R1 a b 1k", "C1 a 0 1p"]


def test_expand_refuses_a_loop_and_a_missing_file(tmp_path):
    (tmp_path / "a.inc").write_text("* a\n.include b.inc\n")
    (tmp_path / "b.inc").write_text("* b\n.include a.inc\n")
    (tmp_path / "deck.sp").write_text("title\n.include a.inc\n")
    with pytest.raises(caltone.BenchError):
        caltone.expand(tmp_path / "deck.sp")
    with pytest.raises(caltone.BenchError):
        caltone.expand(tmp_path / "absent.sp")


def test_set_trim_replaces_the_search_in_the_benches():
    for bench in ("tone.sp", "noise.sp"):
        lines = caltone.set_trim(caltone.expand(caltone.ROOT / "benches" / bench), 13)
        text = "\n".join(lines)
        assert "let trim_code = 13" in text
        assert "while trial < 32" not in text


def test_set_trim_refuses_a_bench_without_search():
    with pytest.raises(caltone.BenchError):
        caltone.set_trim(["* nothing", "R1 a b 1k"], 3)


def test_value_reads_the_last_print_and_refuses_garbage():
    assert caltone.value("trim_found = 3\ntrim_found = 1.100000e+01\n", "trim_found") == 11
    with pytest.raises(caltone.BenchError):
        caltone.value("trim_found = failed\n", "trim_found")
    with pytest.raises(caltone.BenchError):
        caltone.value("other = 1\n", "trim_found")


def test_caltone_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert caltone.main() == 2
