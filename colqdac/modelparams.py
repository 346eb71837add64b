"""Parameters of the model of errors and noise, from block simulations at one corner.

- modelparams: the core's trim search as search.ctl runs it, with C_BB at code 64 printed for every
  trim, then TAP and the level at which cbb_reset holds BB against the load, at the searched trim;
- blockparams and switching (colqdac.blockparams), at that trim: G_u and R_src to each reference
  with BB held near VCM, C_a, G_load, and C_on, C_off and Q_inject of a switching unit;
- offset, its bisection alone: the comparator's trip point with the corner's models, and with its
  mismatch models at seeds 1 to 16, the seeds of signoff's own samples. offset is INP - TAP at the
  trip, so the comparator reads BB as high once BB > TAP + offset;
- unit mismatch: 128 copies of the schematic unit under the mismatch models, each with BB held at
  VCM, for sigma/mean of one unit's conductance;
- edges: qdac_driver on the array, each bit's gate edges after the clock: PMOS on from off and off
  across a sign change, NMOS on across a sign change and off to off.

Run as a command bench it prints the figures and writes model_params.toml into $SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import blockparams
from .bench import BENCHES, ROOT, BenchError, deck, edited, environment, print_figures, run_deck, search_errors, value

TRIMS = 32
SEEDS = range(1, 17)
UNITS = 128
UNIT_SEED = 1
UNIT_SCHEMATIC = ROOT / "spice" / "qdac_array.spice"
MISMATCH_KINDS = ("mos", "res", "cap", "hbt")
OFFSET_SKIPPED = (".include offset_kick.ctl", ".include offset_cin.ctl")
FILE_NAME = "model_params.toml"

SCALAR_KEYS = ("vdd", "vrefh", "vrefl", "vcm", "g_unit_high", "g_unit_low", "r_source_high", "r_source_low",
               "g_load", "c_a", "c_on_high", "c_on_low", "c_off_high", "c_off_low", "q_inject_high",
               "q_inject_low", "tau_target", "tap", "v_reset", "offset", "offset_mismatch_mean", "offset_sigma",
               "unit_sigma", "unit_sigma_high", "unit_sigma_low")
INTEGER_KEYS = ("trim", "offset_seeds", "unit_count")
EDGE_KEYS = ("edge_on_high", "edge_off_high", "edge_on_low", "edge_off_low")
EDGE_COLUMNS = ("high_on_ps", "high_off_ps", "low_on_ps", "low_off_ps")
LIST_KEYS = ("c_bb", *EDGE_KEYS)
BITS = 8
PERIOD = 1 / 64e6


# deck printouts

def core_figures(log):
    """Reference levels, C_BB and G at code 64 for each trim, the searched trim, TAP and the reset level."""
    found = re.findall(r"(?m)^levels\s+vdd\s+(\S+)\s+vrefh\s+(\S+)\s+vrefl\s+(\S+)\s+vcm\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError("the modelparams run printed no reference levels")
    figures = dict(zip(("vdd", "vrefh", "vrefl", "vcm"), _numbers(found[0], "a reference level")))

    rows = re.findall(r"(?m)^trim\s+(\S+)\s+c_bb\s+(\S+)\s+g\s+(\S+)\s*$", log)
    table = {}
    for row in rows:
        trim, c_bb, g = _numbers(row, "a trim row")
        if trim != int(trim) or int(trim) in table:
            raise BenchError(f"trim {trim} is not a new whole number")
        table[int(trim)] = (c_bb, g)
    if sorted(table) != list(range(TRIMS)):
        raise BenchError(f"the modelparams run printed C_BB for trims {sorted(table)}, not 0 to {TRIMS - 1}")
    c_bb = [table[trim][0] for trim in range(TRIMS)]
    if not all(0 < low < high for low, high in zip(c_bb, c_bb[1:])):
        raise BenchError("C_BB does not rise with the trim code")

    # the search's trials must follow from the table, and its choice from the trials
    tau_target = _value(log, "tau_target")
    errors = search_errors(log)
    for code, (capacitance, conductance) in table.items():
        if abs(100 * (capacitance / conductance / tau_target - 1) - errors[code]) > 2e-3:
            raise BenchError(f"trim {code}: the search's R*C error does not follow from C_BB and G")
    trim = _value(log, "trim_code")
    if trim != int(trim) or not 0 <= trim < TRIMS:
        raise BenchError(f"the searched trim {trim} is not a trim code")
    nearest = min(errors, key=lambda code: abs(errors[code]))
    if nearest != int(trim):
        raise BenchError(f"the search chose trim {int(trim)}, but trim {nearest} lies nearest the target")
    figures |= {"c_bb": c_bb, "g_code64": [table[code][1] for code in range(TRIMS)], "trim": int(trim),
                "search_errors": errors, "v_reset": _value(log, "v_reset"), "tap": _value(log, "tap")}
    return figures


def ac_figures(log):
    """G_u, G_load/G_u, C_BB(64), C_a and the target of the blockparams deck, with the trim it ran at."""
    return {name: _value(log, name) for name in blockparams.AC_NAMES}


def edge_figures(log):
    """Each bit's four gate edges after the clock, in seconds, keyed by EDGE_KEYS."""
    rows = {}
    for line in re.findall(r"(?m)^bit\s+(.*)$", log):
        words = line.split()
        if len(words) != 9 or words[1::2] != list(EDGE_COLUMNS):
            raise BenchError(f"unreadable edge line: bit {line}")
        bit, *edges = _numbers(words[0::2], "an edge")
        if bit != int(bit) or int(bit) in rows:
            raise BenchError(f"bit {bit} is not a new whole number")
        rows[int(bit)] = [edge * 1e-12 for edge in edges]
    if sorted(rows) != list(range(BITS)):
        raise BenchError(f"the edges run printed bits {sorted(rows)}, not 0 to {BITS - 1}")
    return {key: [rows[bit][column] for bit in range(BITS)] for column, key in enumerate(EDGE_KEYS)}


