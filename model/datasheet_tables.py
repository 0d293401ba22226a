import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parent.parent

sources = {
    "pulse": "extracted core in the whole circuit",
    "range": "extracted core in the whole circuit",
    "power": "extracted core in the whole circuit",
    "idle": "extracted core in the whole circuit",
    "wakeup": "extracted core in the whole circuit",
    "bank": "extracted core in the whole circuit",
    "function": "extracted core in the whole circuit, sequencer in Icarus",
    "stability": "buffer schematic alone",
    "core_pulse": "extracted core alone",
    "model": "model, from block runs on the extracted core",
    "sequencer": "RTL in Icarus, no transistor corner",
    "flow": "routed sequencer, OpenSTA at the flow's own Liberty corners",
}


def limits(path):
    with open(path, "rb") as handle:
        locked = tomllib.load(handle)
    corners = [corner["name"] for corner in locked["corner"]]

    # a mismatch row runs at the first typical corner, or else the first corner, unless it names its own
    mismatch = next((corner["name"] for corner in locked["corner"] if typical(corner)), corners[0])
    for spec in locked["spec"]:
        spec.setdefault("corners", [mismatch] if "samples" in spec else corners)
    return corners, locked["spec"]


def project_rows(path, corners):
    """The rows that a configuration adds to its locked limits, each at every corner unless it names its own."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = config.get("spec", [])
    for spec in rows:
        spec.setdefault("corners", corners)
    return rows


def points(spec):
    """The number of runs that a row's at table asks for at each corner."""
    count = 1
    for values in spec.get("at", {}).values():
        count *= len(values) if isinstance(values, list) else 1
    return count


def typical(corner):
    return [corner.get(name, "typ") for name in ("process", "res", "cap", "hbt")] == ["tt", "typ", "typ", "typ"]


