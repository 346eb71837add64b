"""The tone benches: a trim search on the core alone, then the tone transient with that trim at the pins.

The search runs in its own deck, because every device of a core left beside the tone would be evaluated
at every time step of the transient. SIGNOFF_TRIM_STEP (signoff sim ... --at trim_step=-1) moves the
trim away from the searched one, for the record of HD3 against R*C error.
"""

import argparse
import os
import subprocess
import sys

from . import spectrum
from .bench import (BENCHES, BenchError, check_parameters, deck, environment, print_figures, run_deck, search,
                    transient_counts)

RESET_TRIM_LINE = "let trim_code = 16"


def trim_step():
    text = os.environ.get("SIGNOFF_TRIM_STEP", "0")
    try:
        step = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TRIM_STEP = {text!r} is not a number") from None
    if step != int(step):
        raise BenchError(f"SIGNOFF_TRIM_STEP = {text} is not a whole number of steps")
    return int(step)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colqdac.tone", description="Run the tone bench under signoff.")
    parser.add_argument("--idle", action="store_true", help="start from the settled code-0 idle, without reset")
    args = parser.parse_args(argv)
    try:
        check_parameters({"trim_step"})
        folder, header, netlist = environment()
        searched, errors = search(folder, header, netlist)
        trim = searched + trim_step()
        if not 0 <= trim <= 31:
            raise BenchError(f"trim {trim} lies outside the bank")
        tone_deck = BENCHES / ("tone_idle.sp" if args.idle else "tone.sp")
        log = run_deck("tone", deck(tone_deck, (RESET_TRIM_LINE, f"let trim_code = {trim}")), folder, header, netlist)
        figures = spectrum.measure(folder) | transient_counts(log)
    except (BenchError, spectrum.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_searched = {searched}")
    print(f"trim_code = {trim}")
    print(f"trim_rc_error_pct = {errors[trim]:.4g}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
