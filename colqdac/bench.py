"""Running the project's decks from a command bench of signoff.

signoff runs a command bench once for each corner and sample, with the corner's models in
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. Each deck runs in $SIGNOFF_DIR, and any failed
simulation stops the bench.
"""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)""", re.I)


# What signoff sets for every command bench: the run's files, the corner and the seed
SIGNOFF_VARIABLES = frozenset({"DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "HBT",
                               "SEED"})

# params of every [[corner]] in signoff/ and crossed/
CORNER_PARAMETERS = frozenset({"VREFH", "VREFL", "VCM"})


class BenchError(RuntimeError):
    """A deck that could not be built or run."""


def environment():
    """(run folder, header, netlist) from signoff's environment."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise BenchError(f"{error} is not set; signoff runs this bench") from None


def check_parameters(known, environ=None):
    """Refuse a parameter that the bench does not take, before anything runs.

    signoff passes `--at name=value` as SIGNOFF_NAME, so a misspelt name would otherwise be
    ignored and the run would go on at the default.
    """
    environ = os.environ if environ is None else environ
    allowed = SIGNOFF_VARIABLES | CORNER_PARAMETERS | {name.upper() for name in known}
    unknown = sorted(name[len("SIGNOFF_"):] for name in environ
                     if name.startswith("SIGNOFF_") and name[len("SIGNOFF_"):] not in allowed)
    if unknown:
        takes = ", ".join(sorted(name.lower() for name in known)) or "none"
        raise BenchError(f"unknown parameter {', '.join(name.lower() for name in unknown)} (--at); "
                         f"this bench takes {takes}")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such bench file")
    return path.read_text().replace("$ROOT", str(ROOT)).split("\n")


def expand(path, parents=(), lines=None):
    """The deck's lines with the project's own .include files read in (a deck's title line dropped).

    `lines` stands in for the file's own text, so that a caller can change a deck before it is expanded.
    """
    path = Path(path)
    if lines is None:
        lines = _read(path)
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


def deck(path, replace=None):
    """A bench deck's expanded lines, with one line of the deck itself swapped first.

    replace = (old, new): `old` must stand exactly once, as a whole line, in the deck's own text.
    """
    return edited(path, {replace[0]: [replace[1]]} if replace else {})


def edited(path, changes):
    """A bench deck's expanded lines with whole lines of its own text swapped, {old line: [new lines]}.

    Each old line must stand exactly once in the deck's own text.
    """
    path = Path(path)
    lines = _read(path)[1:]
    for old, new in changes.items():
        where = [n for n, line in enumerate(lines) if line.strip() == old]
        if len(where) != 1:
            raise BenchError(f"{path}: '{old}' stands {len(where)} times, not once")
        lines[where[0]:where[0] + 1] = new
    return expand(path, lines=lines)


def run_deck(name, lines, folder, header, netlist, timeout=3600):
    """Run one deck in `folder` with the corner's header and the cells; its log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join([f"colqdac {name}", f".include {header}", f".include {netlist}", *lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
        raise BenchError(f"{name}: ngspice failed, see {path.with_suffix('.log')}")
    return log


def cpu_seconds():
    """CPU time of every deck this process has run so far (user and system)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def print_figures(figures):
    """Print each figure as signoff reads it, then the CPU time of the decks."""
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}")


COUNTS = {"tran_points": "Transient timepoints", "tran_rejected": "Rejected timepoints",
          "tran_iterations": "Transient iterations", "tran_cpu_s": "Transient analysis time"}


def transient_counts(log):
    """Cost of a deck's last transient from its counts.ctl: timepoints, rejected ones, iterations, CPU."""
    counts = {}
    for name, label in COUNTS.items():
        found = re.findall(rf"(?m)^{label}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise BenchError(f"the log does not count '{label}'")
        try:
            counts[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{label} = {found[-1]} is not a number") from None
    return counts


def value(log, name):
    """The last number that a log prints as `name = number`."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"the log does not print {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None


def search(folder, header, netlist):
    """(searched trim, {trim: R*C error in percent}) from the search deck on the core alone."""
    log = run_deck("search", deck(BENCHES / "search.sp"), folder, header, netlist)
    return int(value(log, "trim_code")), search_errors(log)


def search_errors(log):
    """The R*C error of every trim that the search tried, {trim: percent}."""
    found = re.findall(r"(?m)^trial\s+(\d+)\s+rc_error_pct\s+(\S+)\s*$", log)
    try:
        errors = {int(trim): float(error) for trim, error in found}
    except ValueError:
        raise BenchError("the search printed an error that is not a number") from None
    if sorted(errors) != list(range(32)):
        raise BenchError(f"the search printed trims {sorted(errors)}, not 0 to 31")
    return errors
