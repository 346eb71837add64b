"""qdac_seq through the kit's stock OpenROAD flow, as the flow bench of signoff."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .bench import ROOT, print_figures

CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
DERATE = {"early": 0.95, "late": 1.05}
STAGE = "ihp-sg13g2/qdac_seq/base"


class FlowError(RuntimeError):
    """A flow that failed, or a report that could not be read."""


def run(work, timeout=1800):
    """Run the whole flow in `work`, emptied first; the flow's log goes to work/flow.log."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    work = Path(work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # The flow runs from the work folder, so nothing lands in FLOW_HOME, and with a temporary folder
    # of its own, short because ABC hangs on a long one, so that no tool run beside it shares its
    # temporary files.
    command = ["make", f"--file={home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(work / "flow.log", "w") as log, tempfile.TemporaryDirectory(prefix="qflow") as temporary:
        try:
            done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=timeout,
                                  env=flow_environment(os.environ, temporary))
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took more than {timeout} s, see {work / 'flow.log'}") from None
    if done.returncode:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {work / 'flow.log'}; "
                        f"it ended with: {tail(work / 'flow.log')}")


# A make that runs this bench (make check runs its configurations with -j 2) hands its job server
# and -j to every make below it through these variables, and the flow's own Makefile is not safe to
# run in parallel: two of its steps then raced, and one stopped on a target not made yet.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_environment(environment, temporary):
    """The flow's environment: this one without an outer make's flags, with its own TMPDIR."""
    return {key: value for key, value in environment.items() if key not in MAKE_VARIABLES} | {"TMPDIR": temporary}


def tail(log, lines=4):
    """The last lines of a log that say something, joined with ' | ', so that a failure shows its cause."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        return f"(no log: {error.strerror})"
    said = [line.strip() for line in text.splitlines() if line.strip()]
    return " | ".join(said[-lines:]) if said else "(an empty log)"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text()


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def metrics(path):
    """The flow's metrics of one step, {name: value}."""
    try:
        found = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(found, dict):
        raise FlowError(f"{path}: holds no metrics")
    return found


def metric(found, name, where):
    if name not in found:
        raise FlowError(f"{where}: no metric {name}")
    return _number(found[name], f"{where}: {name}")


def route_violations(found, where="detailed route metrics"):
    """DRC errors and antenna-violating nets left by detailed routing."""
    total = 0
    for name in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metric(found, name, where)
        if count < 0 or count != int(count):
            raise FlowError(f"{where}: {name} = {count} is not a count")
        total += int(count)
    return total


def corner_slacks(text):
    """Worst slack of each corner and check, {(corner, check): ns}, from the per-corner report.

    Every section must hold one path whose type and corner match its header, and every corner
    must have both checks.
    """
    sections = re.split(r"(?m)^=== (\S+) (\S+)\s*$", text)
    slacks = {}
    for corner, check, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        if check not in CHECKS:
            raise FlowError(f"section '{corner} {check}' names no known check")
        if (corner, check) in slacks:
            raise FlowError(f"section '{corner} {check}' stands twice")
        kind = re.findall(r"(?m)^Path Type:\s*(\S+)", body)
        where = re.findall(r"(?m)^Corner:\s*(\S+)", body)
        slack = re.findall(r"(?m)^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body)
        if len(slack) != 1 or kind != [CHECKS[check]] or where != [corner]:
            raise FlowError(f"section '{corner} {check}' does not hold exactly one {CHECKS[check]} path at {corner}")
        slacks[corner, check] = _number(slack[0], f"{corner} {check} slack")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"the per-corner report lacks {', '.join(missing)}")
    return slacks


def worst(slacks):
    """(setup, hold): the least slack of each check over the corners."""
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


def derates(sdc):
    """(early, late) data derates from the flow's final SDC, which must set exactly one of each."""
    found = {}
    for edge in DERATE:
        values = re.findall(rf"(?m)^set_timing_derate\s+-{edge}\s+(\S+)\s*$", sdc)
        if len(values) != 1:
            raise FlowError(f"the final SDC sets the {edge} derate {len(values)} times, not once")
        found[edge] = _number(values[0], f"{edge} derate")
    return found["early"], found["late"]


def figures(work):
    """The bench's figures from the reports of a finished flow in `work`."""
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    early, late = derates(_read(work / "results" / STAGE / "6_final.sdc"))
    if abs(early - DERATE["early"]) > 1e-6 or abs(late - DERATE["late"]) > 1e-6:
        raise FlowError(f"the final SDC derates by {early} and {late}, not {DERATE['early']} and {DERATE['late']}")

    setup, hold = worst(corner_slacks(_read(reports / "6_corners.rpt")))

    # The per-corner paths must agree with the flow's own worst slack over both corners.
    final = metrics(logs / "6_report.json")
    for name, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(final, f"finish__timing__{name}__ws", "final metrics")
        if abs(flow_value - value) > 1e-3:
            raise FlowError(f"{name} slack {value} ns from the corners, {flow_value} ns in the flow's metrics")

    return {
        "route_violations": route_violations(metrics(logs / "5_2_route.json")),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "cells": metric(final, "finish__design__instance__count__stdcell", "final metrics"),
        "area_um2": metric(final, "finish__design__instance__area__stdcell", "final metrics"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"
    try:
        run(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
