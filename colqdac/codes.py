"""Code generation for the resistive charge DAC.

Each sample connects G = n * G_u to one reference for one period T_S, so BB moves from V[k-1]
along an exponential toward the Thevenin voltage of the array and the load. The conductance
that lands exactly on V[k] is

    G = -ln(1 - Q / (C_BB * dV)) * C_BB * F_S,   Q = C_BB * (V[k] - V[k-1]),   dV = V_th(G) - V[k-1]

("Charge-Based CMOS Digital RF Transmitters", section 4.2.2, equation 4.12, with the load's
Thevenin voltage, the array's own capacitance, the references' source resistance and the charge
of the units that switch added). Because V_th depends on G, the equation is solved by bisection. The generator runs open loop: it tracks its own prediction of
V[k] from the rounded code, never the target.
"""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

BITS = 8
FULL_SCALE = 2**BITS - 1
PARAMS = Path(__file__).with_name("block_params.toml")


class CodeError(ValueError):
    """Input that the generator refuses."""


@dataclasses.dataclass(frozen=True)
class Design:
    fs: float = 64e6
    vrefh: float = 0.95
    vrefl: float = 0.25
    vcm: float = 0.6
    g_unit: float = 9e-6  # to VREFH, with no other unit on the reference
    c_bb: float = 50e-12  # at code 64, all parasitics included
    g_load_ratio: float = 200e-6 / 9e-6  # G_load / G_u
    c_a_ratio: float = 0.0  # C_a / C_BB(64), switch-end capacitance of one off unit

    # switching and reference terms of the transistor array, none in an ideal one
    g_low_ratio: float = 1.0  # G_u to VREFL / G_u to VREFH
    r_source_ratio_high: float = 0.0  # reference source resistance * G_u
    r_source_ratio_low: float = 0.0
    c_on_ratio_high: float = 0.0  # C_on / C_BB(64)
    c_on_ratio_low: float = 0.0
    c_off_ratio_high: float = None  # C_off / C_BB(64); None takes C_a alone
    c_off_ratio_low: float = None
    v_inject_high: float = 0.0  # Q_inject / C_BB(64)
    v_inject_low: float = 0.0

    def __post_init__(self):
        for name in ("fs", "g_unit", "c_bb", "g_low_ratio"):
            if not _finite(getattr(self, name)) or getattr(self, name) <= 0:
                raise CodeError(f"{name} must be a positive number, not {getattr(self, name)!r}")
        for name in ("g_load_ratio", "c_a_ratio", "r_source_ratio_high", "r_source_ratio_low",
                     "c_on_ratio_high", "c_on_ratio_low", "c_off_ratio_high", "c_off_ratio_low"):
            if getattr(self, name) is None and name.startswith("c_off"):
                continue
            if not _finite(getattr(self, name)) or getattr(self, name) < 0:
                raise CodeError(f"{name} must be zero or positive, not {getattr(self, name)!r}")
        for name in ("v_inject_high", "v_inject_low"):
            if not _finite(getattr(self, name)):
                raise CodeError(f"{name} must be a number, not {getattr(self, name)!r}")
        if not self.vrefl < self.vcm < self.vrefh:
            raise CodeError("the references must bracket VCM")

    @property
    def ts(self):
        return 1 / self.fs

    @property
    def g_load(self):
        return self.g_load_ratio * self.g_unit

    @property
    def c_a(self):
        return self.c_a_ratio * self.c_bb

    def capacitance(self, code):
        """C_BB at a code: every off unit hangs its switch-end capacitance on BB."""
        return self.c_bb + (64 - code) * self.c_a

    def reference(self, sign):
        return self.vrefh if sign else self.vrefl

    def _side(self, name, sign):
        return getattr(self, f"{name}_{'high' if sign else 'low'}")

    def unit_conductance(self, sign):
        return self.g_unit * (1 if sign else self.g_low_ratio)

    def source_resistance(self, sign):
        return self._side("r_source_ratio", sign) / self.g_unit

    def array_conductance(self, units, sign):
        """Conductance of `units` units to a reference, through the reference's source resistance."""
        g_units = units * self.unit_conductance(sign)
        return g_units / (1 + g_units * self.source_resistance(sign))

    def units(self, g_array, sign):
        """The (fractional) number of units whose conductance through the source is g_array."""
        headroom = 1 - g_array * self.source_resistance(sign)
        return g_array / (self.unit_conductance(sign) * headroom) if headroom > 0 else math.inf

    def turn_on_capacitance(self, sign):
        return self._side("c_on_ratio", sign) * self.c_bb

    def turn_off_capacitance(self, sign):
        ratio = self._side("c_off_ratio", sign)
        return self.c_a if ratio is None else ratio * self.c_bb

    def injected_charge(self, sign):
        return self._side("v_inject", sign) * self.c_bb


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Every key that block_params.toml must hold; c_bb follows from tau_target.
PARAMETER_NAMES = ("g_load_ratio", "c_a_ratio", "tau_target", "g_low_ratio", "r_source_ratio_high",
                   "r_source_ratio_low", "c_on_ratio_high", "c_on_ratio_low", "c_off_ratio_high",
                   "c_off_ratio_low", "v_inject_high", "v_inject_low")