def offset_volts(log):
    """The trip point INP - TAP that the offset bisection printed, in volts."""
    return _value(log, "offset_mv") / 1000


def unit_conductances(log):
    """Each unit's conductance to VREFH and to VREFL, BB at VCM, from the unit mismatch run."""
    found = re.findall(r"(?m)^levels\s+vrefh\s+(\S+)\s+vrefl\s+(\S+)\s+vcm\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError("the unit mismatch run printed no reference levels")
    vrefh, vrefl, vcm = _numbers(found[0], "a reference level")
    currents = {}
    for state, unit, current in re.findall(r"(?m)^current\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log):
        if state not in ("off", "high", "low") or not unit.isdigit():
            raise BenchError(f"unreadable unit line: current {state} {unit} {current}")
        currents[state, int(unit)] = _numbers([current], "a unit current")[0]
    units = sorted({unit for _, unit in currents})
    if len(units) < 2 or units != list(range(len(units))) or len(currents) != 3 * len(units):
        raise BenchError("the unit mismatch run did not print off, high and low currents of every unit")
    high = np.array([(currents["high", unit] - currents["off", unit]) / (vrefh - vcm) for unit in units])
    low = np.array([(currents["off", unit] - currents["low", unit]) / (vcm - vrefl) for unit in units])
    if not (np.all(high > 0) and np.all(low > 0)):
        raise BenchError("a unit conducts no current from a reference")
    return high, low


def _value(log, name):
    number = value(log, name)
    if not math.isfinite(number):
        raise BenchError(f"{name} = {number} is not finite")
    return number


def _numbers(words, what):
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{what} that is not a number: {' '.join(words)}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise BenchError(f"{what} that is not finite: {' '.join(words)}")
    return numbers


# statistics

def sigma(values):
    """Standard deviation of a sample, with n - 1 in the denominator."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"a sigma needs two or more finite values, not {values.tolist()}")
    return float(np.std(values, ddof=1))


def relative_sigma(values):
    mean = float(np.mean(values))
    if not mean > 0:
        raise BenchError(f"sigma/mean of values whose mean is {mean}")
    return sigma(values) / mean


# mismatch header

def mismatch_header(text, seed):
    """The corner's header with every MOS, RES, CAP and HBT section swapped for its mismatch section."""
    lines, kinds = [], set()
    for line in text.split("\n"):
        match = re.match(r"(?i)^(\s*\.lib\s+\S+\s+)((\w+?)_\w+)\s*$", line)
        if match and match[3].lower() in MISMATCH_KINDS:
            if re.search(r"(?i)_(mismatch|stat)$", match[2]):
                raise BenchError(f"the header already holds a statistical section: {line.strip()}")
            line = f"{match[1]}{match[2]}_mismatch"
            kinds.add(match[3].lower())
        lines.append(line)
    missing = [kind.upper() for kind in MISMATCH_KINDS if kind not in kinds]
    if missing:
        raise BenchError(f"the header has no .lib section for {', '.join(missing)}")

    text, count = re.subn(r"(?im)^(\s*\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", "\n".join(lines))
    if count > 1:
        raise BenchError("the header sets the seed more than once")
    if count == 0:
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    return text


# decks

def offset_deck():
    """The offset deck with its bisection alone."""
    return edited(BENCHES / "offset.sp", {line: [] for line in OFFSET_SKIPPED})


def blockparams_deck(trim):
    """The blockparams deck at a trim that a search has already found."""
    return edited(BENCHES / "blockparams.sp", {".include search.ctl": [".include target.ctl", f"let trim_code = {trim}",
                                                                       "print trim_code"]})


def edges_deck():
    """The edges deck, with the driver from the netlist rather than its own copy."""
    return edited(BENCHES / "edges.sp", {".include ../spice/qdac_driver.spice": []})


def unit_subcircuit(text, name="model_unit"):
    """The schematic unit's subcircuit, renamed so that it cannot meet a netlist's own copy."""
    match = re.search(r"(?ims)^\.subckt\s+qdac_array_unit\b(.*?)^\.ends\b[^\n]*", text)
    if not match or not re.search(r"(?im)^x\w*\s.*\brppd\b", match[1]):
        raise BenchError("no qdac_array_unit subcircuit with an rppd in the array's schematic")
    return [f".subckt {name}{line}" if n == 0 else line for n, line in enumerate(match[1].rstrip().split("\n"))] + [
        f".ends {name}"]


def unit_deck(units=UNITS):
    """Units each with BB held at VCM: every unit off, then all to VREFH, then all to VREFL."""
    lines = ["Vvdd VDD 0 {vdd}", "Vvrefh VREFH 0 {vrefh}", "Vvrefl VREFL 0 {vrefl}",
             "Vgp gp 0 {vdd}", "Vgn gn 0 0", *unit_subcircuit(UNIT_SCHEMATIC.read_text())]
    for unit in range(units):
        lines += [f"Xunit{unit} VREFH VREFL bb{unit} VDD 0 gp gn sw{unit} model_unit", f"Vbb{unit} bb{unit} 0 {{vcm}}"]
    lines += [".control", "set num_threads=1", "let logic_high = @vvdd[dc]",
              'echo "levels vrefh $&@vvrefh[dc] vrefl $&@vvrefl[dc] vcm $&@vbb0[dc]"']
    for state, changes in (("off", []), ("high", ["alter vgp dc = 0"]),
                           ("low", ["alter vgp dc = $&logic_high", "alter vgn dc = $&logic_high"])):
        lines += [*changes, "op"]
        for unit in range(units):
            lines += [f"let current = i(vbb{unit})", f'echo "current {state} {unit} $&current"']
        lines.append("destroy all")
    return lines + [".endc"]


# measurement

def measure(folder, header, netlist, on_trim=None):
    """The model's parameters at the corner of `header`, in SI units.

    on_trim(trim), when given, is called with the searched trim as soon as the first deck has found
    it, before the block simulations, so that a caller can start a run that needs only the trim.
    """
    folder = Path(folder)
    core = core_figures(run_deck("modelparams", deck(BENCHES / "modelparams.sp"), folder, header, netlist))
    if on_trim is not None:
        on_trim(int(core["trim"]))
    ac = run_deck("blockparams", blockparams_deck(core["trim"]), folder, header, netlist)
    block = ac_figures(ac)
    if block["trim_code"] != core["trim"]:
        raise BenchError(f"the blockparams deck ran at trim {block['trim_code']:g}, not {core['trim']}")
    if abs(core["c_bb"][core["trim"]] / block["c_bb64"] - 1) > 1e-4:
        raise BenchError("C_BB at the searched trim differs between the modelparams and blockparams decks")
    switching = run_deck("switching", deck(BENCHES / "switching.sp"), folder, header, netlist)
    block |= blockparams.switching_figures(*blockparams.switching_levels(switching))

    offsets = {}
    for seed in (None, *SEEDS):
        name = "offset" if seed is None else f"offset_seed{seed}"
        offsets[seed] = offset_volts(run_deck(name, offset_deck(), folder, _header(folder, header, seed), netlist))
    samples = [offsets[seed] for seed in SEEDS]

    unit_log = run_deck("unit_mismatch", unit_deck(), folder, _header(folder, header, UNIT_SEED), netlist)
    high, low = unit_conductances(unit_log)
    edges = edge_figures(run_deck("edges", edges_deck(), folder, header, netlist))

    found = {name: core[name] for name in ("vdd", "vrefh", "vrefl", "vcm", "tap", "v_reset", "trim", "c_bb")}
    found |= {name: block[name] for name in ("g_unit_high", "g_unit_low", "r_source_high", "r_source_low", "c_a",
                                             "c_on_high", "c_on_low", "c_off_high", "c_off_low",
                                             "q_inject_high", "q_inject_low", "tau_target")}
    found |= {"g_load": block["g_load_ratio"] * block["g_unit"],
              "offset": offsets[None], "offset_mismatch_mean": float(np.mean(samples)),
              "offset_sigma": sigma(samples), "offset_seeds": len(samples),
              "unit_sigma": relative_sigma((high + low) / 2), "unit_sigma_high": relative_sigma(high),
              "unit_sigma_low": relative_sigma(low), "unit_count": len(high)}
    return check(found | edges)


def _header(folder, header, seed):
    if seed is None:
        return header
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(mismatch_header(Path(header).read_text(), seed))
    return path


# model_params.toml

def check(found):
    """Refuse a parameter set with a key missing, a number that is not finite, or a bad trim table."""
    for name in SCALAR_KEYS:
        if name not in found:
            raise BenchError(f"no {name}")
        number = found[name]
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise BenchError(f"{name} = {number!r} is not a number")
    for name in INTEGER_KEYS:
        if isinstance(found.get(name), bool) or not isinstance(found.get(name), int):
            raise BenchError(f"{name} = {found.get(name)!r} is not a whole number")
    c_bb = found.get("c_bb")
    if not isinstance(c_bb, list) or len(c_bb) != TRIMS:
        raise BenchError(f"c_bb must list {TRIMS} capacitances")
    for number in c_bb:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise BenchError(f"c_bb holds {number!r}, which is no capacitance")
    for name in EDGE_KEYS:
        edges = found.get(name)
        if not isinstance(edges, list) or len(edges) != BITS:
            raise BenchError(f"{name} must list {BITS} edge times")
        for number in edges:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not 0 < number < PERIOD / 2:
                raise BenchError(f"{name} holds {number!r}, which is no edge within half a sample")
    if not 0 <= found["trim"] < TRIMS:
        raise BenchError(f"trim {found['trim']} is not a trim code")
    return found


def render(found, corner):
    check(found)
    lines = [f"# Written by python3 -m colqdac.modelparams at corner {corner}; do not edit.",
             "# SI units. offset is INP - TAP at the comparator's trip; c_bb is C_BB at code 64 for trim 0 to 31."]
    for name in (*SCALAR_KEYS, *INTEGER_KEYS):
        number = found[name]
        lines.append(f"{name} = {number}" if name in INTEGER_KEYS else f"{name} = {float(number)!r}")
    for name in LIST_KEYS:
        lines.append(f"{name} = [" + ", ".join(repr(float(number)) for number in found[name]) + "]")
    return "\n".join(lines) + "\n"


def write(path, found, corner):
    Path(path).write_text(render(found, corner))


def read(path):
    """The parameters that a modelparams run wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such parameter file")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    extra = sorted(set(found) - {*SCALAR_KEYS, *INTEGER_KEYS, *LIST_KEYS})
    if extra:
        raise BenchError(f"{path}: unknown keys {extra}")
    return check(found)


# figures in units that read well

def figures(found):
    shown = {"vdd_v": found["vdd"], "vrefh_v": found["vrefh"], "vrefl_v": found["vrefl"], "vcm_v": found["vcm"]}
    for side in ("high", "low"):
        shown[f"g_unit_{side}_us"] = found[f"g_unit_{side}"] * 1e6
        shown[f"r_unit_{side}_kohm"] = 1e-3 / found[f"g_unit_{side}"]
    for side in ("high", "low"):
        shown[f"r_source_{side}_ohm"] = found[f"r_source_{side}"]
    shown |= {"g_load_us": found["g_load"] * 1e6, "c_a_ff": found["c_a"] * 1e15}
    for name in ("c_on", "c_off"):
        for side in ("high", "low"):
            shown[f"{name}_{side}_ff"] = found[f"{name}_{side}"] * 1e15
    for side in ("high", "low"):
        shown[f"q_inject_{side}_fc"] = found[f"q_inject_{side}"] * 1e15
    shown |= {f"c_bb_t{trim:02d}_pf": c_bb * 1e12 for trim, c_bb in enumerate(found["c_bb"])}
    shown |= {"tau_target_ns": found["tau_target"] * 1e9, "trim": found["trim"], "tap_v": found["tap"],
              "v_reset_v": found["v_reset"], "reset_above_vrefl_mv": (found["v_reset"] - found["vrefl"]) * 1e3,
              "offset_mv": found["offset"] * 1e3, "offset_mismatch_mean_mv": found["offset_mismatch_mean"] * 1e3,
              "offset_sigma_mv": found["offset_sigma"] * 1e3, "offset_seeds": found["offset_seeds"],
              "unit_sigma_pct": found["unit_sigma"] * 100, "unit_sigma_high_pct": found["unit_sigma_high"] * 100,
              "unit_sigma_low_pct": found["unit_sigma_low"] * 100, "unit_count": found["unit_count"]}
    for name in EDGE_KEYS:
        shown |= {f"{name}_b{bit}_ps": edge * 1e12 for bit, edge in enumerate(found[name])}
    return shown


def main():
    try:
        folder, header, netlist = environment()
        found = measure(folder, header, netlist)
        write(Path(folder) / FILE_NAME, found, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
