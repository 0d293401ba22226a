import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure_pulse
from model.crossing import enable_window
from model.waveform import MeasureError, read

root = Path(__file__).resolve().parent.parent
codes = (0, 1, 2, 3)
vctrl_step = 0.05
peak_target_ghz = 6.25

# peaks this much farther from 6.25 GHz than the nearest count as equal, so the shortest tosc wins among them
peak_step_ghz = 0.05
peak_margin_min_ghz = 0.4

bandwidth_min_ghz = 4.0
psd_max_dbm = -43.3
amplitude_min_mv = 150
drv_width_range_ps = (50.0, 110.0)
monotonic_width_ps = 115

# each en edge must lie this far inside its low phase of osc, at the point and at both vctrl steps beside it
enable_margin_min_ps = 30.0

fields = ["vctrl", "code", "peak_ghz", "peak_margin_ghz", "bw10_ghz", "vpp_mv", "duration_ns", "psd_line_dbm_mhz",
          "drv_pulses", "drv_width_ps", "drv_rise_ps", "drv_fall_ps", "drv_high_v", "tosc_width_ps", "tosc_margin_ps",
          "stage_delay_ps", "high_phase_ps", "low_phase_ps", "set_margin_ps", "clear_margin_ps", "osc_start_dip_v",
          "rejected", "failure"]
chosen_figures = ["peak_ghz", "peak_margin_ghz", "bw10_ghz", "vpp_mv", "duration_ns", "psd_line_dbm_mhz",
                  "drv_pulses", "drv_width_ps", "drv_rise_ps", "drv_fall_ps", "drv_high_v", "tosc_margin_ps",
                  "stage_delay_ps", "high_phase_ps", "low_phase_ps", "set_margin_ps", "clear_margin_ps",
                  "osc_start_dip_v"]

# figures that the rules read; a point without one is rejected for it
ruled_figures = ["drv_pulses", "drv_width_ps", "tosc_margin_ps", "stage_delay_ps", "set_margin_ps", "clear_margin_ps",
                 "peak_ghz", "bw10_ghz", "vpp_mv", "psd_line_dbm_mhz"]


class SimulationError(Exception):
    pass


def vctrl_points(vdd):
    """VCTRL from 0 V in 50 mV steps up to the supply, which is the last point only when it lies on the grid."""
    count = math.floor(vdd / vctrl_step + 1e-6) + 1
    return [round(index * vctrl_step, 4) for index in range(count)]


def spice_init():
    """The ngspice start-up file that signoff writes, which must hold the run to one thread."""
    path = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    text = path.read_text()
    settings = re.findall(r"(?m)^\s*set\s+num_threads\s*=\s*(\S+)\s*$", text)
    if not settings or any(setting != "1" for setting in settings):
        raise SimulationError(f"{path} does not hold ngspice to one thread (set num_threads=1)")
    return text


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
        # these follow the trim table, so they override its row
        f".param vctrl_volts = {vctrl:.4f}",
        f".param bank_code = {code}",
        ".end",
    ])


def simulate(vctrl, code, startup):
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"code{code}_vctrl{vctrl:.3f}"
    folder.mkdir(parents=True, exist_ok=True)

    # deck and one-thread start-up file
    (folder / ".spiceinit").write_text(startup)
    (folder / "pulse.sp").write_text(deck(vctrl, code))

    # no clock limit per run: each run ends when ngspice finishes or stops, and the time limit that the
    # configuration gives the trim bench bounds the whole search
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    point = {"vctrl": vctrl, "code": code}
    error = re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*", log)
    if done.returncode or error:
        # a point where ngspice stops, at an operating point that does not converge for example,
        # is recorded and rejected, so one such point does not end the whole search
        reason = error.group(0).strip() if error else f"exit code {done.returncode}"
        return {**point, "failure": f"ngspice failed ({reason}), see run.log in the point's folder {folder.name}"}

    # figures of the point
    try:
        with np.errstate(all="ignore"):
            waveform = read(folder / "pulse.txt", measure_pulse.columns)
            figures = dict(measure_pulse.measure(waveform))
            rise, fall = enable_window(waveform.time, waveform["tosc"], np.median(waveform["vddi"]))
        figures["tosc_width_ps"] = (fall - rise) * 1e12
        broken = [name for name, value in figures.items() if not np.isfinite(value)]
        if broken:
            raise MeasureError(f"{', '.join(broken)} not a finite number")
        point.update(figures)
    except MeasureError as error:
        # the record keeps the point's folder by name, not the machine's path to it
        point["failure"] = str(error).replace(str(folder), folder.name)
    return point


def short_tosc_margin(point):
    """TOSC falls less than one stage delay after EN clears, so the glitch and not the ring may end the pulse; a
    point without either figure counts as short."""
    return point.get("tosc_margin_ps", -math.inf) < point.get("stage_delay_ps", math.inf)


