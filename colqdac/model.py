"""Model of errors and noise of the resistive charge DAC, with its parameters from block simulations.

Sample k connects the n_k units of its code to the reference of its sign for one period T_S:

    dV_k  = sum over bits b of                                                       units that change state
            [N_b,off ((C_off + g d_b,off) (V_ref' - V) + Q_inj) - N_b,on (C_on + g d_b,on) (V_ref - V)] / C_k
    G_k   = S_k / (1 + R_src S_k),  S_k = sum of g_i over the units that are on        through the source
    C_k   = C_BB(trim) + (64 - n_k) C_a                                                 off units hang C_a on BB
    V_th  = (G_k V_ref + G_load V_CM) / (G_k + G_load)
    V(t)  = V_th + (V[k-1] + dV_k - V_th) exp(-(G_k + G_load) t / C_k)

C_on and C_off come from bit 6 (code 64), and d_b is how much later bit b's gate moves than bit 6's,
so a unit that turns on late misses g d_b (V_ref - V) more and one that turns off late delivers it.
Every unit has its own conductance g_i = g_unit (1 + sigma_u x_i), one draw x_i for both references
(the rppd sets most of it). The calibration trial holds BB at V_reset, charges it with code 64 to
VREFH for four samples and keeps a trim bit while BB > TAP + V_os. Thermal noise is that of the
conductance in parallel with C_BB,

    S_v(f) = 4 k T / G / (1 + (2 pi f C / G)^2)

and quantization comes from the 8-bit codes themselves. An R*C error e scales C_BB by (1 + e).
"""

import argparse
import dataclasses
import functools
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import codes as generator
from .spectrum import OVERSAMPLE, PERIOD, MeasureError, tone_figures

BITS = 8
UNITS = 2**BITS - 1
TRIMS = 32
TRIAL_CODE = 64
TRIAL_SAMPLES = 4
BOLTZMANN = 1.380649e-23
PARAMETER_DIR = Path(__file__).with_name("model_params")

SCALARS = ("vdd", "vrefh", "vrefl", "vcm", "g_unit_high", "g_unit_low", "r_source_high", "r_source_low",
           "g_load", "c_a", "c_on_high", "c_on_low", "c_off_high", "c_off_low", "q_inject_high",
           "q_inject_low", "tau_target", "tap", "v_reset", "offset", "offset_sigma", "unit_sigma")
EDGES = ("edge_on_high", "edge_off_high", "edge_on_low", "edge_off_low")
POSITIVE = ("vdd", "vrefh", "vcm", "g_unit_high", "g_unit_low", "g_load", "tau_target", "tap")
NOT_NEGATIVE = ("vrefl", "r_source_high", "r_source_low", "c_a", "c_on_high", "c_on_low", "c_off_high",
                "c_off_low", "offset_sigma", "unit_sigma")


class ModelError(ValueError):
    """Parameters or inputs that the model refuses."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units; c_bb holds C_BB at code 64 for each trim code."""

    vdd: float
    vrefh: float
    vrefl: float
    vcm: float
    g_unit_high: float
    g_unit_low: float
    r_source_high: float
    r_source_low: float
    g_load: float
    c_a: float
    c_on_high: float
    c_on_low: float
    c_off_high: float
    c_off_low: float
    q_inject_high: float
    q_inject_low: float
    tau_target: float
    tap: float
    v_reset: float
    offset: float
    offset_sigma: float
    unit_sigma: float
    c_bb: tuple
    edge_on_high: tuple  # each bit's gate edge after the clock, s
    edge_off_high: tuple
    edge_on_low: tuple
    edge_off_low: tuple

    def __post_init__(self):
        for name in SCALARS:
            number = getattr(self, name)
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ModelError(f"{name} must be a finite number, not {number!r}")
        for name in POSITIVE:
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in NOT_NEGATIVE:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")
        if len(self.c_bb) != TRIMS or not all(isinstance(c, (int, float)) and math.isfinite(c) and c > 0
                                              for c in self.c_bb):
            raise ModelError(f"c_bb must hold {TRIMS} positive capacitances")
        for name in EDGES:
            edges = getattr(self, name)
            if len(edges) != BITS or not all(isinstance(t, (int, float)) and 0 < t < PERIOD / 2 for t in edges):
                raise ModelError(f"{name} must hold {BITS} edge times within half a sample")
        if not self.vrefl < self.v_reset < self.vcm < self.vrefh:
            raise ModelError("the levels must lie VREFL < V_reset < VCM < VREFH")

    def reference(self, sign):
        return self.vrefh if sign else self.vrefl

    def side(self, name, sign):
        return getattr(self, f"{name}_{'high' if sign else 'low'}")

    def lateness(self, edge, sign):
        """How much later each bit's gate moves than bit 6's, whose charge C_on and C_off hold."""
        edges = self.side(f"edge_{edge}", sign)
        return np.array(edges) - edges[TRIAL_CODE.bit_length() - 1]


