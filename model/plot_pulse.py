import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure_pulse
from model.spectrum import fourier_transform
from model.waveform import MeasureError, read


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse.py PULSE_TXT PNG")
    try:
        waveform = read(sys.argv[1], measure_pulse.columns + ["s1"])
        supply = np.median(waveform["vddi"])
        start = measure_pulse.burst_start(waveform.time, waveform["trig"], supply)
    except MeasureError as error:
        sys.exit(f"plot_pulse.py: {error}")

    time, out = waveform.time, waveform["out"]
    frequency, transform = fourier_transform(time, out, start, time[-1], measure_pulse.sample_step,
                                             measure_pulse.resolution)
    level = 20 * np.log10(np.abs(transform) / np.abs(transform).max())

    nodes = ["trig", "tosc", "osc", "n1", "n2", "en", "s1", "drv"]
    figure, axes = plt.subplots(len(nodes) + 2, 1, figsize=(6, 12),
                                gridspec_kw={"height_ratios": [1] * len(nodes) + [2, 3]})
    shown = (time >= start - 0.2e-9) & (time <= start + 1.5e-9)
    for axis, name in zip(axes, nodes):
        axis.plot((time[shown] - start) * 1e9, waveform[name][shown])
        axis.set_ylabel(f"{name.upper()} (V)")
        axis.tick_params(labelbottom=False)
        axis.grid(True)

    burst, spectrum = axes[-2], axes[-1]
    burst.plot((time[shown] - start) * 1e9, out[shown] * 1e3)
    burst.set_xlabel("time from TRIG edge (ns)")
    burst.set_ylabel("OUT (mV)")
    burst.grid(True)

    band = frequency <= 15e9
    spectrum.plot(frequency[band] / 1e9, level[band])
    spectrum.axhline(-10, color="grey", linestyle="--", linewidth=0.8)
    spectrum.axvspan(3.1, 10.6, color="grey", alpha=0.15)
    spectrum.set_ylim(-40, 3)
    spectrum.set_xlabel("frequency (GHz)")
    spectrum.set_ylabel("|X(f)| (dB to peak)")
    spectrum.grid(True)

    figure.tight_layout()
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(sys.argv[2], dpi=80)


if __name__ == "__main__":
    main()
