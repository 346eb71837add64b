"""The model bench: block simulations at the corner, the model's figures, and at tt one transistor tone.

The model takes its parameters from colqdac.modelparams, run on this corner's cells, and predicts the
tone at the searched trim, the calibration and the noise. At tt the tone bench's transistor run with
the same codes and trim runs beside the block simulations, from the moment the first of them has
found the trim, and hd3_delta_db is the difference of the two HD3 figures. That is two ngspice
processes for the length of the block simulations.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, modelparams, spectrum
from .bench import BENCHES, BenchError, deck, environment, print_figures, run_deck
from .tone import RESET_TRIM_LINE

DRAWS = 200
SEED = 1
MID_CODE = 128
NOISE_OFFSET = 20e6


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_TEMP = {text!r} is not a temperature") from None


def residual_worst(params, trim, draws=DRAWS, seed=SEED):
    """Largest |R*C error| after calibration over mismatch and offset draws at the corner's own product."""
    rng = np.random.default_rng(seed)
    values = [model.residual(model.Circuit.drawn(params, trim, rng)) for _ in range(draws)]
    return 100 * max(abs(value) for value in values)


def model_figures(params, trim, temperature):
    nominal = model.Circuit.nominal(params, trim)
    tone = model.tone(nominal)
    calibrated = model.calibrate(nominal)
    amplitude = tone["fund_vpp"] / 2
    return {
        "model_fund_vpp": tone["fund_vpp"],
        "model_image_dbc": tone["image_dbc"],
        "model_hd3_dbc": tone["hd3_dbc"],
        "model_trim_cal": calibrated,
        "model_rc_error_pct": 100 * model.residual(nominal),
        "residual_worst_pct": residual_worst(params, trim),
        "model_psd20m_dbc_hz": model.noise_dbc_hz(nominal, MID_CODE, 1, NOISE_OFFSET, temperature, amplitude),
    }


def measure_with_tone(folder, header, netlist):
    """The model's parameters, with the transistor tone at the searched trim run beside the block
    simulations: it needs only the trim, which the first deck finds, and it is the longer of the two."""
    with ThreadPoolExecutor(1) as pool:
        started = []

        def start_tone(trim):
            lines = (RESET_TRIM_LINE, f"let trim_code = {trim}")
            started.append(pool.submit(run_deck, "tone", deck(BENCHES / "tone.sp", lines), folder, header, netlist))

        measured = modelparams.measure(folder, header, netlist, on_trim=start_tone)
        if len(started) != 1:
            raise BenchError("the transistor tone did not start after the trim search")
        started[0].result()
    return measured


def main():
    try:
        folder, header, netlist = environment()
        at_tt = os.environ.get("SIGNOFF_CORNER") == "tt"
        measured = (measure_with_tone if at_tt else modelparams.measure)(folder, header, netlist)
        path = Path(folder) / modelparams.FILE_NAME
        modelparams.write(path, measured, os.environ.get("SIGNOFF_CORNER", "unnamed"))
        params = model.load(path)
        trim = int(measured["trim"])
        figures = model_figures(params, trim, corner_temperature())
        if at_tt:
            transistors = spectrum.measure(folder)
            figures["hd3_dbc"] = transistors["hd3_dbc"]
            figures["image_dbc"] = transistors["image_dbc"]
            figures["hd3_delta_db"] = abs(figures["model_hd3_dbc"] - transistors["hd3_dbc"])
    except (BenchError, model.ModelError, spectrum.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {trim}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
