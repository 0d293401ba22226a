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


def pulse_figures(waveform, start, presence=presence_vpp):
    time, out = waveform.time, waveform["out"]
    inside = time >= start
    window_time, window_out = time[inside], out[inside]
    vpp = window_out.max() - window_out.min()
    if vpp < presence:
        raise MeasureError(f"missing burst: out swings {vpp * 1e3:.1f} mV after the trig edge, "
                           f"under {presence * 1e3:.0f} mV")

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
    """DRV's one pulse at mid-supply that starts within TOSC or the 200 ps after it, OSC's phases inside TOSC, and
    EN's edges against TOSC's fall and against OSC's first two low phases."""
    time = waveform.time
    tosc_rise, tosc_fall = enable_window(time, waveform["tosc"], supply)
    pulses = [pulse for pulse in level_pulses(time, waveform["drv"], supply / 2, hysteresis * supply)
              if tosc_rise <= pulse[0] <= tosc_fall + drv_window_after]
    if len(pulses) != 1:
        raise MeasureError(f"drv makes {len(pulses)} pulses through mid-supply within tosc and the "
                           f"{drv_window_after * 1e12:.0f} ps after it, not one")

    # stage delay from osc's first two falls inside tosc, a ring period apart
    osc_rises, osc_falls = edges(time, waveform["osc"], supply)
    falls = osc_falls[(osc_falls >= tosc_rise) & (osc_falls <= tosc_fall)]
    if falls.size < 2:
        raise MeasureError(f"osc falls {falls.size} times while tosc is high, so the ring has no period")
    stage_delay = (falls[1] - falls[0]) / 6

    # a pull-up returns osc to vdd once tosc falls, so the rise that ends its second low phase may come after that
    first_rise = osc_rises[osc_rises > falls[0]][0]
    later = osc_rises[osc_rises > falls[1]]
    if not later.size:
        raise MeasureError(f"osc does not rise after its second fall at {falls[1] * 1e9:.3f} ns, "
                           "so its second low phase has no end")
    second_rise = later[0]

    en_rises, en_falls = edges(time, waveform["en"], supply)
    inside = en_rises[(en_rises >= tosc_rise) & (en_rises <= tosc_fall)]
    if not inside.size:
        raise MeasureError("en never rises while tosc is high")
    set_edge = inside[0]
    after = en_falls[en_falls > set_edge]
    if not after.size:
        raise MeasureError(f"en does not fall after its rise at {set_edge * 1e9:.3f} ns")
    clear_edge = after[0]

    rise, fall = pulses[0]
    rise_time, fall_time, top = drv_edges(time, waveform["drv"], pulses[0], tosc_rise)
    return [
        ("drv_pulses", len(pulses)),
        ("drv_width_ps", (fall - rise) * 1e12),
        ("drv_rise_ps", rise_time * 1e12),
        ("drv_fall_ps", fall_time * 1e12),
        ("drv_high_v", top),
        ("tosc_margin_ps", (tosc_fall - clear_edge) * 1e12),
        ("stage_delay_ps", stage_delay * 1e12),
        ("high_phase_ps", (falls[1] - first_rise) * 1e12),
        ("low_phase_ps", min(first_rise - falls[0], second_rise - falls[1]) * 1e12),
        ("set_margin_ps", window_margin(set_edge, falls[0], first_rise) * 1e12),
        ("clear_margin_ps", window_margin(clear_edge, falls[1], second_rise) * 1e12),
        ("osc_start_dip_v", start_dip(waveform, tosc_rise, supply)),
    ]


def edges(time, values, supply):
    """Rises and falls through mid-supply, each counted once the node is 5 % of the supply past it, and timed at
    the last crossing of mid-supply before that."""
    level, band = supply / 2, hysteresis * supply
    instants, rising = level_crossings(time, values, level)
    rises, falls, high = [], [], values[0] > level
    for index, value in enumerate(values):
        if not high and value > level + band:
            before = instants[rising & (instants <= time[index])]
            rises.append(before[-1] if before.size else time[0])
            high = True
        elif high and value < level - band:
            before = instants[~rising & (instants <= time[index])]
            falls.append(before[-1] if before.size else time[0])
            high = False
    return np.array(rises), np.array(falls)


def window_margin(edge, opening, closing):
    """Distance of an edge from the nearer end of a window, negative outside it."""
    return min(edge - opening, closing - edge)


def start_dip(waveform, tosc_rise, supply):
    """OSC's lowest level from TOSC's rise to the release, which n1's first fall marks."""
    time = waveform.time
    _, n1_falls = edges(time, waveform["n1"], supply)
    released = n1_falls[n1_falls >= tosc_rise]
    if not released.size:
        raise MeasureError("n1 never falls through mid-supply after tosc rises")
    inside = (time > tosc_rise) & (time < released[0])
    levels = np.concatenate((waveform["osc"][inside], np.interp([tosc_rise, released[0]], time, waveform["osc"])))
    return levels.min()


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


def peak_margin(peak):
    """Distance of the spectral peak from the nearer limit, negative outside them."""
    return min(peak - peak_limits[0], peak_limits[1] - peak)


def measure(waveform):
    supply = np.median(waveform["vddi"])
    start = burst_start(waveform.time, waveform["trig"], supply)
    figures = pulse_figures(waveform, start)
    peak = dict(figures)["peak_ghz"] * 1e9
    return figures + [("peak_margin_ghz", peak_margin(peak) / 1e9)] + drv_figures(waveform, supply)


columns = ["out", "trig", "drv", "vddi", "tosc", "osc", "en", "n1", "n2"]

if __name__ == "__main__":
    sys.exit(command(measure, columns, "pulse.txt"))