def load(path):
    """Parameters from a model_params.toml; a missing, extra-garbled or non-numeric key fails."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    missing = [name for name in (*SCALARS, "c_bb", *EDGES) if name not in table]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    values = {name: table[name] for name in SCALARS}
    for name in ("c_bb", *EDGES):
        values[name] = tuple(table[name]) if isinstance(table[name], list) else table[name]
    try:
        return Parameters(**values)
    except (ModelError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None


@dataclasses.dataclass(frozen=True)
class Circuit:
    """One realisation: the parameters, a mismatch draw of every unit, a trim, an offset and an R*C error."""

    params: Parameters
    unit_draw: np.ndarray  # x_i, one for each of the 255 units, bit b holding units 2^b - 1 .. 2^(b+1) - 2
    trim: int
    offset: float
    rc_error: float = 0.0

    @classmethod
    def nominal(cls, params, trim, rc_error=0.0):
        return cls(params, np.zeros(UNITS), trim, params.offset, rc_error)

    @classmethod
    def drawn(cls, params, trim, rng, rc_error=0.0):
        return cls(params, rng.standard_normal(UNITS), trim, params.offset + params.offset_sigma * rng.standard_normal(),
                   rc_error)

    def with_trim(self, trim):
        other = dataclasses.replace(self, trim=trim)
        if "_conductances" in self.__dict__:
            other.__dict__["_conductances"] = self._conductances
        return other

    @functools.cached_property
    def _conductances(self):
        """G of every code to each reference: the sum of g_i over the code's units, through the source."""
        if len(self.unit_draw) != UNITS:
            raise ModelError(f"the draw holds {len(self.unit_draw)} units, not {UNITS}")
        table = {}
        for sign in (0, 1):
            g = self.params.side("g_unit", sign) * (1 + self.params.unit_sigma * np.asarray(self.unit_draw))
            bits = np.array([g[2**bit - 1:2**(bit + 1) - 1].sum() for bit in range(BITS)])
            units = np.array([sum(bits[bit] for bit in range(BITS) if code >> bit & 1) for code in range(UNITS + 1)])
            table[sign] = units / (1 + units * self.params.side("r_source", sign))
        return table

    def conductance(self, code, sign):
        return float(self._conductances[sign][code])

    def capacitance(self, code):
        if not 0 <= self.trim < TRIMS:
            raise ModelError(f"trim {self.trim} lies outside the bank")
        return (self.params.c_bb[self.trim] * (1 + self.rc_error) + (TRIAL_CODE - code) * self.params.c_a)

    def time_constant(self, code=TRIAL_CODE, sign=1):
        return self.capacitance(code) / (self.conductance(code, sign) + self.params.g_load)


def switching_step(circuit, v_bb, previous, code, sign):
    """dV_k: the charge of the units that leave (C_off, Q_inj) and join (C_on) a reference, on C_k."""
    p = circuit.params
    old_code, old_sign = previous
    stay = old_code & code if old_sign == sign else 0
    leaving, entering = old_code & ~stay & UNITS, code & ~stay & UNITS
    late_off, late_on = p.lateness("off", old_sign), p.lateness("on", sign)
    charge = 0.0
    for bit in range(BITS):
        units = 2**bit
        if leaving >> bit & 1:
            c_off = p.side("c_off", old_sign) + p.side("g_unit", old_sign) * late_off[bit]
            charge += units * (c_off * (p.reference(old_sign) - v_bb) + p.side("q_inject", old_sign))
        if entering >> bit & 1:
            c_on = p.side("c_on", sign) + p.side("g_unit", sign) * late_on[bit]
            charge -= units * c_on * (p.reference(sign) - v_bb)
    return charge / circuit.capacitance(code)


