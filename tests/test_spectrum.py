import numpy as np
import pytest

from colqdac import spectrum
from colqdac.codes import Tone

SAMPLES, CYCLES, OVER = 256, 7, 64


def synthetic(fund=0.3, image=0.0, hd3=0.0, image_phase=0.0):
    n = np.arange(SAMPLES * OVER)
    angle = 2 * np.pi * n / (SAMPLES * OVER)
    return (0.6 + fund * np.sin(CYCLES * angle) + image * np.sin((SAMPLES - CYCLES) * angle + image_phase)
            + hd3 * np.sin(3 * CYCLES * angle))


def test_known_tone():
    # image -50 dBc and HD3 -40 dBc on a 600 mVpp fundamental
    figures = spectrum.tone_figures(synthetic(0.3, 0.3 * 10**-2.5, 0.003), CYCLES, SAMPLES)
    assert figures["fund_vpp"] == pytest.approx(0.6, rel=1e-6)
    assert figures["image_dbc"] == pytest.approx(-50, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.01)


def test_image_and_hd3_are_not_swapped():
    figures = spectrum.tone_figures(synthetic(0.3, 0.003, 0.0003), CYCLES, SAMPLES)
    assert figures["image_dbc"] == pytest.approx(-40, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-60, abs=0.01)


def test_image_below_fs_is_not_the_fold_above():
    # a tone at F_S + f0 lands elsewhere and must not read as the image at F_S - f0
    n = np.arange(SAMPLES * OVER)
    record = synthetic() + 0.01 * np.sin(2 * np.pi * (SAMPLES + CYCLES) * n / (SAMPLES * OVER))
    assert spectrum.tone_figures(record, CYCLES, SAMPLES)["image_dbc"] < -200


def test_half_amplitude_reads_half():
    assert spectrum.tone_figures(synthetic(0.15), CYCLES, SAMPLES)["fund_vpp"] == pytest.approx(0.3, rel=1e-6)


def test_resample_aligns_the_record():
    time = np.linspace(0, 10e-6, 200001)
    value = np.sin(2 * np.pi * 1.75e6 * time)
    record = spectrum.resample(time, value, 1e-6, SAMPLES)
    assert len(record) == SAMPLES * OVER
    assert record[0] == pytest.approx(np.sin(2 * np.pi * 1.75), abs=1e-3)


def test_resample_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(spectrum.MeasureError):
        spectrum.resample(time, time, 0.5e-6, SAMPLES)


def test_average_power_of_known_waveform():
    time = np.linspace(0, 1e-6, 1001)
    power = np.where(time < 0.5e-6, 2e-6, -4e-6)
    assert spectrum.average_power(time, power, 0, 1e-6) == pytest.approx(-1e-6, rel=1e-2)
    assert spectrum.average_power(time, power, 0, 0.4e-6) == pytest.approx(2e-6, rel=1e-6)


def test_power_sums_magnitudes_in_either_order():
    time = np.linspace(0, 1e-6, 11)
    first = np.column_stack([time, np.full(11, 30e-6), time, np.full(11, -20e-6), time, np.full(11, 5e-6)])
    second = first[:, [4, 5, 2, 3, 0, 1]]
    assert spectrum.power_uw(first, 0, 1e-6) == pytest.approx(55)
    assert spectrum.power_uw(second, 0, 1e-6) == pytest.approx(55)


def write_run(folder, record_value=None):
    tone = Tone()
    start, stop = spectrum.tone_window(tone)
    time = np.linspace(0, stop + 20e-9, 60000)
    phase = 2 * np.pi * CYCLES * (time - start) / (SAMPLES / 64e6)
    value = 0.6 + 0.3 * np.sin(phase) + 0.003 * np.sin(3 * phase) if record_value is None else record_value(time)
    np.savetxt(folder / "tone_bb.txt", np.column_stack([time, value]))
    np.savetxt(folder / "tone_power.txt", np.column_stack([time, np.full_like(time, 1e-4), time, np.full_like(time, -5e-5),
                                                           time, np.full_like(time, 2e-5)]))


def test_measure_reads_a_run_folder(tmp_path):
    write_run(tmp_path)
    figures = spectrum.measure(tmp_path)
    assert figures["fund_vpp"] == pytest.approx(0.6, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-40, abs=0.1)
    assert figures["power_uw"] == pytest.approx(170, rel=1e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spectrum.MeasureError):
        spectrum.measure(tmp_path)
    assert spectrum.main([str(tmp_path)]) == 2


