import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.crossing import excursion_span, minimum_vpp, ring_edges, rising_crossings, trigger_edges
from model.spectrum import (band_edges, band_maximum, fourier_coefficients, fourier_transform,
                            line_psd_dbm, peak_frequency)
from model.waveform import MeasureError, command

sample_step = 1e-12
resolution = 5e6
bandwidth_drop_db = 10
psd_band = (3.1e9, 10.6e9)
train_rate = 100e6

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


def ring_figures(waveform, start, supply):
    time, drv = waveform.time, waveform["drv"]
    inside = time >= start
    rising = rising_crossings(time[inside], drv[inside], supply / 2)
    if rising.size < 2:
        print(f"note: drv shows no full period in the burst, so ring_ghz, h2_db and h3_db are not given",
              file=sys.stderr)
        return []

    fundamental = (rising.size - 1) / (rising[-1] - rising[0])
    first, second, third = fourier_coefficients(time, drv, rising[0], rising[-1], fundamental, (1, 2, 3))
    return [
        ("ring_ghz", fundamental / 1e9),
        ("h2_db", 20 * np.log10(abs(second) / abs(first))),
        ("h3_db", 20 * np.log10(abs(third) / abs(second))),
    ]


def start_figures(waveform, supply):
    # a ring that never leaves its balanced state still lets the filter ring, so count its full edges
    return [("ring_edges", ring_edges(waveform.time, waveform["osc"], waveform["tosc"], supply))]


def measure(waveform):
    supply = np.median(waveform["vddi"])
    start = burst_start(waveform.time, waveform["trig"], supply)
    return pulse_figures(waveform, start) + start_figures(waveform, supply) + ring_figures(waveform, start, supply)


columns = ["out", "trig", "drv", "vddi", "tosc", "osc"]

if __name__ == "__main__":
    sys.exit(command(measure, columns, "pulse.txt"))
