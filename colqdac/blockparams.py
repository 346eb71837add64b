"""Block parameters of the code generator, from two block simulations of the core.

The blockparams deck gives G_load/G_u, C_a and C_BB(64) from .ac of the core alone at the searched
trim. The switching deck holds BB at 0.4, 0.6 and 0.8 V and integrates the charge of whole samples
while 64 units turn on, stay on and turn off, and while 192 units stay on, to each reference. From it:

    G(n) = 1 / (1/G_u + n R_src)                   unit conductance with n units sharing the source
    Q_on  = C_on (V_ref - V_BB)                    charge a turning-on unit misses in its first sample
    Q_off = C_off (V_ref - V_BB) + Q_inject        charge a turning-off unit still delivers

Run as a command bench (signoff sim ... blockparams) it prints the figures; with --record LOG it
writes them into block_params.toml for colqdac.codes.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .bench import BENCHES, BenchError, deck, environment, print_figures, run_deck, value
from .codes import PARAMETER_NAMES as NAMES
from .codes import PARAMS
from .spectrum import PERIOD

SOURCE = "signoff sim signoff/colqdac.toml blockparams --corner tt"
AC_NAMES = ("g_unit", "g_load_ratio", "c_bb64", "c_a", "c_a_ratio", "tau_target", "trim_code")
SAMPLE_NAMES = ("load", "first_high", "steady_high", "off_high", "first_low", "steady_low", "off_low",
                "steady192_high", "steady192_low")


def switching_levels(log):
    """The references and, for each BB level, the charge of each sample that the switching deck printed."""
    found = re.findall(r"(?m)^references\s+(\S+)\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError("the switching run printed no references")
    levels = {}
    for line in re.findall(r"(?m)^level\s+(.*)$", log):
        words = line.split()
        if len(words) != 1 + 2 * len(SAMPLE_NAMES) or words[1::2] != list(SAMPLE_NAMES):
            raise BenchError(f"unreadable switching line: level {line}")
        try:
            numbers = [float(word) for word in words[0::2]]
        except ValueError:
            raise BenchError(f"a charge that is not a number: level {line}") from None
        levels[numbers[0]] = dict(zip(SAMPLE_NAMES, numbers[1:]))
    if len(levels) < 2:
        raise BenchError(f"the switching run printed {len(levels)} levels, not several")
    try:
        references = tuple(float(text) for text in found[0])
    except ValueError:
        raise BenchError("the references are not numbers") from None
    return references, levels


def fit(swings, charges, intercept):
    """Least-squares slope (and intercept) of charge against swing."""
    swings, charges = np.asarray(swings), np.asarray(charges)
    if intercept:
        slope, offset = np.polyfit(swings, charges, 1)
        return float(slope), float(offset)
    return float(swings @ charges / (swings @ swings)), 0.0


def switching_figures(references, levels, period=PERIOD):
    """G_u, R_src, C_on, C_off and Q_inject of each reference from the held-BB charges."""
    figures = {}
    for side, reference in zip(("high", "low"), references):
        g64, g192, on, off, swings = [], [], [], [], []
        for level, q in sorted(levels.items()):
            swing = reference - level
            if abs(swing) < 1e-3:
                raise BenchError(f"BB held at {level} V sits on the {side} reference")
            g64.append((q[f"steady_{side}"] - q["load"]) / (64 * swing * period))
            g192.append((q[f"steady192_{side}"] - q["load"]) / (192 * swing * period))
            on.append((q[f"steady_{side}"] - q[f"first_{side}"]) / 64)
            off.append((q[f"off_{side}"] - q["load"]) / 64)
            swings.append(swing)
        g64, g192 = float(np.mean(g64)), float(np.mean(g192))
        if not 0 < g192 < g64:
            raise BenchError(f"unit conductance to the {side} reference does not fall with the code ({g64:.4g}, {g192:.4g} S)")
        r_source = (1 / g192 - 1 / g64) / 128
        figures[f"g_unit_{side}"] = 1 / (1 / g64 - 64 * r_source)
        figures[f"r_source_{side}"] = r_source
        figures[f"c_on_{side}"] = fit(swings, on, intercept=False)[0]
        figures[f"c_off_{side}"], figures[f"q_inject_{side}"] = fit(swings, off, intercept=True)
    return figures


def parameters(figures):
    """The generator's dimensionless block parameters from the figures of both decks."""
    g_unit, c_bb = figures["g_unit_high"], figures["c_bb64"]
    found = {"g_load_ratio": figures["g_load_ratio"], "c_a_ratio": figures["c_a_ratio"],
             "tau_target": figures["tau_target"], "g_low_ratio": figures["g_unit_low"] / g_unit}
    for side in ("high", "low"):
        found[f"r_source_ratio_{side}"] = figures[f"r_source_{side}"] * g_unit
        found[f"c_on_ratio_{side}"] = figures[f"c_on_{side}"] / c_bb
        found[f"c_off_ratio_{side}"] = figures[f"c_off_{side}"] / c_bb
        found[f"v_inject_{side}"] = figures[f"q_inject_{side}"] / c_bb
    return found


def check(found):
    """Refuse parameters that no working core gives."""
    bounds = {"g_load_ratio": (10, 40), "c_a_ratio": (0, 1e-3), "tau_target": (30e-9, 120e-9),
              "g_low_ratio": (0.9, 1.1), "r_source_ratio_high": (0, 1e-3), "r_source_ratio_low": (0, 1e-3),
              "c_on_ratio_high": (0, 1e-3), "c_on_ratio_low": (0, 1e-3),
              "c_off_ratio_high": (0, 1e-3), "c_off_ratio_low": (0, 1e-3),
              "v_inject_high": (-0.01, 0.01), "v_inject_low": (-0.01, 0.01)}
    for name, (low, high) in bounds.items():
        if name not in found:
            raise BenchError(f"no {name}")
        if not low < found[name] < high:
            raise BenchError(f"implausible {name} = {found[name]!r}")
    return found


def parse(text):
    """The block parameters that a blockparams run printed."""
    found = {}
    for name in NAMES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise BenchError(f"the run printed no {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise BenchError(f"{name} = {values[-1]} is not a number") from None
    return check(found)


def render(found, source):
    lines = [f"# Written by python3 -m colqdac.blockparams --record from {source}; do not edit.",
             "# The core at the searched trim: .ac of the core alone, charges per sample with BB held.",
             f'source = "{source}"']
    lines += [f"{name} = {found[name]:.6g}" for name in NAMES]
    return "\n".join(lines) + "\n"


def run():
    folder, header, netlist = environment()
    ac = run_deck("blockparams", deck(BENCHES / "blockparams.sp"), folder, header, netlist)
    figures = {name: value(ac, name) for name in AC_NAMES}
    switching = run_deck("switching", deck(BENCHES / "switching.sp"), folder, header, netlist)
    figures |= switching_figures(*switching_levels(switching))
    return figures, check(parameters(figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colqdac.blockparams", description=__doc__.split("\n")[0])
    parser.add_argument("--record", metavar="LOG", help="write block_params.toml from a run's command log")
    args = parser.parse_args(argv)
    try:
        if args.record:
            path = Path(args.record)
            if not path.is_file():
                raise BenchError(f"{path}: no such log")
            PARAMS.write_text(render(parse(path.read_text()), SOURCE))
            print(f"wrote {PARAMS}")
            return 0
        figures, found = run()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures | found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
