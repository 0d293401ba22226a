from dataclasses import dataclass

import numpy as np

from model.waveform import MeasureError

minimum_vpp = 0.120
excursion_fraction = 0.1

# a lobe that only grazes zero, inside this share of the pulse's peak, is no crossing
hysteresis_fraction = 0.05


def level_crossings(time, values, level):
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    start, stop = values[index], values[index + 1]
    instants = time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)
    rising = above[index + 1]
    return instants, rising


def zero_crossings(time, values, band):
    """Zero crossings that swing beyond +-band on both sides, each timed at the last zero before it leaves the band."""
    beyond = np.nonzero(np.abs(values) > band)[0]
    signs = np.sign(values[beyond])
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    every, _ = level_crossings(time, values, 0.0)
    instants = []
    for change in changes:
        between = (every > time[beyond[change]]) & (every < time[beyond[change + 1]])
        instants.append(every[between][-1])
    return np.array(instants), signs[changes + 1] > 0


def rising_crossings(time, values, level):
    instants, rising = level_crossings(time, values, level)
    return instants[rising]


def trigger_edges(time, trig, supply):
    swing = trig.max() - trig.min()
    edges = rising_crossings(time, trig, trig.min() + swing / 2)
    if swing < supply / 2 or edges.size == 0:
        raise MeasureError("no trig rising edge in the record")
    return edges


def excursion_span(time, out, fraction=excursion_fraction):
    magnitude = np.abs(out)
    beyond = np.nonzero(magnitude > fraction * magnitude.max())[0]
    return time[beyond[0]], time[beyond[-1]]


@dataclass
class Pulse:
    vpp: float
    crossings: np.ndarray
    rising: np.ndarray


def pulse(time, out, edge, stop, label):
    inside = (time >= edge) & (time <= stop)
    window_time, window_out = time[inside], out[inside]
    vpp = window_out.max() - window_out.min() if window_out.size else 0.0
    if vpp < minimum_vpp:
        raise MeasureError(f"{label} pulse is missing or under {minimum_vpp * 1e3:.0f} mV "
                           f"(vpp {vpp * 1e3:.1f} mV)")

    first, last = excursion_span(window_time, window_out)
    span = (window_time >= first) & (window_time <= last)
    band = hysteresis_fraction * np.abs(window_out).max()
    instants, rising = zero_crossings(window_time[span], window_out[span], band)
    return Pulse(vpp, instants - edge, rising)


def crossing_shifts(steady, first):
    if steady.crossings.size != first.crossings.size:
        raise MeasureError(f"crossing counts differ: steady pulse {steady.crossings.size}, "
                           f"first pulse {first.crossings.size}")
    if first.crossings.size == 0:
        raise MeasureError("no zero crossing inside the pulse windows")

    nearest = np.argmin(np.abs(first.crossings[:, None] - steady.crossings[None, :]), axis=1)
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("zero crossings do not pair one to one by nearest time")
    if np.any(first.rising != steady.rising[nearest]):
        raise MeasureError("paired zero crossings run in opposite directions (pulse inverted)")
    return first.crossings - steady.crossings[nearest]


def level_pulses(time, values, level, band):
    """Excursions above level + band, each timed at its own crossings of level, as (rise, fall) pairs."""
    instants, rising = level_crossings(time, values, level)
    pulses, state, start = [], "low", None
    for index, value in enumerate(values):
        if state == "low" and value > level + band:
            before = instants[rising & (instants <= time[index])]
            start = before[-1] if before.size else time[0]
            state = "high"
        elif state == "high" and value < level - band:
            before = instants[~rising & (instants <= time[index])]
            pulses.append((start, before[-1]))
            state = "low"
    if state == "high":
        raise MeasureError(f"a pulse that rises at {start * 1e9:.3f} ns does not fall before the record ends")
    return pulses


def enable_window(time, tosc, supply):
    """TOSC's first rise through mid-supply and its next fall."""
    windows = level_pulses(time, tosc, supply / 2, 0.05 * supply)
    if not windows:
        raise MeasureError("tosc never rises through mid-supply")
    return windows[0]


def wake_edges(edges):
    if edges.size < 2:
        raise MeasureError("a single trig rising edge in the record, with no idle gap to measure")
    gap = int(np.argmax(np.diff(edges)))
    return gap, gap + 1


def time_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid))
    return area / (stop - start)
