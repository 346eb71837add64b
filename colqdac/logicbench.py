"""The logic bench: qdac_seq in Icarus around an analog model of the calibration trial, and its reset test."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .bench import cpu_seconds
from .model import PARAMETER_DIR, Circuit, ModelError
from .model import load as load_parameters

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "qdac_seq.sv"
BENCH = ROOT / "rtl" / "checks" / "qdac_seq_bench.sv"
RESET_TEST = ROOT / "rtl" / "checks" / "qdac_seq_reset.sv"
MODEL_INCLUDE = "qdac_seq_model.svh"
RECORDED = PARAMETER_DIR / "tt.toml"

TRIMS = 32
TRIAL_CODE = 64
TRIAL_SAMPLES = 4

# Drawn bank: a step is 1.98 % of C_BB at the middle, and C(31)/C(0) is 1.899
BANK_STEP = 0.0198
BANK_SPAN = 1.899

PRODUCT_RANGE = 0.25
PRODUCT_COUNT = 11
BETWEEN_TRIMS = (6, 16, 26)
BEYOND_BANK = 0.6
OFFSET_STEPS = (-3, -2, -1, 0, 1, 2, 3)

# rst_n falls after this many rising edges of a search; 50 lies after done
INTERRUPTS = (3, 8, 9, 21, 30, 40, 43, 50)

# closest that BB at a strobe may come to the comparator's trip in any case
TIE_MARGIN = 1e-6


class LogicBenchError(RuntimeError):
    """A bench that could not be built, run or read."""


@dataclasses.dataclass(frozen=True)
class TrialModel:
    """The core as the calibration trial sees it. Times in s, conductances in S, capacitances in F."""

    period: float
    vrefh: float
    vrefl: float
    vcm: float
    g_unit: float
    g_load: float
    c_target: float
    c_bb: tuple
    v_reset: float
    tap: float
    offset: float = 0.0
    offset_sigma: float = 1e-3
    decision: float = 1.6e-9

    def __post_init__(self):
        scalars = ("period", "vrefh", "vrefl", "vcm", "g_unit", "g_load", "c_target", "v_reset", "tap",
                   "offset", "offset_sigma", "decision")
        for name in scalars:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise LogicBenchError(f"{name} must be a finite number, not {value!r}")
        for name in ("period", "g_unit", "g_load", "c_target", "offset_sigma", "decision"):
            if getattr(self, name) <= 0:
                raise LogicBenchError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.decision >= self.period / 2:
            raise LogicBenchError("the comparator must decide within half a sample")
        if not self.vrefl <= self.v_reset < self.tap < self.vrefh:
            raise LogicBenchError("the reset level and TAP must lie in order between the references")
        if len(self.c_bb) != TRIMS:
            raise LogicBenchError(f"C_BB needs {TRIMS} trims, not {len(self.c_bb)}")
        for value in self.c_bb:
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise LogicBenchError(f"C_BB {value!r} is not a positive capacitance")

    def with_offset(self, offset):
        return dataclasses.replace(self, offset=offset)


def segment(model, level, units, sign, capacitance, duration):
    """BB after `duration` with `units` units on the reference of `sign`, the load and `capacitance`."""
    g_array = units * model.g_unit
    g_total = g_array + model.g_load
    v_th = (g_array * (model.vrefh if sign else model.vrefl) + model.g_load * model.vcm) / g_total
    return v_th + (level - v_th) * math.exp(-g_total * duration / capacitance)


def trial_level(model, capacitance):
    """BB at the strobe: the reset level charged with the trial code for four samples."""
    level = model.v_reset
    for _ in range(TRIAL_SAMPLES):
        level = segment(model, level, TRIAL_CODE, 1, capacitance, model.period)
    return level


def strobe_level(model, trim, product):
    """BB at the strobe with `trim`, where the product error scales every time constant by (1 + product)."""
    return trial_level(model, model.c_bb[trim] * (1 + product))


def best_trim(model, product, offset):
    """The largest trim whose BB at the strobe lies above TAP + offset, or 0 where no trim does."""
    passing = [trim for trim in range(TRIMS) if strobe_level(model, trim, product) > model.tap + offset]
    return max(passing, default=0)


def linear_bank(c_target, step=BANK_STEP, span=BANK_SPAN):
    """C_BB(t) = C0 * (1 + step * (t - t0)), with t0 where the span C(31)/C(0) comes out right."""
    centre = 1 / step - (TRIMS - 1) / (span - 1)
    return tuple(c_target * (1 + step * (trim - centre)) for trim in range(TRIMS)), centre


def products(model):
    """Product errors of the sweep: even steps over the range, some that land halfway between two trims
    and one beyond the bank's reach."""
    values = [PRODUCT_RANGE * (2 * k / (PRODUCT_COUNT - 1) - 1) for k in range(PRODUCT_COUNT)]
    for trim in BETWEEN_TRIMS:
        between = model.c_target / ((model.c_bb[trim] + model.c_bb[trim + 1]) / 2) - 1
        if abs(between) <= PRODUCT_RANGE:
            values.append(between)
    values.append(BEYOND_BANK)
    return sorted(values)


def offsets(model):
    return [model.offset + steps * model.offset_sigma for steps in OFFSET_STEPS]


@dataclasses.dataclass(frozen=True)
class Case:
    product: float
    offset: float
    trim: int
    interrupt: int = 0