def rejections(point, points=()):
    """Why a point misses the trim rules, empty when it meets them all. points is the grid, whose VCTRL
    neighbours of the point must meet the enable rule too."""
    if "failure" in point:
        return [f"measure failed: {point['failure']}"]
    reasons = [f"no {name} recorded" for name in ruled_figures if name not in point]

    def has(*names):
        return all(name in point for name in names)

    if has("drv_pulses") and point["drv_pulses"] != 1:
        reasons.append(f"{point['drv_pulses']:g} drv pulses")
    if has("drv_width_ps") and not drv_width_range_ps[0] <= point["drv_width_ps"] <= drv_width_range_ps[1]:
        reasons.append(f"drv width {point['drv_width_ps']:.1f} ps outside {drv_width_range_ps[0]:g} to "
                       f"{drv_width_range_ps[1]:g} ps")
    if has("tosc_margin_ps", "stage_delay_ps") and short_tosc_margin(point):
        reasons.append(f"tosc margin {point['tosc_margin_ps']:.1f} ps under one stage delay of "
                       f"{point['stage_delay_ps']:.1f} ps")
    reasons += enable_misses(point)
    if has("peak_ghz") and peak_margin(point) < peak_margin_min_ghz:
        reasons.append(peak_reason(point))
    if has("bw10_ghz") and point["bw10_ghz"] < bandwidth_min_ghz:
        reasons.append(f"bandwidth {point['bw10_ghz']:.2f} GHz under {bandwidth_min_ghz}")
    if has("psd_line_dbm_mhz") and point["psd_line_dbm_mhz"] > psd_max_dbm:
        reasons.append(f"line psd {point['psd_line_dbm_mhz']:.2f} dBm/MHz above {psd_max_dbm}")
    if has("vpp_mv") and point["vpp_mv"] < amplitude_min_mv:
        reasons.append(f"peak-to-peak {point['vpp_mv']:.1f} mV under {amplitude_min_mv}")

    # the enable rule holds at the vctrl steps either side too
    for neighbour in neighbours(point, points):
        judged = "failure" not in neighbour and all(name in neighbour for name in ("set_margin_ps", "clear_margin_ps"))
        if not judged or enable_misses(neighbour):
            reasons.append(f"vctrl neighbour {neighbour['vctrl']:.3f} V misses the enable rule")
    return reasons


def enable_misses(point):
    misses = []
    for name, label in (("set_margin_ps", "set"), ("clear_margin_ps", "clear")):
        if name in point and point[name] < enable_margin_min_ps:
            misses.append(f"{label} margin {point[name]:.1f} ps under {enable_margin_min_ps:g}")
    return misses


def neighbours(point, points):
    """The points of the same code one VCTRL step either side, where the grid has them."""
    return [other for other in points if other["code"] == point["code"]
            and abs(abs(other["vctrl"] - point["vctrl"]) - vctrl_step) < 1e-6]


def peak_margin(point):
    return measure_pulse.peak_margin(point["peak_ghz"] * 1e9) / 1e9


def peak_reason(point):
    low, high = (limit / 1e9 for limit in measure_pulse.peak_limits)
    if peak_margin(point) < 0:
        return f"peak {point['peak_ghz']:.3f} GHz outside the limits of {low:g} to {high:g} GHz"
    return f"peak {point['peak_ghz']:.3f} GHz within {peak_margin_min_ghz} GHz of a limit"


def distance(point):
    return abs(point["peak_ghz"] - peak_target_ghz) if "peak_ghz" in point else math.inf


def choose(points):
    """The accepted point nearest 6.25 GHz, except that a smaller code wins when its peak lies within 50 MHz of
    that distance; then the nearest and the lowest VCTRL. None if no point is accepted."""
    accepted = [point for point in points if not rejections(point, points)]
    if not accepted:
        return None
    nearest = min(distance(point) for point in accepted)
    equals = [point for point in accepted if distance(point) <= nearest + peak_step_ghz]
    return min(equals, key=lambda point: (point["code"], distance(point), point["vctrl"]))


def specification_limits():
    """The locked rows that a trim point's own figures stand for; psd_in_band is the model's train PSD, which the
    line formula of the single pulse bounds from above."""
    with open(root / "signoff" / "pigeon_chirp.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return (("peak_ghz", rows["spectral_peak"]), ("bw10_ghz", rows["bandwidth_10db"]),
            ("vpp_mv", rows["amplitude"]), ("psd_line_dbm_mhz", rows["psd_in_band"]))


def specification_misses(point):
    """The specification's own limits that a point misses (one pulse, peak, band, amplitude, line psd), which the
    trim rules tighten; a figure that was not recorded counts as missed."""
    misses = 0 if point.get("drv_pulses") == 1 else 1
    for name, row in specification_limits():
        value = point.get(name)
        if value is None or value < row.get("min", -math.inf) or value > row.get("max", math.inf):
            misses += 1
    return misses