def load_design(path=PARAMS, **changes):
    """The design with the block parameters recorded in block_params.toml.

    The calibration sets the time constant at code 64 with the load, so C_BB(64) is taken as
    tau_target * (G(64) + G_load) on the design's G_u.
    """
    try:
        table = tomllib.loads(Path(path).read_text())
        values = {name: float(table[name]) for name in PARAMETER_NAMES}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CodeError(f"{path}: no usable block parameters ({error})") from None
    tau_target = values.pop("tau_target")
    if not _finite(tau_target) or tau_target <= 0:
        raise CodeError(f"{path}: tau_target must be a positive time, not {tau_target!r}")
    design = Design(**(values | changes))
    if "c_bb" not in changes:
        c_bb = tau_target * (design.array_conductance(64, 1) + design.g_load)
        design = dataclasses.replace(design, c_bb=c_bb)
    return design


def transition_step(design, v_bb, previous, code, sign):
    """BB step at the start of a sample from the units that change state.

    A unit that leaves its reference still delivers C_off*(V_ref - V_BB) + Q_inject: its switch end
    shares C_a with BB through the rppd, and its switch opens late, after the driver's delay. A unit
    that joins a reference misses C_on*(V_ref - V_BB) of its first sample. A unit that changes sign
    does both.
    """
    old_code, old_sign = previous
    stay = old_code & code if old_sign == sign else 0
    leaving = old_code & ~stay & FULL_SCALE
    entering = code & ~stay & FULL_SCALE
    charge = 0.0
    if leaving:
        charge += leaving * (design.turn_off_capacitance(old_sign) * (design.reference(old_sign) - v_bb)
                             + design.injected_charge(old_sign))
    if entering:
        charge -= entering * design.turn_on_capacitance(sign) * (design.reference(sign) - v_bb)
    return charge / design.capacitance(code)


def segment(design, v_start, code, sign, fraction=1.0):
    """BB after `fraction` of a sample with `code` units on `sign`'s reference (code may be fractional)."""
    g_array = design.array_conductance(code, sign)
    g_total = g_array + design.g_load
    if not g_total:
        return v_start
    v_th = (g_array * design.reference(sign) + design.g_load * design.vcm) / g_total
    return v_th + (v_start - v_th) * math.exp(-g_total * fraction * design.ts / design.capacitance(code))


def formula(design, charge, dv, capacitance):
    """Equation 4.12: the conductance that moves `charge` onto `capacitance` in one sample, toward a node dv away."""
    ratio = charge / (capacitance * dv)
    if not ratio < 1:
        return math.inf
    return -math.log(1 - ratio) * capacitance * design.fs


