import numpy as np
import pytest

from conftest import gaussian_burst, supply, trig_corners, trig_wave, write
from model import measure_wakeup
from model.waveform import MeasureError, command, read

columns = ["out", "trig", "vddi", "vgate"]
period = 5e-9
wake = 130e-9


def record(path, residues_mv=(1.0, 3.0, 0.5, 2.0), gates_mv=(400.0, 405.0, 412.0, 401.0), extra=()):
    """Three triggers of a 200 MHz train and one after the idle gap, each burst at 6.25 GHz. The wake burst is
    5 % larger and 3 ps later than the train's. The supply carries a 40 ps bump of the given height at each
    trigger, and the gate node passes through the given level at each."""
    edges = [3e-9, 8e-9, 13e-9, wake, *extra]
    bumps = [corner for edge in edges for corner in (edge - 20e-12, edge, edge + 20e-12)]
    corners = trig_corners(edges, 2.4e-9) + bumps
    fine = [np.arange(2.5e-9, 18e-9, 1e-12), np.arange(18e-9, wake - 0.5e-9, 1e-9)]
    fine += [np.arange(edge - 0.5e-9, edge + 5e-9, 1e-12) for edge in edges[3:]]
    # on a 0.1 ps grid, so a corner and a grid point for one instant merge
    time = np.unique(np.round(np.concatenate([[0.0], *fine, [edges[-1] + 7e-9], corners]), 13))

    out = sum(gaussian_burst(time, edge + 0.6e-9, 0.2, 6.25e9, 0.12e-9) for edge in edges[:3])
    out += sum(gaussian_burst(time, edge + 0.603e-9, 0.21, 6.25e9, 0.12e-9) for edge in edges[3:])
    heights = np.concatenate([residues_mv, np.zeros(len(extra))]) * 1e-3
    vddi = supply + sum(height * np.clip(1 - np.abs(time - edge) / 20e-12, 0, 1) for edge, height in zip(edges, heights))
    gates = np.concatenate([gates_mv, np.full(len(extra), gates_mv[-1])]) * 1e-3
    return write(path, time, {"out": out, "trig": trig_wave(time, edges, 2.4e-9), "vddi": vddi,
                              "vgate": np.interp(time, edges, gates)})


def figures_of(tmp_path, **options):
    return dict(measure_wakeup.measure(read(record(tmp_path / "wakeup.txt", **options), columns)))


def test_known_figures(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["amplitude_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["crossing_error_ps"] == pytest.approx(3.0, abs=0.05)
    for name, residue in [("train1", 1.0), ("train2", 3.0), ("train3", 0.5), ("wake", 2.0)]:
        assert figures[f"vdd_residue_{name}_mv"] == pytest.approx(residue, abs=0.01)
    assert figures["vdd_residue_mv"] == pytest.approx(3.0, abs=0.01)
    for name, level in [("train1", 400.0), ("train2", 405.0), ("train3", 412.0), ("wake", 401.0)]:
        assert figures[f"gate_level_{name}_mv"] == pytest.approx(level, abs=0.01)
    assert figures["gate_drift_mv"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("residues, worst", [
    ((2.5, 1.0, 0.5, 0.2), 2.5),
    ((0.2, 0.5, 1.0, 2.5), 2.5),
    ((0.2, 0.1, 0.3, 0.25), 0.3),
])
def test_worst_residue_in_either_order(tmp_path, residues, worst):
    assert figures_of(tmp_path, residues_mv=residues)["vdd_residue_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("gates, drift", [
    ((400.0, 405.0, 388.0, 400.0), -12.0),
    ((400.0, 388.0, 405.0, 400.0), -12.0),
    ((400.0, 412.0, 395.0, 400.0), 12.0),
    ((400.0, 395.0, 412.0, 400.0), 12.0),
    ((400.0, 403.0, 406.0, 380.0), 6.0),     # the wake trigger is not part of the train
])
def test_gate_drift_is_the_largest_change_over_the_train(tmp_path, gates, drift):
    assert figures_of(tmp_path, gates_mv=gates)["gate_drift_mv"] == pytest.approx(drift, abs=0.01)


def test_missing_gate_column_fails(tmp_path):
    path = record(tmp_path / "wakeup.txt")
    lines = path.read_text().split("\n")
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines[:-1]) + "\n")
    assert command(measure_wakeup.measure, columns, "wakeup.txt", ["--file", str(path)]) == 1
    with pytest.raises(MeasureError, match="has no column vgate"):
        read(path, columns)


def test_garbled_gate_column_fails(tmp_path):
    path = record(tmp_path / "wakeup.txt")
    lines = path.read_text().split("\n")
    fields = lines[700].split()
    lines[700] = " ".join(fields[:-1] + ["nan"])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="is garbled: line 701 holds 'nan'"):
        read(path, columns)


def test_a_second_trigger_after_the_gap_fails(tmp_path):
    with pytest.raises(MeasureError, match="2 triggers follow the idle gap"):
        figures_of(tmp_path, extra=(wake + period,))