@pytest.mark.parametrize("text", ["0 0.6\n1e-9 garbage\n", "0 0.6 3\n1e-9 0.6 3\n", "0 nan\n1e-9 0.6\n", "1e-9 0.6\n0 0.6\n", "0 0.6\n"])
def test_garbled_waveform_fails(tmp_path, text):
    (tmp_path / "tone_bb.txt").write_text(text)
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_columns(tmp_path / "tone_bb.txt", 2)


def test_silent_record_fails():
    with pytest.raises(spectrum.MeasureError):
        spectrum.tone_figures(np.full(SAMPLES * OVER, 0.6), CYCLES, SAMPLES)


def sampled_sine(frequency, amplitude=0.3):
    # the tone bench's record grid: 64 points a sample at 64 MS/s
    time = np.arange(SAMPLES * OVER) / (64e6 * OVER)
    return 0.6 + amplitude * np.sin(2 * np.pi * frequency * time)


def test_clean_tone_at_the_tone_frequency_passes():
    figures = spectrum.tone_figures(sampled_sine(1.75e6), CYCLES, SAMPLES)
    assert figures["fund_vpp"] == pytest.approx(0.6, rel=1e-9)
    assert figures["hd3_dbc"] < -200


@pytest.mark.parametrize("frequency", [1.8e6, 1.7e6])
def test_tone_off_its_bin_fails(frequency):
    # 7.2 or 6.8 periods in the record: about 14% of the energy leaks into the neighbouring bins
    with pytest.raises(spectrum.MeasureError, match="outside the tone's own bins"):
        spectrum.tone_figures(sampled_sine(frequency), CYCLES, SAMPLES)


def test_leakage_of_a_known_spur():
    # a spur at bin 8, 2% of the fundamental in amplitude, is 0.04% of its energy
    n = np.arange(SAMPLES * OVER)
    spur = 0.006 * np.sin(2 * np.pi * 8 * n / (SAMPLES * OVER))
    amplitude = np.abs(np.fft.rfft(synthetic() + spur)) * 2 / len(n)
    assert spectrum.leakage(amplitude, CYCLES, SAMPLES, len(n)) == pytest.approx(4e-4, rel=1e-6)
    spectrum.tone_figures(synthetic() + spur, CYCLES, SAMPLES)
    with pytest.raises(spectrum.MeasureError, match="0.16%"):
        spectrum.tone_figures(synthetic() + 2 * spur, CYCLES, SAMPLES)


def test_harmonics_and_images_are_the_tone_own():
    bins = spectrum.tone_bins(CYCLES, SAMPLES, SAMPLES * OVER)
    assert {14, 21, 63, SAMPLES - CYCLES, SAMPLES + CYCLES, SAMPLES - 3 * CYCLES, SAMPLES, 2 * SAMPLES} <= set(bins)
    assert not {CYCLES, 8, 6, 70} & set(bins)
    # harmonics and images at -30 dBc pass and read as such
    figures = spectrum.tone_figures(synthetic(0.3, 0.3 * 10**-1.5, 0.3 * 10**-1.5), CYCLES, SAMPLES)
    assert figures["hd3_dbc"] == pytest.approx(-30, abs=0.01)


def test_record_with_a_gap_fails():
    record = synthetic()
    record[100] = np.nan
    with pytest.raises(spectrum.MeasureError):
        spectrum.tone_figures(record, CYCLES, SAMPLES)


def test_source_powers_keep_each_sign_in_the_sources_order():
    time = np.linspace(0, 1e-6, 101)
    data = np.column_stack([time, np.full_like(time, -2e-5), time, np.full_like(time, -6e-5),
                            time, np.full_like(time, 1.5e-5)])
    powers = spectrum.source_powers_uw(data, 0, 1e-6)
    assert powers == pytest.approx({"vdd": 20, "vrefh": 60, "vrefl": -15})
    swapped = data[:, [2, 3, 0, 1, 4, 5]]
    assert spectrum.source_powers_uw(swapped, 0, 1e-6) == pytest.approx({"vdd": 60, "vrefh": 20, "vrefl": -15})


def test_source_powers_refuse_a_missing_source():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(spectrum.MeasureError):
        spectrum.source_powers_uw(np.column_stack([time, time, time, time]), 0, 1e-6)
