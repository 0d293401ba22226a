import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.crossing import enable_window, excursion_span, level_crossings, level_pulses, minimum_vpp, trigger_edges
from model.spectrum import band_edges, band_maximum, fourier_transform, line_psd_dbm, peak_frequency
from model.waveform import MeasureError, command

sample_step = 1e-12
resolution = 5e6
bandwidth_drop_db = 10
psd_band = (3.1e9, 10.6e9)
train_rate = 100e6
peak_limits = (5.5e9, 7.0e9)
drv_window_after = 200e-12
hysteresis = 0.05

# a burst under the amplitude row is still measured and judged by that row
presence_vpp = minimum_vpp / 10


def burst_start(time, trig, supply):
    return trigger_edges(time, trig, supply)[0]


def pulse_figures(waveform, start):
    time, out = waveform.time, waveform["out"]
    inside = time >= start
    window_time, window_out = time[inside], out[inside]
    vpp = window_out.max() - window_out.min()
    if vpp < presence_vpp:
        raise MeasureError(f"missing burst: out swings {vpp * 1e3:.1f} mV after the trig edge, "
                           f"under {presence_vpp * 1e3:.0f} mV")

    # the record must run on for one burst length after the burst, to refuse a record cut inside it
    first, last = excursion_span(window_time, window_out)
    waveform.require(last + (last - first), "the ring-down after the burst")

    frequency, transform = fourier_transform(time, out, start, time[-1], sample_step, resolution)
    lower, upper = band_edges(frequency, transform, bandwidth_drop_db)
    psd = line_psd_dbm(transform, train_rate)
    return [
        ("peak_ghz", peak_frequency(frequency, transform) / 1e9),
        ("bw10_ghz", (upper - lower) / 1e9),
        ("vpp_mv", vpp * 1e3),
        ("duration_ns", (last - first) * 1e9),
        ("psd_line_dbm_mhz", band_maximum(frequency, psd, *psd_band)),
    ]


def drv_figures(waveform, supply):
    """DRV's one pulse at mid-supply that starts within TOSC or the 200 ps after it, EN's fall against TOSC's,
    and EN's edges against OSC's and n2's."""
    time = waveform.time
    tosc_rise, tosc_fall = enable_window(time, waveform["tosc"], supply)
    pulses = [pulse for pulse in level_pulses(time, waveform["drv"], supply / 2, hysteresis * supply)
              if tosc_rise <= pulse[0] <= tosc_fall + drv_window_after]
    if len(pulses) != 1:
        raise MeasureError(f"drv makes {len(pulses)} pulses through mid-supply within tosc and the "
                           f"{drv_window_after * 1e12:.0f} ps after it, not one")
    enables = [pulse for pulse in level_pulses(time, waveform["en"], supply / 2, hysteresis * supply)
               if tosc_rise <= pulse[0] <= tosc_fall]
    if not enables:
        raise MeasureError("en never rises while tosc is high")

    # stage delay from osc's first two falls inside tosc, a ring period apart
    falls = [low[0] for low in level_pulses(time, supply - waveform["osc"], supply / 2, hysteresis * supply)
             if tosc_rise <= low[0] <= tosc_fall]
    if len(falls) < 2:
        raise MeasureError(f"osc falls {len(falls)} times while tosc is high, so the ring has no period")
    stage_delay = (falls[1] - falls[0]) / 6

    # n2 falls as tosc rises, so its rises after that are the ends of its low phases
    n2_rises = [low[1] for low in level_pulses(time, supply - waveform["n2"], supply / 2, hysteresis * supply)
                if low[1] > tosc_rise]
    if len(n2_rises) < 2:
        raise MeasureError(f"n2 rises {len(n2_rises)} times after tosc rises, so it has no second rise")

    (rise, fall), enable = pulses[0], enables[0]
    rise_time, fall_time, top = drv_edges(time, waveform["drv"], pulses[0], tosc_rise)
    return [
        ("drv_pulses", len(pulses)),
        ("drv_width_ps", (fall - rise) * 1e12),
        ("drv_rise_ps", rise_time * 1e12),
        ("drv_fall_ps", fall_time * 1e12),
        ("drv_high_v", top),
        ("tosc_margin_ps", (tosc_fall - enable[1]) * 1e12),
        ("stage_delay_ps", stage_delay * 1e12),
        ("en_margin_ps", enable_margin(time, waveform["osc"], enable, supply) * 1e12),
        ("set_delay_td", (enable[0] - falls[0]) / stage_delay),
        ("clear_delay_td", (enable[1] - n2_rises[1]) / stage_delay),
    ]


def drv_edges(time, drv, pulse, start):
    """10 to 90 % rise, 90 to 10 % fall and top of a DRV pulse, each level taken on the pulse's own excursion
    from DRV's level at start to its maximum."""
    inside = (time >= pulse[0]) & (time <= pulse[1])
    peak = np.argmax(np.where(inside, drv, -np.inf))
    base, top = np.interp(start, time, drv), drv[peak]
    low, high = base + 0.1 * (top - base), base + 0.9 * (top - base)

    rise_low = drv_crossing(time, drv, low, True, start, time[peak], last=True)
    rise_high = drv_crossing(time, drv, high, True, rise_low, time[peak])
    fall_high = drv_crossing(time, drv, high, False, time[peak], time[-1])
    fall_low = drv_crossing(time, drv, low, False, fall_high, time[-1])
    return rise_high - rise_low, fall_low - fall_high, top


def drv_crossing(time, values, level, rising, start, stop, last=False):
    instants, direction = level_crossings(time, values, level)
    found = instants[(direction == rising) & (instants >= start) & (instants <= stop)]
    if not found.size:
        raise MeasureError(f"drv does not {'rise' if rising else 'fall'} through {level:.3f} V between "
                           f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[-1] if last else found[0]


def enable_margin(time, osc, enable, supply):
    """Stage one passes OSC's high phases while EN is high, so each EN edge must lie in a low phase of OSC.
    The margin is the smallest distance of EN's rise and fall from the OSC edges around them, negative for
    an EN edge that comes while OSC is high."""
    lows = level_pulses(time, supply - osc, supply / 2, hysteresis * supply)
    if not lows:
        raise MeasureError("osc never falls through mid-supply")
    margins = []
    for edge in enable:
        around = [low for low in lows if low[0] <= edge <= low[1]]
        if around:
            margins.append(min(edge - around[0][0], around[0][1] - edge))
            continue
        # an edge while osc is high: how far it lies from the low phases either side
        ends = [low[1] for low in lows if low[1] < edge]
        starts = [low[0] for low in lows if low[0] > edge]
        margins.append(-min(([edge - ends[-1]] if ends else []) + ([starts[0] - edge] if starts else [])))
    return min(margins)


def peak_margin(peak):
    """Distance of the spectral peak from the nearer limit, negative outside them."""
    return min(peak - peak_limits[0], peak_limits[1] - peak)


def measure(waveform):
    supply = np.median(waveform["vddi"])
    start = burst_start(waveform.time, waveform["trig"], supply)
    figures = pulse_figures(waveform, start)
    peak = dict(figures)["peak_ghz"] * 1e9
    return figures + [("peak_margin_ghz", peak_margin(peak) / 1e9)] + drv_figures(waveform, supply)


columns = ["out", "trig", "drv", "vddi", "tosc", "osc", "en", "n2"]

if __name__ == "__main__":
    sys.exit(command(measure, columns, "pulse.txt"))
