import argparse
import csv
import re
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

root = Path(__file__).resolve().parent.parent
corners = ["typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C"]

# fcc part 15 indoor uwb mask, eirp in dbm/mhz, from its lower edge in ghz
fcc_indoor = [(0.0, -41.3), (0.96, -75.3), (1.61, -53.3), (1.99, -51.3), (3.1, -41.3), (10.6, -51.3), (12.0, -51.3)]


def run_folder(run, bench, corner):
    """The folder of one bench at one corner, without mismatch samples or extra conditions."""
    folder = run / "pigeon_chirp" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"datasheet_plots.py: {folder} is missing; run make test first")
    return folder


def burst(run, path):
    figure, (waves, spectra) = plt.subplots(2, 1, figsize=(6, 6))
    for corner in corners:
        try:
            waveform = read(run_folder(run, "pulse", corner) / "pulse.txt", measure_pulse.columns)
            supply = np.median(waveform["vddi"])
            start = measure_pulse.burst_start(waveform.time, waveform["trig"], supply)
        except MeasureError as error:
            raise SystemExit(f"datasheet_plots.py: {corner}: {error}")
        time, out = waveform.time, waveform["out"]
        shown = (time >= start) & (time <= start + 1.8e-9)
        waves.plot((time[shown] - start) * 1e9, out[shown] * 1e3, label=corner, linewidth=1)

        frequency, transform = fourier_transform(time, out, start, time[-1], measure_pulse.sample_step,
                                                 measure_pulse.resolution)
        band = frequency <= 14e9
        level = 20 * np.log10(np.abs(transform[band]) / np.abs(transform).max())
        spectra.plot(frequency[band] / 1e9, level, label=corner, linewidth=1)

    waves.set_xlabel("time from TRIG edge (ns)")
    waves.set_ylabel("OUT (mV)")
    waves.legend(fontsize=7)
    waves.grid(True)
    spectra.axvspan(3.1, 10.6, color="grey", alpha=0.15)
    spectra.axhline(-10, color="grey", linestyle="--", linewidth=0.8)
    spectra.set_ylim(-40, 3)
    spectra.set_xlabel("frequency (GHz)")
    spectra.set_ylabel("|X(f)| (dB to its peak)")
    spectra.grid(True)
    save(figure, path)


def model_psd(run, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in corners:
        table = run_folder(run, "model", corner) / "model_psd.csv"
        frequency, psd, bonded = columns(table, ("frequency_ghz", "psd_dbm_mhz", "psd_bond_wire_dbm_mhz"))
        axis.plot(*highest_per_line(frequency, psd), label=corner, linewidth=1)
        if corner == corners[0]:
            axis.plot(*highest_per_line(frequency, bonded), color="grey", linestyle="--", linewidth=1,
                      label=f"{corner}, bond wire on OUT")

    edges = [edge for edge, _ in fcc_indoor]
    levels = [level for _, level in fcc_indoor]
    axis.step(edges, levels, where="post", color="black", linewidth=1, label="FCC indoor")
    axis.set_xlim(0.9, 11.5)
    axis.set_ylim(-110, -30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("highest 1 MHz window in each 100 MHz (dBm/MHz)", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True)
    save(figure, path)


def filter_response(run, path):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        table = run_folder(run, "model", corner) / "model_filter.csv"
        frequency, response = columns(table, ("frequency_ghz", "response_db"))
        shown = frequency <= 14
        axis.plot(frequency[shown], response[shown], label=corner, linewidth=1)
    axis.axvspan(3.1, 10.6, color="grey", alpha=0.15)
    axis.set_ylim(-40, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("OUT over DRV (dB)")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True)
    save(figure, path)


def peak_over_vctrl(path):
    figure, axes = plt.subplots(2, 2, figsize=(7, 5), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, corners):
        grid = root / "results" / "trim" / f"{corner}.csv"
        with open(grid, newline="") as handle:
            points = [point for point in csv.DictReader(handle) if point["peak_ghz"]]
        for code in sorted({point["code"] for point in points}):
            chosen = sorted((float(point["vctrl"]), float(point["peak_ghz"])) for point in points
                            if point["code"] == code)
            axis.plot(*zip(*chosen), marker=".", linewidth=1, label=f"code {code}")
        axis.axhspan(5.5, 7.0, color="grey", alpha=0.15)
        axis.set_title(corner, fontsize=8)
        axis.grid(True)
    for axis in axes[1]:
        axis.set_xlabel("VCTRL (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("peak (GHz)")
    axes[0, 0].legend(fontsize=7)
    save(figure, path)


def tosc_over_codes(run, path):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in corners:
        log = (run_folder(run, "bank", corner) / "run.log").read_text()
        widths = [float(value) for _, value in sorted(re.findall(r"(?m)^width_train_(\d)_ps = (\S+)", log))]
        if len(widths) != 4:
            raise SystemExit(f"datasheet_plots.py: {corner}: the bank run gives {len(widths)} widths, not 4")
        axis.plot(range(4), widths, marker="o", label=corner)
    axis.set_xticks(range(4))
    axis.set_xlabel("bank code (D2 D1)")
    axis.set_ylabel("TOSC width (ps)")
    axis.legend(fontsize=7)
    axis.grid(True)
    save(figure, path)


def highest_per_line(frequency, psd, spacing_ghz=0.1):
    """The highest window in each span of the 100 MHz line spacing, which a max-hold reading shows."""
    span = np.floor((frequency - frequency[0]) / spacing_ghz + 1e-9)
    starts = np.flatnonzero(np.diff(span, prepend=-1))
    return frequency[starts] + spacing_ghz / 2, np.maximum.reduceat(psd, starts)


def columns(path, names):
    if not path.is_file():
        raise SystemExit(f"datasheet_plots.py: {path} is missing")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    try:
        return [np.array([float(record[name]) for record in records]) for name in names]
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"datasheet_plots.py: unreadable {path}: {error}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(root / "build" / "signoff"), help="folder of the signoff runs")
    parser.add_argument("--doc", default=str(root / "doc"))
    arguments = parser.parse_args()
    run, doc = Path(arguments.run), Path(arguments.doc)

    burst(run, doc / "burst_corners.png")
    model_psd(run, doc / "model_psd.png")
    filter_response(run, doc / "filter_response.png")
    peak_over_vctrl(doc / "peak_over_vctrl.png")
    tosc_over_codes(run, doc / "tosc_codes.png")


if __name__ == "__main__":
    sys.exit(main())