def best_rejected(points):
    """A measured point before a failed one, then the points that miss the fewest of the specification's own
    limits, then those whose TOSC outlasts EN's clear by a stage delay, then those with the fewest reasons to reject them;
    among these the one nearest 6.25 GHz, except that a smaller code wins within 50 MHz of that distance, as in
    choose."""
    def standing(point):
        return ("failure" in point, specification_misses(point), short_tosc_margin(point),
                len(rejections(point, points)))

    best = min(standing(point) for point in points)
    level = [point for point in points if standing(point) == best]
    nearest = min(distance(point) for point in level)
    equals = [point for point in level if distance(point) <= nearest + peak_step_ghz]
    return min(equals, key=lambda point: (point["code"], distance(point), point["vctrl"]))


def monotonic_span(points):
    """Lowest and highest peak of the longest run of neighbouring VCTRL points, each with one DRV pulse under 115 ps,
    over which the peak moves one way only; None if no point has such a pulse. Among runs of equal length the one at
    the lower VCTRL counts."""
    longest, run = [], []
    for point in sorted(points, key=lambda point: point["vctrl"]):
        if (point.get("drv_pulses") != 1 or point.get("drv_width_ps", math.inf) >= monotonic_width_ps
                or "peak_ghz" not in point):
            run = []
            continue
        run = run + [point]
        steps = np.diff([item["peak_ghz"] for item in run])
        if not (np.all(steps >= 0) or np.all(steps <= 0)):
            # the turning point starts the next run
            run = run[-2:]
        if len(run) > len(longest):
            longest = run
    if not longest:
        return None
    peaks = [point["peak_ghz"] for point in longest]
    return min(peaks), max(peaks)


def write_grid(points, path):
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fields)
        writer.writeheader()
        for point in points:
            writer.writerow({**point, "rejected": "; ".join(rejections(point, points))})


def main():
    """Sweep VCTRL and the bank code at one corner and print the trim row.

    Each code's monotonic span is printed as two values under one name, monotonic_span_code{N}_ghz, the lowest
    peak first and the highest second."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--grid", type=Path, help="choose again from a recorded trim_grid.csv, simulating nothing")
    arguments = parser.parse_args()
    if arguments.grid:
        report(read_grid(arguments.grid))
        return
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR", "PDK_ROOT"):
        if name not in os.environ:
            sys.exit(f"trim_search.py: {name} is not set; run it as a command bench")

    # every point in its own folder
    grid = [(vctrl, code) for code in codes for vctrl in vctrl_points(float(os.environ["SIGNOFF_VDD"]))]
    pool = ThreadPoolExecutor(arguments.jobs)
    try:
        startup = spice_init()
        points = list(pool.map(lambda point: simulate(*point, startup), grid))
    except SimulationError as error:
        sys.exit(f"trim_search.py: {error}")
    finally:
        pool.shutdown(cancel_futures=True)
    write_grid(points, Path(os.environ["SIGNOFF_DIR"]) / "trim_grid.csv")
    if all("failure" in point and point["failure"].startswith("ngspice failed") for point in points):
        sys.exit("trim_search.py: ngspice failed at every point of the grid")
    report(points)


def read_grid(path):
    """The points of a recorded grid, with every figure as a number and a measure failure as its text."""
    if not path.is_file():
        sys.exit(f"trim_search.py: no grid at {path}")
    points = []
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            point = {"vctrl": float(row["vctrl"]), "code": int(row["code"])}
            if row.get("failure"):
                point["failure"] = row["failure"]
            else:
                point.update({name: float(row[name]) for name in fields[2:-2] if row.get(name) not in (None, "")})
            points.append(point)
    if not points:
        sys.exit(f"trim_search.py: {path} holds no point")
    return points


def report(points):
    # monotonic span of each code
    for code in codes:
        span = monotonic_span([point for point in points if point["code"] == code])
        if span is None:
            print(f"note: code {code} has no point with one drv pulse under {monotonic_width_ps} ps, "
                  "so it has no monotonic span", file=sys.stderr)
            continue
        for peak in span:
            print(f"monotonic_span_code{code}_ghz = {peak:.4f}")

    # chosen row, or the best rejected one, which the table still needs and marks
    chosen = choose(points)
    met = chosen is not None
    if not met:
        chosen = best_rejected(points)
        print(f"trim_search.py: no point meets the trim rules; the best, vctrl {chosen['vctrl']:.3f} V "
              f"code {chosen['code']}, is rejected for: {'; '.join(rejections(chosen, points))}", file=sys.stderr)
    if "tosc_width_ps" not in chosen:
        sys.exit("trim_search.py: no point of the grid has a tosc width, so there is no row to give")
    print(f"trim_rules_met = {int(met)}")
    print(f"trim_vctrl = {chosen['vctrl']:.4f}")
    print(f"trim_code = {chosen['code']}")
    print(f"trim_tosc_ps = {chosen['tosc_width_ps']:.4f}")
    for name in chosen_figures:
        if name in chosen:
            print(f"{name} = {chosen[name]:.4f}")
    if not met:
        sys.exit(1)

if __name__ == "__main__":
    main()
