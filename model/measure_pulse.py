import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.crossing import enable_window, excursion_span, level_pulses, minimum_vpp, trigger_edges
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
    """DRV pulses at mid-supply that start within TOSC or the 200 ps after it, EN's fall against TOSC's,
    and EN's edges against OSC's."""
    time = waveform.time
    tosc_rise, tosc_fall = enable_window(time, waveform["tosc"], supply)
    pulses = [pulse for pulse in level_pulses(time, waveform["drv"], supply / 2, hysteresis * supply)
              if tosc_rise <= pulse[0] <= tosc_fall + drv_window_after]
    enables = [pulse for pulse in level_pulses(time, waveform["en"], supply / 2, hysteresis * supply)
               if tosc_rise <= pulse[0] <= tosc_fall]
    if not enables:
        raise MeasureError("en never rises while tosc is high")

    # ring period from osc's first two falls inside tosc
    falls = [low[0] for low in level_pulses(time, supply - waveform["osc"], supply / 2, hysteresis * supply)
             if tosc_rise <= low[0] <= tosc_fall]
    if len(falls) < 2:
        raise MeasureError(f"osc falls {len(falls)} times while tosc is high, so the ring has no period")

    figures = [("drv_pulses", len(pulses)), ("tosc_margin_ps", (tosc_fall - enables[0][1]) * 1e12),
               ("stage_delay_ps", (falls[1] - falls[0]) / 6 * 1e12),
               ("en_margin_ps", enable_margin(time, waveform["osc"], enables[0], supply) * 1e12)]
    if pulses:
        figures.append(("drv_width_ps", (pulses[0][1] - pulses[0][0]) * 1e12))
    else:
        print("note: drv makes no pulse through mid-supply, so drv_width_ps is not given", file=sys.stderr)
    return figures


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


columns = ["out", "trig", "drv", "vddi", "tosc", "osc", "en"]

if __name__ == "__main__":
    sys.exit(command(measure, columns, "pulse.txt"))
