import numpy as np

from model.waveform import MeasureError, resample

load_ohm = 50.0


def fourier_transform(time, values, start, stop, step, resolution):
    grid, samples = resample(time, values, start, stop, step)
    length = max(samples.size, int(np.ceil(1 / (step * resolution))))
    length = 1 << (length - 1).bit_length()
    frequency = np.fft.rfftfreq(length, step)
    transform = step * np.fft.rfft(samples, length)
    return frequency, transform


def peak_frequency(frequency, transform):
    return frequency[np.argmax(np.abs(transform))]


def band_edges(frequency, transform, drop_db):
    energy = np.abs(transform) ** 2
    peak = int(np.argmax(energy))
    level = energy[peak] * 10 ** (-drop_db / 10)
    below = energy < level

    above_peak = peak + np.nonzero(below[peak:])[0]
    if above_peak.size == 0:
        raise MeasureError(f"the -{drop_db:g} dB band runs off the top of the frequency grid")
    upper = edge(frequency, energy, level, above_peak[0] - 1, above_peak[0])

    # a band that reaches 0 Hz continues into negative frequency, so its edge is taken at 0 Hz
    under_peak = np.nonzero(below[:peak])[0]
    lower = frequency[0]
    if under_peak.size:
        lower = edge(frequency, energy, level, under_peak[-1], under_peak[-1] + 1)
    return lower, upper


def edge(frequency, energy, level, left, right):
    fraction = (level - energy[left]) / (energy[right] - energy[left])
    return frequency[left] + fraction * (frequency[right] - frequency[left])


def line_psd_dbm(transform, rate, load=load_ohm):
    power = rate ** 2 * np.abs(transform) ** 2 / (2 * load)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / 1e-3)


def band_maximum(frequency, values, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise MeasureError(f"no frequency point between {low / 1e9:g} and {high / 1e9:g} GHz")
    return values[inside].max()
