"""Where TAP must sit: the tap ratio that puts the comparator's trip half a trim step below the target.

A calibration trial at three trims around the searched one gives BB at the strobe against each
trim's R*C error from the search, so the level that the target time constant reaches follows by a
straight fit. TAP sits half a trim step below it, less the comparator's offset at nominal from the
offset bench (the trip is at BB = TAP + offset):

    alpha = (BB(0 %) - |dBB/dE| * step / 2 - offset - VREFL) / (VREFH - VREFL)
"""

import re
import subprocess
import sys

import numpy as np

from .bench import BENCHES, BenchError, deck, environment, run_deck, search, value

TRIM_LINE = "let trim_code = 16"


def trials(log):
    """{trim: BB at the strobe} of the tap trial deck."""
    found = re.findall(r"(?m)^trial\s+(\d+)\s+bb\s+(\S+)\s+tap\s+(\S+)\s*$", log)
    try:
        levels = {int(trim): float(bb) for trim, bb, _ in found}
    except ValueError:
        raise BenchError("a trial printed a level that is not a number") from None
    if len(levels) != 3:
        raise BenchError(f"the tap trial printed {len(levels)} trims, not 3")
    return levels


def ratio(errors, levels, offset, vrefh, vrefl):
    """The tap ratio from the trims' R*C errors (%), BB at each trim's strobe and the offset (V)."""
    trims = sorted(levels)
    error = np.array([errors[trim] for trim in trims])
    level = np.array([levels[trim] for trim in trims])
    if not np.all(np.diff(error) > 0) or not np.all(np.diff(level) < 0):
        raise BenchError("BB at the strobe must fall as the trim, and with it R*C, rises")
    slope, target = np.polyfit(error, level, 1)
    step = (error[-1] - error[0]) / (len(trims) - 1)
    tap = target - abs(slope) * step / 2
    return (tap - offset - vrefl) / (vrefh - vrefl), target, tap


def main():
    try:
        folder, header, netlist = environment()
        searched, errors = search(folder, header, netlist)
        if not 1 <= searched <= 30:
            raise BenchError(f"the searched trim {searched} has no neighbour on one side")
        trial = run_deck("tap_trial", deck(BENCHES / "tap_trial.sp", (TRIM_LINE, f"let trim_code = {searched}")),
                         folder, header, netlist)
        levels = trials(trial)
        offset = value(run_deck("offset", deck(BENCHES / "offset.sp"), folder, header, netlist), "offset_mv") / 1000
        vrefh, vrefl = value(trial, "vrefh_level"), value(trial, "vrefl_level")
        alpha, target, tap = ratio(errors, levels, offset, vrefh, vrefl)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_searched = {searched}")
    for trim, level in sorted(levels.items()):
        print(f"bb_strobe_{trim} = {level:.6g}")
    print(f"bb_target = {target:.6g}")
    print(f"tap_level = {tap:.6g}")
    print(f"offset_mv = {offset * 1000:.4g}")
    print(f"alpha = {alpha:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