def values(path):
    """Each row's figures from a run's values table, keyed by row and by the corner that its place names."""
    if not path.is_file():
        raise SystemExit(f"datasheet_tables.py: {path} is missing; run make test first")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"datasheet_tables.py: unreadable line in {path}: {record}")
            corner, *condition = record["where"].split()
            table.setdefault(record["row"], {}).setdefault(corner, []).append((value, " ".join(condition)))
    return table


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def number(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def meets(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def cell(spec, corner, figures):
    """One corner's figure, or the range over its mismatch samples, with a condition such as temp=85 named;
    blank at a corner that the row leaves out."""
    if corner not in spec["corners"]:
        return ""
    if not figures:
        return "not measured"
    numbers = [value for value, _ in figures]
    if points(spec) > 1:
        count = f"{len(numbers)} points"
        if len(numbers) < points(spec):
            count = f"{len(numbers)} of {points(spec)} points, too few"
        text = f"{number(min(numbers))} to {number(max(numbers))} ({count})"
    elif len(numbers) > 1 or "samples" in spec:
        count = f"{len(numbers)} samples"
        if len(numbers) < spec.get("samples", 0) and spec.get("statistic", "worst") == "worst":
            count = f"{len(numbers)} of {spec['samples']} samples, too few"
        text = f"{number(min(numbers))} to {number(max(numbers))} ({count})"
    else:
        text = number(numbers[0])
        condition = figures[0][1]
        if condition:
            text += f" ({condition})"
    missed = [value for value in numbers if not meets(spec, value)]
    return text + (" unmet" if missed else "")


def table(corners, specs, runs, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Characteristic", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines.append("     - Source")
    for spec in specs:
        figures = runs.get(spec["name"], {})
        bench = spec["figure"].split(".")[0]
        about = spec.get("about", spec["name"])
        if "unit" in spec:
            about = f"{about[:-1]}, {spec['unit']})" if about.endswith(")") else f"{about} ({spec['unit']})"
        if spec.get("stretch"):
            about += ", stretch row"
        lines += [f"   * - {about}", f"     - {bound(spec)}"]
        lines += [f"     - {cell(spec, corner, figures.get(corner, []))}" for corner in corners]
        lines.append(f"     - {sources.get(bench, bench)}")
    return lines


# design figures that no row holds, read from each corner's run
pulse_figures = [("stage_delay_ps", "td (ps)"), ("drv_pulses", "DRV pulses"), ("drv_width_ps", "DRV width (ps)"),
                 ("drv_rise_ps", "DRV rise (ps)"), ("drv_fall_ps", "DRV fall (ps)"),
                 ("high_phase_ps", "OSC high phase (ps)"), ("low_phase_ps", "OSC low phase (ps)"),
                 ("tosc_margin_ps", "TOSC margin (ps)"), ("set_margin_ps", "EN set margin (ps)"),
                 ("clear_margin_ps", "EN clear margin (ps)"), ("osc_start_dip_v", "OSC before release (V)")]
bank_figures = [item for code in range(4) for item in ((f"drv_pulses_{code}", f"code {code}, DRV pulses"),
                                                       (f"tosc_margin_{code}_ps", f"code {code}, TOSC past EN (ps)"))]
model_figures = [("tosc_width_ps", "TOSC (ps)"), ("stage_delay_ps", "td (ps)"), ("drv_width_ps", "DRV width (ps)"),
                 ("filter_peak_ghz", "filter response peak (GHz)"),
                 ("jitter_rms_ps", "jitter, rms (ps)"), ("amplitude_error_pct", "amplitude error (%)"),
                 ("model_vpp_mv", "model Vpp (mV)"), ("circuit_vpp_mv", "circuit Vpp (mV)")]


def printed(path, names):
    """The figures that a log prints once; one that it does not print is left out."""
    if not path.is_file():
        raise SystemExit(f"datasheet_tables.py: {path} is missing")
    text = path.read_text()
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(lines) > 1:
            raise SystemExit(f"datasheet_tables.py: {path} prints {name} {len(lines)} times, not once")
        if lines:
            found[name] = float(lines[0])
    return found


def design_table(corners, folder, log, figures, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {heading}" for _, heading in figures]
    for corner in corners:
        found = printed(folder / corner / log, [name for name, _ in figures])
        lines.append(f"   * - {corner}")
        lines += [f"     - {number(found[name]) if name in found else 'not measured'}" for name, _ in figures]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(root / "build" / "signoff"), help="folder of the signoff runs")
    parser.add_argument("--label", required=True, help="name of the run, printed above the tables")
    parser.add_argument("--output", default=str(root / "doc" / "characteristics.rst"))
    parser.add_argument("--burst", default=str(root / "doc" / "burst_figures.rst"))
    parser.add_argument("--model", default=str(root / "doc" / "model_figures.rst"))
    arguments = parser.parse_args()
    run = Path(arguments.run)

    corners, circuit = limits(root / "signoff" / "pigeon_chirp.limits.toml")
    circuit += project_rows(root / "signoff" / "pigeon_chirp.toml", corners)
    _, core = limits(root / "signoff" / "core.limits.toml")
    lines = [f".. generated by model/datasheet_tables.py from the signoff values tables of {arguments.label}; "
             "do not edit by hand", ""]
    lines += table(corners, circuit, values(run / "pigeon_chirp" / "spec" / "values.csv"),
                   "Whole circuit, sequencer and model")
    lines.append("")
    lines += table(corners, core, values(run / "core" / "spec" / "values.csv"), "Core alone")
    if any(re.search(r"\bnan\b", line) for line in lines):
        raise SystemExit("datasheet_tables.py: a figure is not a number")
    Path(arguments.output).write_text("\n".join(lines) + "\n")

    spec = run / "pigeon_chirp" / "spec"
    heading = [f".. generated by model/datasheet_tables.py from the pulse and model runs of {arguments.label}; do not edit by hand", ""]
    burst = design_table(corners, spec / "pulse", "post.log", pulse_figures,
                         "DRV at each corner's trim row (pulse bench, extracted core)")
    bank = design_table(corners, spec / "bank", "run.log", bank_figures,
                        "Every bank code after 2 us of idle (bank bench, extracted core)")
    Path(arguments.burst).write_text("\n".join(heading + burst + [""] + bank) + "\n")
    model = design_table(corners, spec / "model", "command.log", model_figures,
                         "Model parameters and estimates (model bench, block runs on the extracted core)")
    Path(arguments.model).write_text("\n".join(heading + model) + "\n")

if __name__ == "__main__":
    sys.exit(main())