def conductance(design, v_start, v_target, sign, code_guess=64.0):
    """The array's part of G (G - G_load) that takes BB from v_start to v_target in one sample.

    The bisection works on equation 4.12 multiplied out, C*dV(G)*(1 - exp(-G*T_S/C)) = Q, which
    has no 0/0 where V_th(G) meets v_start. Infinite where no conductance reaches the target.
    """
    capacitance = design.capacitance(code_guess)
    charge = capacitance * (v_target - v_start)
    direction = 1 if sign else -1

    def residual(g_array):
        g_total = g_array + design.g_load
        pull = g_array * design.reference(sign) + design.g_load * design.vcm - g_total * v_start  # G * dV
        share = -math.expm1(-g_total * design.ts / capacitance) / g_total if g_total else design.ts / capacitance
        return direction * (capacitance * pull * share - charge)

    low, high = 0.0, 4 * FULL_SCALE * design.g_unit
    if residual(high) < 0:
        return math.inf
    if residual(low) >= 0:
        return 0.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if residual(middle) < 0 else (low, middle)
    return (low + high) / 2


def next_code(design, v_bb, v_target, previous):
    """(code, sign, V at the end of the sample) for one sample, rounded and predicted.

    Sign is high when the load alone, after every unit has left, would end below the target. A
    target that needs more than the full array is refused, because clipped codes lag the target
    for the rest of the record.
    """
    v_free = v_bb + transition_step(design, v_bb, previous, 0, 0)
    sign = int(v_target > segment(design, v_free, 0, 0))
    code = previous[0]
    for _ in range(4):
        v_start = v_bb + transition_step(design, v_bb, previous, code, sign)
        units = design.units(conductance(design, v_start, v_target, sign, code), sign)
        if units > FULL_SCALE + 0.5:
            need = f"{units:.1f} units" if math.isfinite(units) else f"over {4 * FULL_SCALE} units"
            raise CodeError(f"needs {need} and the array has {FULL_SCALE}")
        new = int(max(0, round(units)))
        if new == code:
            break
        code = new
    sign = sign if code else 0
    v_start = v_bb + transition_step(design, v_bb, previous, code, sign)
    return code, sign, segment(design, v_start, code, sign)


def generate(design, targets, v_start):
    """Codes and the predicted BB for a list of targets, open loop from v_start."""
    for value in [v_start, *targets]:
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise CodeError(f"target {value!r} is not a finite voltage")
        if not design.vrefl <= value <= design.vrefh:
            raise CodeError(f"target {value} V lies outside the references")
    codes, signs, predicted = [], [], []
    v_bb, previous = float(v_start), (0, 0)
    for index, target in enumerate(targets):
        try:
            code, sign, v_bb = next_code(design, v_bb, float(target), previous)
        except CodeError as error:
            raise CodeError(f"sample {index}, from {v_bb:.4f} V to {float(target):.4f} V, {error}: the target "
                            f"moves faster than the array can follow with C_BB {design.c_bb * 1e12:.3g} pF "
                            f"and G_u {design.g_unit * 1e6:.3g} uS") from None
        previous = (code, sign)
        codes.append(code)
        signs.append(sign)
        predicted.append(v_bb)
    return np.array(codes), np.array(signs), np.array(predicted)


def waveform(design, codes, signs, v_start, oversample=64):
    """BB between the samples as the generator predicts it, `oversample` points per sample."""
    values, v_bb, previous = [], float(v_start), (0, 0)
    fractions = np.arange(oversample) / oversample
    for code, sign in zip(codes, signs):
        code, sign = int(code), int(sign)
        v_bb += transition_step(design, v_bb, previous, code, sign)
        values.extend(segment(design, v_bb, code, sign, fraction) for fraction in fractions)
        v_bb = segment(design, v_bb, code, sign)
        previous = (code, sign)
    return np.array(values)