def segment(circuit, v_start, code, sign, fractions):
    """V at the given fractions of a sample that starts at v_start."""
    p = circuit.params
    g = circuit.conductance(code, sign)
    g_total = g + p.g_load
    v_th = (g * p.reference(sign) + p.g_load * p.vcm) / g_total
    return v_th + (v_start - v_th) * np.exp(-g_total * np.asarray(fractions) * PERIOD / circuit.capacitance(code))



def waveform(circuit, codes, signs, resets, oversample=OVERSAMPLE):
    """BB at `oversample` points of every sample; a reset sample holds BB at V_reset with no unit on."""
    if not len(codes) == len(signs) == len(resets):
        raise ModelError("codes, signs and resets differ in length")
    # the last fraction, 1, is where the next sample starts
    fractions = np.arange(oversample + 1) / oversample
    points = np.empty(len(codes) * oversample)
    v_bb, previous = circuit.params.v_reset, (0, 0)
    for k, (code, sign, reset) in enumerate(zip(codes, signs, resets)):
        code, sign = int(code), int(sign) if code else 0
        if not 0 <= code <= UNITS:
            raise ModelError(f"code {code} is out of range")
        if reset:
            points[k * oversample:(k + 1) * oversample] = v_bb = circuit.params.v_reset
            previous = (0, 0)
            continue
        v_bb += switching_step(circuit, v_bb, previous, code, sign)
        wave = segment(circuit, v_bb, code, sign, fractions)
        points[k * oversample:(k + 1) * oversample] = wave[:-1]
        v_bb = float(wave[-1])
        previous = (code, sign)
    return points


def tone(circuit, tone_schedule=generator.Tone(), design=None):
    """fund_vpp, image_dbc and hd3_dbc of the tone bench's codes on the circuit."""
    design = generator.load_design() if design is None else design
    codes, signs, resets, _ = generator.tone_codes(design, tone_schedule)
    wave = waveform(circuit, codes, signs, resets)
    start = tone_schedule.record_start * OVERSAMPLE
    record = wave[start:start + tone_schedule.record * OVERSAMPLE]
    return tone_figures(record, tone_schedule.cycles, tone_schedule.record)


# Calibration

def trial_level(circuit):
    """BB at the strobe of one trial: V_reset, then code 64 to VREFH for four samples."""
    v_bb = circuit.params.v_reset
    v_bb += switching_step(circuit, v_bb, (0, 0), TRIAL_CODE, 1)
    for _ in range(TRIAL_SAMPLES):
        v_bb = float(segment(circuit, v_bb, TRIAL_CODE, 1, 1.0))
    return v_bb


def calibrate(circuit):
    """The trim that the successive-approximation search returns: bits kept while BB > TAP + V_os."""
    trim = 0
    for bit in reversed(range(5)):
        trial = trim | 1 << bit
        if trial_level(circuit.with_trim(trial)) > circuit.params.tap + circuit.offset:
            trim = trial
    return trim


def residual(circuit):
    """R*C error at code 64 of the calibrated circuit against the target, as a fraction."""
    return circuit.with_trim(calibrate(circuit)).time_constant() / circuit.params.tau_target - 1


# Noise

def noise_psd(conductance, capacitance, frequency, temperature_c):
    """One-sided voltage PSD of a conductance in parallel with a capacitance, V^2/Hz."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return 4 * kt / conductance / (1 + (2 * math.pi * frequency * capacitance / conductance) ** 2)


def noise_dbc_hz(circuit, code, sign, frequency, temperature_c, amplitude):
    """Thermal noise at code's steady state, relative to a carrier of `amplitude` volts, dBc/Hz."""
    g = circuit.conductance(code, sign) + circuit.params.g_load
    psd = noise_psd(g, circuit.capacitance(code), frequency, temperature_c)
    return 10 * math.log10(psd / (amplitude**2 / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colqdac.model", description="Tone figures of the model.")
    parser.add_argument("params", help="model_params.toml of one corner")
    parser.add_argument("--trim", type=int, required=True, help="trim code of C_BB")
    parser.add_argument("--rc-error", type=float, default=0.0, help="R*C error as a fraction")
    args = parser.parse_args(argv)
    try:
        circuit = Circuit.nominal(load(args.params), args.trim, args.rc_error)
        figures = tone(circuit)
    except (ModelError, MeasureError, generator.CodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
