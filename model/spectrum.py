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


def prbs(order=15):
    """One period of the maximal-length sequence of x^order + x^(order-1) + 1, from all ones."""
    state = (1 << order) - 1
    bits = np.empty((1 << order) - 1, dtype=np.int8)
    for index in range(bits.size):
        bits[index] = state & 1
        feedback = (state ^ (state >> 1)) & 1
        state = (state >> 1) | (feedback << (order - 1))
    return bits


def line_weights(sequence):
    """|A_k|^2 / N^2 of a periodic symbol sequence, the power of its k-th line per unit pulse spectrum."""
    return np.abs(np.fft.fft(sequence)) ** 2 / sequence.size ** 2


def train_window_power(frequency, energy, sequence, rate, centers, width, jitter=0.0, load=load_ohm):
    """Power of a pulse train into the load in each window, one-sided, in watts.

    energy is |P(f)|^2 of one pulse on a grid fine against the windows. The train repeats sequence at rate,
    so its lines lie at k rate / N with weight |A_k|^2 / N^2. Timing jitter of rms sigma keeps
    exp(-(2 pi f sigma)^2) of each line and spreads the rest over the continuous part."""
    count = sequence.size
    spacing = rate / count
    low, high = centers[0] - width / 2, centers[-1] + width / 2
    index = np.arange(int(np.ceil(low / spacing)), int(np.floor(high / spacing)) + 1)
    lines = index * spacing
    kept = np.exp(-(2 * np.pi * lines * jitter) ** 2)
    weight = line_weights(sequence)[index % count]
    power = 2 * rate ** 2 * np.interp(lines, frequency, energy) * weight * kept / load
    window = np.clip(np.floor((lines - low) / width).astype(int), 0, centers.size - 1)
    discrete = np.bincount(window, weights=power, minlength=centers.size)

    spread = 1 - np.exp(-(2 * np.pi * centers * jitter) ** 2)
    mean_square = np.mean(sequence.astype(float) ** 2)
    continuous = 2 * rate * mean_square * np.interp(centers, frequency, energy) * spread * width / load
    return discrete + continuous


def power_dbm(power):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / 1e-3)
