import math

import numpy as np
import pytest

from conftest import gaussian_burst, pulse_record, supply, time_grid, trig_corners, trig_wave, write
from model import measure_pulse
from model.spectrum import fourier_transform, line_psd_dbm, power_dbm, prbs, train_window_power
from model.waveform import MeasureError, read

edge = 1e-9


def burst_file(path, out_of_time, stop=4e-9, corners=()):
    time = time_grid(0, stop, 1e-12, trig_corners([edge], 2e-9) + list(corners))
    columns = {"out": out_of_time(time), "trig": trig_wave(time, [edge], 2e-9),
               "vddi": np.full_like(time, supply)}
    return read(write(path, time, columns), ["out", "trig", "vddi"])


def gaussian_file(path, amplitude, center=1.6e-9):
    return burst_file(path, lambda time: gaussian_burst(time, center, amplitude, 6.25e9, 0.12e-9))


def spectrum_of(waveform):
    start = measure_pulse.burst_start(waveform.time, waveform["trig"], supply)
    return dict(measure_pulse.pulse_figures(waveform, start))


def test_gaussian_peak_bandwidth_and_line_psd(pulse_file):
    amplitude, carrier, sigma = 0.2, 6.25e9, 0.12e-9
    figures = spectrum_of(read(pulse_file, ["out", "trig", "vddi"]))

    # |X(f)|^2 falls as exp(-4 pi^2 sigma^2 (f - fc)^2), so the -10 dB band is sqrt(ln 10) / (pi sigma)
    bandwidth = math.sqrt(math.log(10)) / (math.pi * sigma)
    transform = amplitude * sigma * math.sqrt(2 * math.pi) / 2
    psd = 10 * math.log10(100e6 ** 2 * transform ** 2 / (2 * 50) / 1e-3)
    fine = gaussian_burst(np.linspace(1e-9, 2.2e-9, 120001), 1.6e-9, amplitude, carrier, sigma)

    assert figures["peak_ghz"] == pytest.approx(carrier / 1e9, rel=0.01)
    assert figures["bw10_ghz"] == pytest.approx(bandwidth / 1e9, rel=0.01)
    assert figures["vpp_mv"] == pytest.approx((fine.max() - fine.min()) * 1e3, rel=0.001)
    assert figures["psd_line_dbm_mhz"] == pytest.approx(psd, abs=0.05)


def test_doubled_amplitude_reads_6_db_higher(tmp_path):
    single = spectrum_of(gaussian_file(tmp_path / "single.txt", 0.2))
    double = spectrum_of(gaussian_file(tmp_path / "double.txt", 0.4))

    rise = double["psd_line_dbm_mhz"] - single["psd_line_dbm_mhz"]
    assert rise == pytest.approx(20 * math.log10(2), abs=0.01)
    assert double["vpp_mv"] / single["vpp_mv"] == pytest.approx(2, rel=1e-3)
    assert double["peak_ghz"] == pytest.approx(single["peak_ghz"], abs=0.005)


def test_line_psd_rises_with_rate_squared():
    transform = np.array([1e-11, 2e-11])
    rise = line_psd_dbm(transform, 200e6) - line_psd_dbm(transform, 100e6)
    assert rise == pytest.approx([20 * math.log10(2)] * 2, abs=1e-9)


@pytest.mark.parametrize("low_amplitude, high_amplitude, peak", [(0.2, 0.14, 4.0), (0.14, 0.2, 7.5)])
def test_larger_of_two_peaks_wins_in_either_order(tmp_path, low_amplitude, high_amplitude, peak):
    sigma = 0.25e-9

    def two_bands(time):
        return (gaussian_burst(time, 2.4e-9, low_amplitude, 4e9, sigma)
                + gaussian_burst(time, 2.4e-9, high_amplitude, 7.5e9, sigma))

    figures = spectrum_of(burst_file(tmp_path / "pulse.txt", two_bands, stop=5e-9))

    # the smaller band is within 10 dB but not contiguous, so the width is that of one band
    assert figures["peak_ghz"] == pytest.approx(peak, rel=0.01)
    bandwidth = math.sqrt(math.log(10)) / (math.pi * sigma)
    assert figures["bw10_ghz"] == pytest.approx(bandwidth / 1e9, rel=0.01)


def test_flat_burst_duration(tmp_path):
    amplitude, frequency, start, stop = 0.15, 6.4e9, 1.5e-9, 1.5e-9 + 8 / 6.4e9

    def flat(time):
        inside = (time >= start) & (time <= stop)
        return np.where(inside, amplitude * np.sin(2 * np.pi * frequency * (time - start)), 0.0)

    figures = spectrum_of(burst_file(tmp_path / "pulse.txt", flat, corners=(start, stop)))

    # the first and last 10 % excursions sit asin(0.1) of a cycle inside the burst
    inset = math.asin(0.1) / (2 * math.pi * frequency)
    assert figures["duration_ns"] == pytest.approx((stop - start - 2 * inset) * 1e9, abs=0.003)
    assert figures["vpp_mv"] == pytest.approx(2 * amplitude * 1e3, rel=0.005)


