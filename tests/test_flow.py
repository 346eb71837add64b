import shutil
from pathlib import Path

import pytest

from colqdac import flow

CASES = Path(__file__).parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()


def sections(text):
    """The report's sections by header, for reordering and dropping them."""
    parts = text.split("=== ")[1:]
    return {" ".join(part.split()[:2]): "=== " + part for part in parts}


def work_tree(folder, corners=CORNERS, report=None, sdc=None):
    """A finished flow's folder holding the case files."""
    stage = Path(folder)
    for kind in ("reports", "logs", "results"):
        (stage / kind / flow.STAGE).mkdir(parents=True)
    (stage / "reports" / flow.STAGE / "6_corners.rpt").write_text(corners)
    shutil.copy(CASES / "flow_route.json", stage / "logs" / flow.STAGE / "5_2_route.json")
    (stage / "logs" / flow.STAGE / "6_report.json").write_text(report or (CASES / "flow_report.json").read_text())
    (stage / "results" / flow.STAGE / "6_final.sdc").write_text(sdc or (CASES / "flow_final.sdc").read_text())
    return stage


def test_slack_of_each_corner_and_check():
    assert flow.corner_slacks(CORNERS) == {
        ("slow", "setup"): 4.8992,
        ("slow", "hold"): 0.4425,
        ("fast", "setup"): 5.1254,
        ("fast", "hold"): 0.1798,
    }


def test_worst_setup_from_slow_and_hold_from_fast():
    assert flow.worst(flow.corner_slacks(CORNERS)) == (4.8992, 0.1798)


def test_worst_setup_from_fast_and_hold_from_slow():
    text = CORNERS.replace("4.8992   slack", "5.3000   slack").replace("0.4425   slack", "0.1000   slack")
    assert flow.worst(flow.corner_slacks(text)) == (5.1254, 0.1)


def test_violated_slack_keeps_its_sign():
    text = CORNERS.replace("0.1798   slack (MET)", "-0.0420   slack (VIOLATED)")
    assert flow.worst(flow.corner_slacks(text)) == (4.8992, -0.042)


def test_sections_in_another_order():
    parts = sections(CORNERS)
    text = "\n".join(parts[key] for key in ("fast hold", "slow setup", "fast setup", "slow hold"))
    assert flow.corner_slacks(text) == flow.corner_slacks(CORNERS)


def test_hold_path_under_a_setup_header_fails():
    parts = sections(CORNERS)
    swapped = parts["slow setup"].replace("Path Type: max", "Path Type: min")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(CORNERS.replace(parts["slow setup"], swapped))


def test_path_of_the_other_corner_fails():
    parts = sections(CORNERS)
    moved = parts["fast hold"].replace("Corner: fast", "Corner: slow")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(CORNERS.replace(parts["fast hold"], moved))


def test_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(CORNERS.replace(sections(CORNERS)["fast hold"], ""))


@pytest.mark.parametrize("bad", ["0.17.98   slack (MET)", "nan   slack (MET)", "No paths found."])
def test_garbled_or_empty_section_fails(bad):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(CORNERS.replace("0.1798   slack (MET)", bad))


def test_route_violations_count_drc_errors_and_antenna_nets():
    assert flow.route_violations(flow.metrics(CASES / "flow_route.json")) == 3


@pytest.mark.parametrize("name", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_route_metric_missing_or_not_a_count_fails(name):
    found = flow.metrics(CASES / "flow_route.json")
    for value in (None, -1, 1.5, "many"):
        changed = dict(found)
        if value is None:
            del changed[name]
        else:
            changed[name] = value
        with pytest.raises(flow.FlowError):
            flow.route_violations(changed)


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.metrics(path)
    with pytest.raises(flow.FlowError):
        flow.metrics(tmp_path / "missing.json")


def test_derates_of_the_final_sdc():
    sdc = (CASES / "flow_final.sdc").read_text()
    assert flow.derates(sdc) == (0.95, 1.05)
    with pytest.raises(flow.FlowError):
        flow.derates(sdc.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow.FlowError):
        flow.derates(sdc + "set_timing_derate -early 0.9000\n")


def test_figures_of_a_finished_flow(tmp_path):
    found = flow.figures(work_tree(tmp_path))
    assert found == {
        "route_violations": 3,
        "setup_slack_ns": 4.8992,
        "hold_slack_ns": 0.1798,
        "cells": 189,
        "area_um2": 2529.27,
    }


def test_figures_without_derate_fail(tmp_path):
    sdc = (CASES / "flow_final.sdc").read_text().replace("1.0500", "1.0000")
    with pytest.raises(flow.FlowError):
        flow.figures(work_tree(tmp_path, sdc=sdc))


def test_corners_that_disagree_with_the_flow_fail(tmp_path):
    report = (CASES / "flow_report.json").read_text().replace("0.179771", "0.4425")
    with pytest.raises(flow.FlowError):
        flow.figures(work_tree(tmp_path, report=report))


def test_missing_report_fails(tmp_path):
    stage = work_tree(tmp_path)
    (stage / "reports" / flow.STAGE / "6_corners.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(stage)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run", lambda work: work_tree(work))
    assert flow.main() == 0
    printed = capsys.readouterr().out
    for line in ("route_violations = 3", "setup_slack_ns = 4.8992", "hold_slack_ns = 0.1798"):
        assert line in printed.splitlines()


def test_failed_flow_stops_the_bench(tmp_path, monkeypatch, capsys):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\texit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "exit code" in capsys.readouterr().err


def test_no_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError):
        flow.run(tmp_path / "run")


def test_failure_names_the_log_tail(tmp_path):
    log = tmp_path / "flow.log"
    log.write_text("step one\n\nmake[1]: *** [Makefile:839: do-5_2_route] Error 1\nmake: *** [Makefile:1: route] Error 2\n")
    assert flow.tail(log, lines=2) == "make[1]: *** [Makefile:839: do-5_2_route] Error 1 | make: *** [Makefile:1: route] Error 2"


def test_failure_without_a_log_says_so(tmp_path):
    assert flow.tail(tmp_path / "missing.log").startswith("(no log:")
    (tmp_path / "empty.log").write_text("\n\n")
    assert flow.tail(tmp_path / "empty.log") == "(an empty log)"


def test_flow_runs_without_an_outer_makes_flags():
    outer = {"PATH": "/usr/bin", "MAKEFLAGS": " -j2 --jobserver-auth=fifo:/tmp/x", "MFLAGS": "-j2", "MAKELEVEL": "1",
             "TMPDIR": "/tmp"}
    assert flow.flow_environment(outer, "/tmp/qflow1") == {"PATH": "/usr/bin", "TMPDIR": "/tmp/qflow1"}
    assert outer["MAKEFLAGS"].startswith(" -j2")
