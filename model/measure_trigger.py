import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.crossing import level_pulses
from model.measure_pulse import columns, measure
from model.waveform import MeasureError, Waveform, default_path, read

cases = ["reference", "slow", "short"]
hysteresis = 0.05
peak_shift_max_ghz = 0.1
vpp_change_max_pct = 5


def trig_pulses(waveform):
    supply = np.median(waveform["vddi"])
    return level_pulses(waveform.time, waveform["trig"], supply / 2, hysteresis * supply)


def segment(waveform, start, stop):
    inside = (waveform.time >= start) & (waveform.time < stop)
    columns = {name: values[inside] for name, values in waveform.columns.items()}
    return Waveform(waveform.path, waveform.time[inside], columns)


def split_triggers(waveform):
    """The record cut midway through the low time between its two trig pulses, and both pulses' times."""
    pulses = trig_pulses(waveform)
    if len(pulses) != 2:
        raise MeasureError(f"{waveform.path} holds {len(pulses)} trig pulses, not the two of the short case")
    (first_rise, first_fall), (second_rise, second_fall) = pulses
    cut = (first_fall + second_rise) / 2
    first = segment(waveform, waveform.time[0], cut)
    second = segment(waveform, cut, np.inf)
    times = [("high_time_ns", (first_fall - first_rise) * 1e9), ("low_time_ns", (second_rise - first_fall) * 1e9)]
    return first, second, times


def shifts(reference, others):
    """Largest distance of the spectral peak and largest relative change of vpp from the reference's."""
    peak = max(abs(other["peak_ghz"] - reference["peak_ghz"]) for other in others)
    vpp = max(abs(other["vpp_mv"] - reference["vpp_mv"]) for other in others) / reference["vpp_mv"]
    return peak, 100 * vpp


def misses(figures):
    """The slow and short cases' departures from the reference burst beyond 0.1 GHz of peak or 5 % of vpp."""
    reasons = []
    for suffix, case in (("", "slow edges"), ("_short", "minimum times")):
        peak, vpp = figures[f"peak_shift{suffix}_ghz"], figures[f"vpp_change{suffix}_pct"]
        if peak > peak_shift_max_ghz:
            reasons.append(f"the peak moves {peak:.3f} GHz with {case}, more than {peak_shift_max_ghz} GHz")
        if vpp > vpp_change_max_pct:
            reasons.append(f"vpp changes {vpp:.2f} % with {case}, more than {vpp_change_max_pct} %")
    return reasons


def suffixed(figures, suffix):
    return [(f"{name}_{suffix}", value) for name, value in figures]


def measure_cases(waveforms):
    reference = measure(waveforms["reference"])
    slow = measure(waveforms["slow"])
    first, second, times = split_triggers(waveforms["short"])
    short_first, short_second = measure(first), measure(second)

    peak_shift, vpp_change = shifts(dict(reference), [dict(slow)])
    short_peak_shift, short_vpp_change = shifts(dict(reference), [dict(short_first), dict(short_second)])
    return (suffixed(reference, "reference") + suffixed(slow, "slow")
            + suffixed(short_first, "short_first") + suffixed(short_second, "short_second")
            + suffixed(times, "short")
            + [("peak_shift_ghz", peak_shift), ("vpp_change_pct", vpp_change),
               ("peak_shift_short_ghz", short_peak_shift), ("vpp_change_short_pct", short_vpp_change)])


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path, default=default_path(""))
    options = parser.parse_args(arguments)
    try:
        with np.errstate(all="ignore"):
            waveforms = {case: read(options.dir / f"trigger_{case}.txt", columns) for case in cases}
            figures = measure_cases(waveforms)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number ({value})")
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    reasons = misses(dict(figures))
    for reason in reasons:
        print(f"{parser.prog}: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