@pytest.mark.parametrize("amplitude", [0.0, 0.005])
def test_missing_burst_fails(tmp_path, amplitude):
    waveform = gaussian_file(tmp_path / "pulse.txt", amplitude)
    with pytest.raises(MeasureError, match="missing burst"):
        spectrum_of(waveform)


def test_burst_under_the_row_is_still_measured(tmp_path):
    small = spectrum_of(gaussian_file(tmp_path / "small.txt", 0.05))
    full = spectrum_of(gaussian_file(tmp_path / "full.txt", 0.2))
    assert small["vpp_mv"] == pytest.approx(full["vpp_mv"] / 4, rel=1e-3)


def test_burst_before_trigger_is_not_counted(tmp_path):
    waveform = gaussian_file(tmp_path / "pulse.txt", 0.2, center=0.5e-9)
    with pytest.raises(MeasureError, match="missing burst"):
        spectrum_of(waveform)


def test_no_trigger_edge_fails(tmp_path):
    time, columns = pulse_record()
    columns["trig"] = np.zeros_like(time)
    waveform = read(write(tmp_path / "pulse.txt", time, columns), list(columns))
    with pytest.raises(MeasureError, match="no trig rising edge"):
        measure_pulse.measure(waveform)


# pseudorandom train in 1 MHz windows
rate, window = 100e6, 1e6


def window_psd(amplitude, carrier, jitter=0.0, centers=np.array([6.299e9, 6.3e9, 6.301e9]), pulse=None):
    time = np.arange(0, 4e-9, 1e-12)
    values = pulse(time) if pulse else gaussian_burst(time, 2e-9, amplitude, carrier, 0.12e-9)
    frequency, transform = fourier_transform(time, values, 0, time[-1], 1e-12, 0.5e6)
    power = train_window_power(frequency, np.abs(transform) ** 2, prbs(15), rate, centers, window, jitter)
    return power_dbm(power)


def test_prbs15_has_one_more_one_than_zeros():
    sequence = prbs(15)
    assert sequence.size == 32767
    assert sequence.sum() == 16384
    assert not np.array_equal(sequence, np.roll(sequence, 1))


def test_gaussian_train_window_holds_its_line_and_the_lines_between():
    amplitude, sigma, count = 0.2, 0.12e-9, 32767
    psd = window_psd(amplitude, 6.3e9)

    # the 6.3 GHz line carries (16384 / N)^2 of the pulse spectrum, each of the others (N + 1) / (4 N^2)
    transform = amplitude * sigma * math.sqrt(2 * math.pi) / 2
    others = window / (rate / count) - 1
    weight = (16384 / count) ** 2 + others * (count + 1) / (4 * count ** 2)
    expected = 10 * math.log10(2 * rate ** 2 * transform ** 2 * weight / 50 / 1e-3)
    assert psd[1] == pytest.approx(expected, abs=0.02)
    assert psd[0] == pytest.approx(psd[1] - 10 * math.log10(weight / (others * (count + 1) / (4 * count ** 2))),
                                   abs=0.1)


def test_doubled_amplitude_reads_6_db_higher_in_every_window():
    rise = window_psd(0.4, 6.3e9) - window_psd(0.2, 6.3e9)
    assert rise == pytest.approx([20 * math.log10(2)] * 3, abs=1e-6)


@pytest.mark.parametrize("low_amplitude, high_amplitude, peak", [(0.2, 0.14, 4.0e9), (0.14, 0.2, 7.5e9)])
def test_larger_of_two_peaks_wins_the_window_maximum(low_amplitude, high_amplitude, peak):
    def two_bands(time):
        return (gaussian_burst(time, 2e-9, low_amplitude, 4e9, 0.25e-9)
                + gaussian_burst(time, 2e-9, high_amplitude, 7.5e9, 0.25e-9))

    centers = np.arange(3.1e9, 10.6e9 + 1, window)
    psd = window_psd(0, 0, centers=centers, pulse=two_bands)
    assert centers[np.argmax(psd)] == pytest.approx(peak, abs=0.05e9)


def test_jitter_moves_line_power_into_the_continuous_part():
    sigma = 10e-12
    still, jittered = window_psd(0.2, 6.3e9), window_psd(0.2, 6.3e9, jitter=sigma)
    kept = math.exp(-(2 * math.pi * 6.3e9 * sigma) ** 2)
    assert jittered[1] == pytest.approx(still[1] + 10 * math.log10(kept), abs=0.02)

    # between the 100 MHz lines the train's variance stays and its lost mean square arrives, twice as much
    assert jittered[0] == pytest.approx(still[0] + 10 * math.log10(kept + 2 * (1 - kept)), abs=0.02)
