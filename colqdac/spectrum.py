"""Tone figures of a transient run: fundamental, image at F_S - f0, HD3, and power."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .codes import Tone

PERIOD = 1 / 64e6
OVERSAMPLE = 64

# A record whose energy outside the tone's own bins exceeds 0.1% of the fundamental's is not the
# coherent tone that the figures assume. A 1.8 MHz sine read as 1.75 MHz leaves 14% in the
# neighbouring bins, and the transistor tone at tt leaves 0.001%.
LEAKAGE_LIMIT = 0.001
HARMONICS = 9


class MeasureError(ValueError):
    """A waveform that can't be measured."""


def read_columns(path, columns):
    """The numeric columns of an ngspice wrdata file, checked for shape and finiteness."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {columns} columns and several rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def resample(time, value, start, samples, period=PERIOD, oversample=OVERSAMPLE):
    """The waveform at `oversample` uniform points per sample over `samples` samples from `start`."""
    grid = start + np.arange(samples * oversample) * period / oversample
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"the record {grid[0]:.4g}..{grid[-1]:.4g} s is not inside the run {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(grid, time, value)


def tone_bins(cycles, samples, points):
    """Bins of a coherent tone's own products: the harmonics up to the ninth, their images about
    every multiple of F_S, and the multiples of F_S themselves."""
    bins = set()
    for fold in range(0, points // samples + 1):
        for harmonic in range(0 if fold else 2, HARMONICS + 1):
            for bin_ in (fold * samples - harmonic * cycles, fold * samples + harmonic * cycles):
                if 0 < bin_ <= points // 2:
                    bins.add(bin_)
    bins.discard(cycles)
    return sorted(bins)


def leakage(spectrum, cycles, samples, points):
    """Energy outside the fundamental and its own products, as a fraction of the fundamental's."""
    energy = spectrum**2
    other = energy[1:].sum() - energy[cycles] - energy[tone_bins(cycles, samples, points)].sum()
    return max(other, 0.0) / energy[cycles]


def tone_figures(record, cycles, samples, oversample=OVERSAMPLE):
    """fund_vpp, image_dbc and hd3_dbc of a coherent record: `cycles` periods in `samples` samples."""
    if len(record) != samples * oversample:
        raise MeasureError(f"the record has {len(record)} points, not {samples * oversample}")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds a value that is not a number")
    spectrum = np.abs(np.fft.rfft(record)) * 2 / len(record)
    fundamental = spectrum[cycles]
    if not fundamental > 1e-6:
        raise MeasureError("the record holds no fundamental")
    share = leakage(spectrum, cycles, samples, len(record))
    if share > LEAKAGE_LIMIT:
        raise MeasureError(f"{100 * share:.2g}% of the fundamental's energy lies outside the tone's own bins "
                           f"(limit {100 * LEAKAGE_LIMIT:g}%): the record does not hold {cycles} whole periods "
                           f"of the tone in {samples} samples")
    image = spectrum[samples - cycles]
    hd3 = spectrum[3 * cycles]
    return {"fund_vpp": 2 * fundamental,
            "image_dbc": 20 * math.log10(max(image, 1e-300) / fundamental),
            "hd3_dbc": 20 * math.log10(max(hd3, 1e-300) / fundamental)}


def average_power(time, power, start, stop):
    """Time average of an instantaneous power over [start, stop], by the trapezoid rule on the run's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g}..{stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    p = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]])
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (stop - start))


def power_uw(data, start, stop):
    """Sum of the magnitudes of each source's average power, in uW. data holds time, power pairs."""
    if data.shape[1] % 2:
        raise MeasureError("power data must hold time and power column pairs")
    total = sum(abs(average_power(data[:, n], data[:, n + 1], start, stop)) for n in range(0, data.shape[1], 2))
    return total * 1e6


SOURCES = ("vdd", "vrefh", "vrefl")


def source_powers_uw(data, start, stop, sources=SOURCES):
    """{source: average power that it delivers, in uW}; negative for a source that sinks.

    data holds time and power pairs in the order of `sources`, each power as ngspice writes
    v(source) * i(source), which is negative while the source delivers.
    """
    if data.shape[1] != 2 * len(sources):
        raise MeasureError(f"power data must hold a time and power pair for each of {', '.join(sources)}")
    return {name: -1e6 * average_power(data[:, 2 * n], data[:, 2 * n + 1], start, stop) for n, name in enumerate(sources)}


def tone_window(tone=Tone(), period=PERIOD, first_edge=PERIOD):
    """Start and stop of the recorded samples, sample 0 being retimed by the edge at first_edge."""
    start = first_edge + tone.record_start * period
    return start, start + tone.record * period


def measure(folder, tone=Tone(), first_edge=PERIOD):
    folder = Path(folder)
    start, stop = tone_window(tone, first_edge=first_edge)
    wave = read_columns(folder / "tone_bb.txt", 2)
    figures = tone_figures(resample(wave[:, 0], wave[:, 1], start, tone.record), tone.cycles, tone.record)
    power = read_columns(folder / "tone_power.txt", 6)
    figures["power_uw"] = power_uw(power, start, stop)
    figures |= {f"power_{name}_uw": value for name, value in source_powers_uw(power, start, stop).items()}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m colqdac.spectrum", description="Tone figures of a tone run's folder.")
    parser.add_argument("folder", help="folder holding tone_bb.txt and tone_power.txt")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
