import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.crossing import crossing_shifts, pulse, time_mean, trigger_edges, wake_edges
from model.waveform import MeasureError, command

reference_span = 100e-9


def measure(waveform):
    time, out, trig, vddi = waveform.time, waveform["out"], waveform["trig"], waveform["vddi"]
    edges = trigger_edges(time, trig, np.median(vddi))
    steady_index, first_index = wake_edges(edges)
    if steady_index == 0:
        raise MeasureError("no steady train before the idle gap, only one trigger precedes it")
    if first_index != edges.size - 1:
        raise MeasureError(f"{edges.size - first_index} triggers follow the idle gap, not one")
    wake = edges[first_index]

    # a record that ends within one train period of the wake trigger may have cut the first pulse
    train_period = edges[steady_index] - edges[steady_index - 1]
    waveform.require(wake + train_period, "the first pulse after the idle gap")

    # pulses and crossings
    stops = np.append(edges[1:], time[-1])
    steady = pulse(time, out, edges[steady_index], stops[steady_index], "steady")
    first = pulse(time, out, wake, stops[first_index], "first")
    shifts = crossing_shifts(steady, first)

    # supply residue and the header gate's level at each trigger
    if wake - edges[steady_index] < reference_span:
        raise MeasureError(f"the idle gap is shorter than the {reference_span * 1e9:.0f} ns "
                           "supply reference span")
    names = [f"train{index + 1}" for index in range(first_index)] + ["wake"]
    reference = time_mean(time, vddi, wake - reference_span, wake)
    residues = np.abs(np.interp(edges, time, vddi) - reference) * 1e3
    gates = np.interp(edges, time, waveform["vgate"]) * 1e3
    drift = gates[:first_index] - gates[0]

    return [
        ("amplitude_error_pct", 100 * abs(first.vpp - steady.vpp) / steady.vpp),
        ("crossing_error_ps", np.max(np.abs(shifts)) * 1e12),
        *[(f"vdd_residue_{name}_mv", residue) for name, residue in zip(names, residues)],
        ("vdd_residue_mv", residues.max()),
        *[(f"gate_level_{name}_mv", gate) for name, gate in zip(names, gates)],
        ("gate_drift_mv", drift[np.argmax(np.abs(drift))]),
    ]


if __name__ == "__main__":
    sys.exit(command(measure, ["out", "trig", "vddi", "vgate"], "wakeup.txt"))