def cases(model):
    """Every search of the bench with the trim it must find; the last ones are reset in mid-search."""
    sweep = [(product, offset) for product in products(model) for offset in offsets(model)]
    for product, offset in sweep:
        margin = min(abs(strobe_level(model, trim, product) - model.tap - offset) for trim in range(TRIMS))
        if margin < TIE_MARGIN:
            raise LogicBenchError(f"product {product:+.4f}, offset {offset * 1e3:+.1f} mV puts BB "
                                  f"{margin * 1e6:.2f} uV from the trip, too close to call")
    found = [Case(product, offset, best_trim(model, product, offset)) for product, offset in sweep]
    restarts = [dataclasses.replace(found[n * len(found) // len(INTERRUPTS)], interrupt=edges)
                for n, edges in enumerate(INTERRUPTS)]
    return found + restarts


def include_text(model, searches):
    """The bench's include file: the model's numbers and the searches with their expected trims."""
    lines = ["// Analog model of the calibration trial and the searches of the logic bench,",
             "// written by python3 -m colqdac.logicbench for each run; do not edit",
             f"localparam real PERIOD_NS = {model.period * 1e9!r};",
             f"localparam real DECISION_NS = {model.decision * 1e9!r};",
             f"localparam real VREFH = {model.vrefh!r};",
             f"localparam real VREFL = {model.vrefl!r};",
             f"localparam real VCM = {model.vcm!r};",
             f"localparam real G_UNIT = {model.g_unit!r};",
             f"localparam real G_LOAD = {model.g_load!r};",
             f"localparam real V_RESET = {model.v_reset!r};",
             f"localparam real TAP = {model.tap!r};",
             f"localparam int TRIAL_CODE = {TRIAL_CODE};",
             f"localparam int TRIAL_SAMPLES = {TRIAL_SAMPLES};",
             f"localparam int CASES = {len(searches)};",
             "",
             f"real c_bb [0:{TRIMS - 1}];",
             "real case_product [0:CASES-1];",
             "real case_offset [0:CASES-1];",
             "int case_trim [0:CASES-1];",
             "int case_interrupt [0:CASES-1];",
             "",
             "task automatic load_model;"]
    lines += [f"    c_bb[{trim}] = {value!r};" for trim, value in enumerate(model.c_bb)]
    for index, case in enumerate(searches):
        lines.append(f"    case_product[{index}] = {case.product!r}; case_offset[{index}] = {case.offset!r}; "
                     f"case_trim[{index}] = {case.trim}; case_interrupt[{index}] = {case.interrupt};")
    lines += ["endtask", ""]
    return "\n".join(lines)


def summary(log, name):
    """N from the run's last line, `name = N`; every failed check above it is a line 'FAIL: ...'."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if not lines:
        raise LogicBenchError(f"the run printed nothing, no '{name} = N'")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise LogicBenchError(f"the run did not end with '{name} = N' but with {lines[-1]!r}")
    count = int(match[1])
    printed = sum(line.startswith("FAIL:") for line in lines)
    if printed != count:
        raise LogicBenchError(f"the run counts {name} = {count} but prints {printed} FAIL lines")
    return count


def tools():
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise LogicBenchError(f"not on PATH: {', '.join(missing)}")
    return found


def simulate(name, sources, folder, timeout):
    """Compile and run one Icarus bench in `folder`; its output."""
    paths = tools()
    for source in sources:
        if not Path(source).is_file():
            raise LogicBenchError(f"{source}: no such file")
    image = folder / f"{name}.vvp"
    compiled = subprocess.run([paths["iverilog"], "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder),
                               "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise LogicBenchError(f"iverilog failed on {name}:\n{compiled.stderr}")

    # -n ends the run at $stop instead of waiting for input
    ran = subprocess.run([paths["vvp"], "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=timeout)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    if ran.returncode:
        raise LogicBenchError(f"vvp exited with {ran.returncode} on {name}, see {folder / name}.log")
    return ran.stdout


def from_model(params):
    """The trial model from the model's block figures at a corner: C_BB of the drawn bank at every
    trim, the reset level, TAP, and the comparator's offset and its sigma."""
    nominal = Circuit.nominal(params, 0)
    g_trial = nominal.conductance(TRIAL_CODE, 1)
    return TrialModel(period=1 / 64e6, vrefh=params.vrefh, vrefl=params.vrefl, vcm=params.vcm,
                      g_unit=g_trial / TRIAL_CODE, g_load=params.g_load,
                      c_target=params.tau_target * (g_trial + params.g_load), c_bb=tuple(params.c_bb),
                      v_reset=params.v_reset, tap=params.tap, offset=params.offset, offset_sigma=params.offset_sigma)


def recorded_model(path=RECORDED):
    try:
        return from_model(load_parameters(path))
    except ModelError as error:
        raise LogicBenchError(str(error)) from None


def run(folder, sequencer=SEQUENCER, model=None, timeout=120):
    """(failures, reset unknowns, failure lines) of the bench and the reset test, run in `folder`."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = model or recorded_model()
    (folder / MODEL_INCLUDE).write_text(include_text(model, cases(model)))
    try:
        bench = simulate("bench", [sequencer, BENCH], folder, timeout)
        reset = simulate("reset", [sequencer, RESET_TEST], folder, timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicBenchError(f"{error.cmd[0]} ran past {timeout} s") from None
    lines = [line for line in (bench + reset).splitlines() if line.startswith("FAIL:")]
    return summary(bench, "failures"), summary(reset, "reset_unknowns"), lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colqdac.logicbench",
                                     description="Run qdac_seq's logic bench and reset test in Icarus.")
    parser.add_argument("--out", help="folder for the runs (default: $SIGNOFF_DIR, else a temporary one)")
    parser.add_argument("--sequencer", default=str(SEQUENCER), help="the sequencer's source")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            failures, unknowns, lines = run(folder, Path(args.sequencer))
        else:
            with tempfile.TemporaryDirectory(prefix="logicbench_") as scratch:
                failures, unknowns, lines = run(scratch, Path(args.sequencer))
    except LogicBenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
