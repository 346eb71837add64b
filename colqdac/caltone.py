"""The caltone bench: the product's own start-up and tone on one instance, then .noise with its trim.

One transient releases the sequencer's reset, lets it calibrate, and passes the tone's codes through
it to the driver, so that the calibration and the tone see the same mismatch draw. The .noise of the
noise bench then runs in a second deck with the trim that the calibration left.
"""

import subprocess
import sys

from . import spectrum
from .bench import BENCHES, BenchError, deck, environment, print_figures, run_deck, transient_counts, value
from .codes import SEQUENCER_CAPTURE_EDGE
from .spectrum import PERIOD

SEARCH_LINE = ".include search.ctl"


def main():
    try:
        folder, header, netlist = environment()
        log = run_deck("caltone", deck(BENCHES / "caltone.sp"), folder, header, netlist)
        found = value(log, "trim_found")
        trim = round(found)
        if not 0 <= trim <= 31 or abs(found - trim) > 0.05:
            raise BenchError(f"the calibration left trim {found}")
        figures = spectrum.measure(folder, first_edge=(SEQUENCER_CAPTURE_EDGE + 0.5) * PERIOD) | transient_counts(log)
        noise = run_deck("noise", deck(BENCHES / "noise.sp", (SEARCH_LINE, f"let trim_code = {trim}")),
                         folder, header, netlist)
        figures["psd20m_dbc_hz"] = value(noise, "psd20m_dbc_hz")
        done = value(log, "done_us")
    except (BenchError, spectrum.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim = {trim}")
    print(f"done_us = {done:.6g}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
