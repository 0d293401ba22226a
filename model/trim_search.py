import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure_pulse
from model.crossing import level_crossings
from model.spectrum import fourier_transform
from model.waveform import MeasureError, read

root = Path(__file__).resolve().parent.parent
peak_target_ghz = 6.25
bandwidth_min_ghz = 3.0
amplitude_target_mv = 150
psd_target_dbm = -43.3
peak_window_ghz = (5.5, 7.0)
peak_margin_target_db = 1.0
codes = (0, 1, 2, 3)
vctrl_steps = 9


def pulse_body():
    """The pulse bench without its title, includes and supply default, so the search runs exactly that deck."""
    lines = (root / "benches" / "pulse.sp").read_text().split("\n")[1:]
    # the deck's own vdd would override the corner's, which the header sets before it
    dropped = r"(?i)\s*(\.(include|end)\b|\.param\s+vdd\s*=)"
    return "\n".join(line for line in lines if not re.match(dropped, line))


def deck(vctrl, code):
    stdcell = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return "\n".join([
        f"* trim point vctrl {vctrl:.4f} code {code}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{stdcell}"',
        f'.include "{root / "netlist" / "pigeon_chirp.spice"}"',
        f'.include "{root / "benches" / "trim.spice"}"',
        f'.include "{root / "benches" / "harness.inc"}"',
        pulse_body(),
        f".param vctrl_volts = {vctrl:.4f}",
        f".param bank_code = {code}",
        ".end",
    ])


def simulate(point):
    vctrl, code = point
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"code{code}_vctrl{vctrl:.3f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pulse.sp").write_text(deck(vctrl, code))
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed at vctrl {vctrl:.3f} code {code}, see {folder / 'run.log'}")
    try:
        waveform = read(folder / "pulse.txt", measure_pulse.columns)
        figures = dict(measure_pulse.measure(waveform))
        figures["osc_fall_ps"] = osc_fall(waveform)
        figures["peak_margin_db"] = peak_margin(waveform)
    except MeasureError as error:
        figures = {"failure": str(error)}
    return {"vctrl": vctrl, "code": code, **figures}


def peak_margin(waveform):
    """How far the spectrum inside the peak window stands above its highest point outside it, from 1 to 12 GHz."""
    supply = np.median(waveform["vddi"])
    start = measure_pulse.burst_start(waveform.time, waveform["trig"], supply)
    frequency, transform = fourier_transform(waveform.time, waveform["out"], start, waveform.time[-1],
                                             measure_pulse.sample_step, measure_pulse.resolution)
    level = 20 * np.log10(np.abs(transform) + 1e-30)
    inside = (frequency >= peak_window_ghz[0] * 1e9) & (frequency <= peak_window_ghz[1] * 1e9)
    outside = ~inside & (frequency >= 1e9) & (frequency <= 12e9)
    return level[inside].max() - level[outside].max()


def osc_fall(waveform):
    """Time of the ring output's first fall through mid-supply after the trig edge."""
    supply = np.median(waveform["vddi"])
    edge = measure_pulse.burst_start(waveform.time, waveform["trig"], supply)
    after = waveform.time > edge
    instants, rising = level_crossings(waveform.time[after], waveform["osc"][after], supply / 2)
    falling = ~rising
    return (instants[falling][0] - edge) * 1e12 if falling.any() else np.nan


def shortfall(point):
    """How far a point misses the rows and the amplitude and psd targets, zero when it meets them all."""
    if "failure" in point:
        return np.inf
    return (max(0.0, bandwidth_min_ghz - point["bw10_ghz"]) / bandwidth_min_ghz
            + max(0.0, amplitude_target_mv - point["vpp_mv"]) / amplitude_target_mv
            + max(0.0, point["psd_line_dbm_mhz"] - psd_target_dbm) / 10
            + max(0.0, 5.5 - point["peak_ghz"], point["peak_ghz"] - 7.0) / 1.5
            + max(0.0, peak_margin_target_db - point["peak_margin_db"]) / 10)


def choose(points):
    return min(points, key=lambda point: (shortfall(point), abs(point.get("peak_ghz", 0) - peak_target_ghz),
                                           -point.get("vpp_mv", 0)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"):
        if name not in os.environ:
            sys.exit(f"trim_search.py: {name} is not set; run it as a command bench")

    vdd = float(os.environ["SIGNOFF_VDD"])
    grid = [(vctrl, code) for code in codes for vctrl in np.linspace(0, vdd, vctrl_steps)]
    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            points = list(pool.map(simulate, grid))
    except MeasureError as error:
        sys.exit(f"trim_search.py: {error}")

    fields = ["vctrl", "code", "peak_ghz", "bw10_ghz", "vpp_mv", "duration_ns", "psd_line_dbm_mhz", "peak_margin_db",
              "ring_edges", "osc_fall_ps", "failure"]
    with open(Path(os.environ["SIGNOFF_DIR"]) / "trim_grid.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(points)

    best = choose(points)
    if "failure" in best:
        sys.exit(f"trim_search.py: no point of the grid gave a burst: {best['failure']}")
    print(f"trim_vctrl = {best['vctrl']:.4f}")
    print(f"trim_code = {best['code']}")
    print(f"trim_shortfall = {shortfall(best):.4f}")
    for name in ("peak_ghz", "bw10_ghz", "vpp_mv", "duration_ns", "psd_line_dbm_mhz", "peak_margin_db", "ring_edges"):
        print(f"{name} = {best[name]:.4f}")

    # vctrl must move the ring's crossings at the chosen point
    neighbours = [point for point in points if point["code"] == best["code"] and "failure" not in point
                  and 0 < abs(point["vctrl"] - best["vctrl"]) < 1.5 * vdd / (vctrl_steps - 1)]
    shifts = [abs(point["osc_fall_ps"] - best["osc_fall_ps"]) for point in neighbours]
    print(f"tuning_ps = {max(shifts, default=np.nan):.4f}")


if __name__ == "__main__":
    main()
