"""Datasheet plots from a tone run's folder: `python3 doc/plots.py RUN_FOLDER LABEL`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from colqdac import codes, spectrum  # noqa: E402

HERE = Path(__file__).resolve().parent


def main(folder, label):
    tone = codes.Tone()
    start, stop = spectrum.tone_window(tone)
    wave = spectrum.read_columns(Path(folder) / "tone_bb.txt", 2)
    record = spectrum.resample(wave[:, 0], wave[:, 1], start, tone.record)
    figures = spectrum.tone_figures(record, tone.cycles, tone.record)

    # spectrum of the record, dBc against the fundamental
    amplitude = np.abs(np.fft.rfft(record)) * 2 / len(record)
    frequency = np.arange(len(amplitude)) / (stop - start) / 1e6
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[tone.cycles])
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency[1:], level[1:], lw=0.8)
    for name, bin_ in (("HD3", 3 * tone.cycles), ("image", tone.record - tone.cycles)):
        axis.annotate(f"{name} {level[bin_]:.1f} dBc", (frequency[bin_], level[bin_]), textcoords="offset points",
                      xytext=(5, 8), fontsize=8)
    axis.set_xlim(0, 140)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"BB spectrum, 1.75 MHz tone, {label}", fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "tone_spectrum.png")

    # one period of the tone at BB
    fig, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    window = (wave[:, 0] >= start) & (wave[:, 0] <= start + 40 / 64e6)
    axis.plot((wave[window, 0] - start) * 1e9, wave[window, 1], lw=0.8)
    axis.set_xlabel("time from the first recorded sample (ns)")
    axis.set_ylabel("BB (V)")
    axis.set_title(f"BB over 40 samples, {label}; fund {figures['fund_vpp']:.3f} Vpp", fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "tone_waveform.png")
    print(f"wrote {HERE / 'tone_spectrum.png'} and {HERE / 'tone_waveform.png'}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER LABEL")
    main(sys.argv[1], sys.argv[2])