@dataclasses.dataclass(frozen=True)
class Tone:
    """The tone bench's schedule: reset, a ramp from VREFL to VCM, warm-up, then the record."""

    cycles: int = 7
    record: int = 256
    warmup: int = 32
    ramp: int = 16
    reset: int = 3
    amplitude: float = 0.3

    @property
    def frequency_bin(self):
        return self.cycles

    def targets(self, design, start):
        ramp = start + (design.vcm - start) * np.arange(1, self.ramp + 1) / self.ramp
        k = np.arange(self.warmup + self.record)
        tone = design.vcm + self.amplitude * np.sin(2 * np.pi * self.cycles * k / self.record)
        return np.concatenate([ramp, tone])

    @property
    def record_start(self):
        """Index of the first recorded sample, counting the reset samples."""
        return self.reset + self.ramp + self.warmup


def tone_codes(design, tone=Tone(), idle=False):
    """Codes, signs and reset flags for every sample of the tone bench, reset samples included.

    From idle, BB starts where code 0 leaves it, at VCM, and the reset samples stay at code 0
    without a reset.
    """
    start = design.vcm if idle else design.vrefl
    codes, signs, predicted = generate(design, tone.targets(design, start), start)
    zeros = np.zeros(tone.reset, dtype=int)
    resets = np.full(tone.reset, 0 if idle else 1, dtype=int)
    return (np.concatenate([zeros, codes]), np.concatenate([zeros, signs]),
            np.concatenate([resets, np.zeros(len(codes), dtype=int)]), predicted)


# The caltone bench releases the sequencer's reset on the rising edge at 5 T. The sequencer, on the
# falling edges, then runs five trials of 8 samples and a closing reset of 3, and passes code_in
# through from the edge at 48.5 T, so the tone's three reset samples fall on the closing reset.
# Sample k is launched at (45 + k) T, captured at (45.5 + k) T and retimed by the driver at (46 + k) T.
SEQUENCER_CAPTURE_EDGE = 45.5


def pwl_include(codes, signs, resets, period=1 / 64e6, edge=100e-12, first_edge=None, name="tone"):
    """Bench sources for the driver's pins d0..d7, sgn and rsti: each pin changes on the falling
    clock edge half a sample before the rising edge at first_edge + k * period that takes sample k.

    Every change is centred on that falling edge, so the two share their breakpoints.
    """
    if not len(codes) == len(signs) == len(resets):
        raise CodeError("codes, signs and resets differ in length")
    if any(not 0 <= int(code) <= FULL_SCALE for code in codes) or any(int(s) not in (0, 1) for s in (*signs, *resets)):
        raise CodeError("a code or flag is out of range")
    first_edge = period if first_edge is None else first_edge
    levels = {f"d{bit}": [(int(code) >> bit) & 1 for code in codes] for bit in range(BITS)}
    levels["sgn"] = [int(s) for s in signs]
    levels["rsti"] = [int(r) for r in resets]
    lines = [f"* {name} code pins, generated by python3 -m colqdac.codes; do not edit"]
    for pin, bits in levels.items():
        points, level = ["0 0"], 0
        for k, bit in enumerate(bits):
            if bit != level:
                change = first_edge + k * period - period / 2 - edge / 2
                points.append(f"{change:.12g} {{vdd*{level}}} {change + edge:.12g} {{vdd*{bit}}}")
                level = bit
        lines.append(f"v{pin}_{name} {pin}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{pin}_{name} {pin}_src {pin.upper()} 1k")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colqdac.codes", description="Write the tone benches' code sources.")
    parser.add_argument("--params", default=str(PARAMS), help="block parameters from colqdac.blockparams")
    parser.add_argument("--out", required=True, help="SPICE include to write")
    parser.add_argument("--idle", action="store_true", help="start from the settled idle state at code 0, without reset")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if out.is_dir():
        print(f"error: --out {out} is a folder; give the include file to write", file=sys.stderr)
        return 2
    try:
        design = load_design(args.params)
        codes, signs, resets, predicted = tone_codes(design, idle=args.idle)
        text = pwl_include(codes, signs, resets)
    except CodeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    targets = Tone().targets(design, design.vcm if args.idle else design.vrefl)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        print(f"error: cannot write {out}: {error.strerror}", file=sys.stderr)
        return 2
    print(f"wrote {out}: {len(codes)} samples, peak code {codes.max()}, "
          f"largest tracking error {1e3 * np.abs(predicted - targets).max():.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
