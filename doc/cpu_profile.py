"""Where the CPU of a whole-block transient goes: python3 doc/cpu_profile.py RUN_FOLDER OUT.rst

Runs the tone, caltone and cal benches at tt under `perf record`, and the tone once more with every
block as a schematic, then writes a table of their transient counts and of the CPU's share by
library. Needs perf (Debian's linux-perf) and takes about 75 minutes, four runs on four cores.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from colqdac.bench import BenchError, transient_counts  # noqa: E402
from colqdac.spectrum import PERIOD  # noqa: E402

CONFIG = "signoff/colqdac.toml"

# run name, bench, the deck whose log counts the transient, extra arguments of signoff sim
RUNS = [
    ("tone", "tone", "tone", []),
    ("caltone", "caltone", "caltone", []),
    ("cal", "cal", "run", []),
    ("tone_schematic", "tone", "tone", ["--schematic"]),
]

# libraries of a transient, as perf names them
LIBRARIES = {
    "psp103.osdi": "MOS model (PSP103)",
    "r3_cmc.osdi": "rppd model (r3_cmc)",
    "libm.so.6": "maths library, called by both models",
    "ngspice": "ngspice: linear elements, integration, matrix",
    "qdac_seq_cosim.so": "co-simulation: Verilator model of qdac_seq",
    "digital.cm": "co-simulation: bridges",
}

BLOCKS = ("qdac_driver", "qdac_array", "cbb_bank", "cbb_reset", "strongarm", "thr_tap")
MOS = re.compile(r"sg13_lv_[np]mos\b", re.I)


class ProfileError(RuntimeError):
    """A run or a report that could not be read."""


def run(folder, name, bench, extra):
    out = folder / name
    data = folder / f"{name}.perf"
    argv = ["perf", "record", "-q", "-o", str(data), "--", "signoff", "sim", CONFIG, bench,
            "--corner", "tt", "--samples", "0", "--out", str(out), *extra]
    done = subprocess.run(argv, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ProfileError(f"{name}: {' '.join(argv)} failed, see {folder / (name + '.log')}")
    return out, data


def shares(data):
    """{library: share of the transient's CPU} for the ngspice process with the most samples."""
    done = subprocess.run(["perf", "report", "-i", str(data), "--stdio", "--sort", "pid,dso"],
                          capture_output=True, text=True)
    if done.returncode:
        raise ProfileError(f"perf report of {data} failed: {done.stderr.strip()}")
    rows = re.findall(r"(?m)^\s*([\d.]+)%\s+(\d+):ngspice\s+(\S+)\s*$", done.stdout)
    if not rows:
        raise ProfileError(f"{data}: perf saw no ngspice process")
    by_pid = {}
    for percent, pid, library in rows:
        by_pid.setdefault(pid, {})[library] = float(percent)
    process = max(by_pid.values(), key=lambda libraries: sum(libraries.values()))
    total = sum(process.values())
    return {library: percent / total for library, percent in process.items()}


def subcircuits(text):
    """{name: (MOS instances, [subcircuits called])} of a netlist."""
    found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = [0, []]
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            if MOS.fullmatch(model):
                found[name][0] += 1
            else:
                found[name][1].append(model.lower())
    return found


def mos_count(netlist, cell):
    flat = {}

    def count(name):
        if name not in flat:
            own, calls = netlist.get(name, (0, []))
            flat[name] = own + sum(count(call) for call in calls if call in netlist)
        return flat[name]

    if cell not in netlist:
        raise ProfileError(f"the netlist holds no subcircuit {cell}")
    return count(cell)


def seconds(text):
    """A SPICE time such as 4.85u or 1.5e-6, in seconds."""
    number = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munp]?)s?", text.lower())
    if not number:
        raise ProfileError(f"{text} is not a time")
    return float(number[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[number[2]]


def transient(out, bench, deck):
    """(samples, counts) of a bench's transient at tt from its run folder."""
    folder = out / "spec" / bench / "tt"
    log, source = folder / f"{deck}.log", folder / f"{deck}.sp"
    if not log.is_file() or not source.is_file():
        raise ProfileError(f"{folder}: no {deck}.log or {deck}.sp")
    stop = re.search(r"(?m)^tran\s+\S+\s+(\S+)", source.read_text())
    if not stop:
        raise ProfileError(f"{source}: no tran line")
    samples = seconds(stop[1]) / PERIOD
    return samples, transient_counts(log.read_text()), folder / "cells.spice"


def table(results, mos):
    names = [name for name, *_ in RUNS]
    lines = ["", ".. list-table::", "   :header-rows: 1", "", "   * - "] + [f"     - {name}" for name in names]
    lines[4] = "   * - Quantity"

    def row(label, values):
        lines.append(f"   * - {label}")
        lines.extend(f"     - {value}" for value in values)

    counts = [results[name]["counts"] for name in names]
    samples = [results[name]["samples"] for name in names]
    row("samples in the transient", [f"{n:.0f}" for n in samples])
    row("timepoints per sample", [f"{c['tran_points'] / n:.1f}" for c, n in zip(counts, samples)])
    row("rejected timepoints per sample", [f"{c['tran_rejected'] / n:.2f}" for c, n in zip(counts, samples)])
    row("Newton iterations per timepoint", [f"{c['tran_iterations'] / c['tran_points']:.2f}" for c in counts])
    row("CPU per timepoint (ms)", [f"{1000 * c['tran_cpu_s'] / c['tran_points']:.1f}" for c in counts])
    row("CPU per Newton iteration (ms)", [f"{1000 * c['tran_cpu_s'] / c['tran_iterations']:.2f}" for c in counts])
    row("CPU of the transient (s)", [f"{c['tran_cpu_s']:.0f}" for c in counts])
    for library, label in LIBRARIES.items():
        row(f"share: {label}", [f"{100 * results[name]['shares'].get(library, 0):.1f} %" for name in names])
    other = [1 - sum(results[name]["shares"].get(library, 0) for library in LIBRARIES) for name in names]
    row("share: system and other libraries", [f"{100 * value:.1f} %" for value in other])
    for block in BLOCKS:
        row(f"MOS instances in {block}", [str(mos[name][block]) for name in names])
    for block in ("qdac_driver", "qdac_array"):
        row(f"share: MOS model and maths of {block}, by its MOS instances",
            [f"{100 * mos_share(results[name]['shares'], mos[name], block):.1f} %" for name in names])
    return lines


def mos_share(shares, mos, block):
    """The MOS model's share, with the maths library's, that falls on one block's instances."""
    total = sum(mos.values())
    return (shares.get("psp103.osdi", 0) + shares.get("libm.so.6", 0)) * mos[block] / total if total else 0.0


IDLE_SOURCE = ["aidle [idle] idle_source", '.model idle_source d_source(input_file="idle.txt")']


def xspice_probe(out, samples=96):
    """Timepoints of the tone's first samples as run, with one idle XSPICE source added, and with that
    source and ngspice's default trtol of 7 kept (xtrtol), which any XSPICE device otherwise cuts to 1."""
    folder = out / "spec" / "tone" / "tt"
    text = (folder / "tone.sp").read_text()
    tran = re.search(r"(?m)^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    control = text.find("\n.control")
    if not tran or control < 0:
        raise ProfileError(f"{folder / 'tone.sp'}: no tran line or control section")
    short = text.replace(tran[0], f"tran {tran[1]} {samples * PERIOD:.12g} {tran[3]} {tran[4]}")
    short = re.sub(r"(?m)^wrdata .*$", "", short)
    control = short.find("\n.control")
    idle = short[:control] + "\n" + "\n".join(IDLE_SOURCE) + short[control:]
    kept = idle.replace("\n.control\n", "\n.control\nset xtrtol=7\n", 1)
    if kept == idle:
        raise ProfileError(f"{folder / 'tone.sp'}: no line .control to set xtrtol after")
    decks = {"plain": short, "idle_xspice": idle, "idle_xspice_trtol7": kept}
    (folder / "idle.txt").write_text("0 0s\n")
    points = {}
    for name, deck in decks.items():
        path = folder / f"probe_{name}.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(out / "spice")})
        (folder / f"probe_{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise ProfileError(f"{path}: ngspice failed")
        points[name] = transient_counts(done.stdout)["tran_points"]
    return points


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    # absolute, as the probe runs ngspice inside the run folders
    folder, output = Path(argv[0]).resolve(), Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with ThreadPoolExecutor(len(RUNS)) as pool:
            runs = list(pool.map(lambda entry: run(folder, entry[0], entry[1], entry[3]), RUNS))
        results, mos = {}, {}
        for (name, bench, deck, _), (out, data) in zip(RUNS, runs):
            samples, counts, cells = transient(out, bench, deck)
            netlist = subcircuits(cells.read_text())
            results[name] = {"samples": samples, "counts": counts, "shares": shares(data)}
            mos[name] = {block: mos_count(netlist, block) for block in BLOCKS}
    except (ProfileError, BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        probe = xspice_probe(folder / "tone")
    except (ProfileError, BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    head = [f".. Generated by python3 doc/cpu_profile.py (make profile) at commit {commit}; do not edit.", ""]
    tail = ["", f"The tone's first 96 samples take {probe['plain']:.0f} timepoints as run and "
            f"{probe['idle_xspice']:.0f} with one idle XSPICE digital source added to the deck, because ngspice "
            f"then cuts the truncation-error tolerance trtol from 7 to 1; with that source and trtol kept at 7 "
            f"(``set xtrtol=7``) they take {probe['idle_xspice_trtol7']:.0f}.", ""]
    output.write_text("\n".join(head + table(results, mos) + tail) + "\n")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
