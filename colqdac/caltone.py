"""The caltone bench: calibrate with the sequencer, then run the tone and .noise with the trim it found.

signoff runs this once for each corner and sample, with the corner's models in $SIGNOFF_HEADER and
the cells in $SIGNOFF_NETLIST. Each deck is run in $SIGNOFF_DIR; any failed simulation stops it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import spectrum

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)""", re.I)


class BenchError(RuntimeError):
    """A deck that could not be built or run."""


def expand(path, parents=()):
    """The deck's lines with the project's own .include files read in (a deck's title line dropped)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such bench file")
    lines = path.read_text().replace("$ROOT", str(ROOT)).split("\n")
    if not parents:
        lines = lines[1:]
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not Path(match[1]).is_absolute():
            other = (path.parent / match[1]).resolve()
            if other in parents:
                raise BenchError(f"{path}: includes {other} in a loop")
            out += expand(other, (*parents, path.resolve()))
        else:
            out.append(line)
    return out


def set_trim(lines, trim):
    """The bench with its trim search replaced by a fixed trim code."""
    text = "\n".join(lines)
    search = "\n".join(expand(ROOT / "benches" / "search.ctl", (None,)))
    if search not in text:
        raise BenchError("the bench has no trim search to replace")
    return text.replace(search, f"let trim_code = {trim}").split("\n")


def run_deck(name, lines, folder, header, netlist):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([f"colqdac {name}", f".include {header}", f".include {netlist}", *lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
        raise BenchError(f"{name}: ngspice failed, see {deck.with_suffix('.log')}")
    return log


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"the log does not print {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"error: {error} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        cal = run_deck("cal", expand(ROOT / "benches" / "cal.sp"), folder, header, netlist)
        trim = int(round(value(cal, "trim_found")))
        if not 0 <= trim <= 31:
            raise BenchError(f"the calibration found trim {trim}")
        run_deck("tone", set_trim(expand(ROOT / "benches" / "tone.sp"), trim), folder, header, netlist)
        figures = spectrum.measure(folder)
        noise = run_deck("noise", set_trim(expand(ROOT / "benches" / "noise.sp"), trim), folder, header, netlist)
        figures["psd20m_dbc_hz"] = value(noise, "psd20m_dbc_hz")
    except (BenchError, spectrum.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {trim}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
