import numpy as np
import pytest

from conftest import square_wave, supply, time_grid, trig_corners, trig_wave, write
from model import measure_wakeup
from model.crossing import ring_edges
from model.waveform import MeasureError, read

ring = 6.4e9
half_period = 0.5 / ring
delay = 0.5e-9
train = [2e-9, 7e-9, 12e-9]
wake = 312e-9
droop, droop_time = 0.01, 3e-9

# lobes of a ring-down, in units of the pulse's peak
lobes = [0.3, 0.8, 1.0, 1.0, 0.6, 0.2, 0.04]


def burst(time, start, amplitude, shape):
    value = np.zeros_like(time)
    for index, height in enumerate(shape):
        begin = start + index * half_period
        inside = (time >= begin) & (time < begin + half_period)
        value[inside] = (-1) ** index * amplitude * height * np.sin(np.pi * (time[inside] - begin) / half_period)
    return value


def burst_corners(start, shape):
    return [start + index * half_period / 2 for index in range(2 * len(shape) + 1)]


def wakeup_file(path, shift=0.0, ratio=1.0, steady_shape=lobes, first_shape=lobes, first_sign=1,
                invert_trig=False, stop=wake + 6e-9):
    edges = train + [wake]
    # the wake trigger is narrower, so timing from a falling edge would read 500 ps
    widths = [2.5e-9] * len(train) + [2.0e-9]
    starts = [edge + delay for edge in edges]
    starts[-1] += shift

    # dense steps around each trigger, every corner of the signals as a time point
    corners = trig_corners(edges, widths)
    for index, start in enumerate(starts):
        corners += burst_corners(start, first_shape if index == len(train) else steady_shape)
    time = np.union1d(time_grid(0, stop, 1e-9), np.concatenate(
        [time_grid(edge - 0.2e-9, min(edge + 3e-9, stop), 1e-12, seed=index) for index, edge in enumerate(edges)]))
    time = np.union1d(time, [corner for corner in corners if corner < stop])

    # signals
    out = sum(burst(time, start, 0.1, steady_shape) for start in starts[:-1])
    out = out + burst(time, starts[-1], first_sign * 0.1 * ratio, first_shape)
    trig = trig_wave(time, edges, widths)
    if invert_trig:
        trig = supply - trig
    vddi = supply - sum(droop * np.exp(-(time - edge - 50e-12) / droop_time) * (time > edge + 50e-12)
                        for edge in edges)
    return read(write(path, time, {"out": out, "trig": trig, "vddi": vddi}), ["out", "trig", "vddi"])


def figures_of(waveform):
    figures = measure_wakeup.measure(waveform)
    residues = [value for name, value in figures if name == "vdd_residue_mv"]
    return dict(figures), residues


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_known_shift_and_amplitude(tmp_path, shift):
    figures, residues = figures_of(wakeup_file(tmp_path / "wakeup.txt", shift=shift, ratio=0.95))

    assert figures["crossing_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["amplitude_error_pct"] == pytest.approx(5.0, abs=0.05)

    # each train trigger sees the droops of the triggers before it, the wake trigger none
    decay = np.exp(-(5e-9 - 50e-12) / droop_time)
    expected = [0.0, droop * decay, droop * (decay + decay * np.exp(-5e-9 / droop_time)), 0.0]
    assert residues == pytest.approx([value * 1e3 for value in expected], abs=0.01)


def test_identical_pulses_read_zero(tmp_path):
    figures, _ = figures_of(wakeup_file(tmp_path / "wakeup.txt"))
    assert figures["crossing_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["amplitude_error_pct"] == pytest.approx(0.0, abs=0.05)


def test_inverted_trig_fails(tmp_path):
    with pytest.raises(MeasureError, match="first pulse is missing"):
        figures_of(wakeup_file(tmp_path / "wakeup.txt", shift=5e-12, invert_trig=True, stop=wake + 8e-9))


def test_inverted_first_pulse_fails(tmp_path):
    with pytest.raises(MeasureError, match="opposite directions"):
        figures_of(wakeup_file(tmp_path / "wakeup.txt", first_sign=-1))


@pytest.mark.parametrize("tail_in_steady", [True, False])
def test_tail_lobe_in_one_pulse_fails_either_way(tmp_path, tail_in_steady):
    with_tail = lobes[:-1] + [0.13, 0.03]
    without_tail = lobes[:-1] + [0.07, 0.015]
    steady, first = (with_tail, without_tail) if tail_in_steady else (without_tail, with_tail)
    with pytest.raises(MeasureError, match="crossing counts differ"):
        figures_of(wakeup_file(tmp_path / "wakeup.txt", steady_shape=steady, first_shape=first))


def test_smaller_pulse_keeps_its_own_window(tmp_path):
    # the tail lobe is 10.5 % of either pulse's own peak but under 10 % of the steady peak in the first
    shape = lobes[:-1] + [0.105, 0.02]
    figures, _ = figures_of(wakeup_file(tmp_path / "wakeup.txt", ratio=0.9, steady_shape=shape, first_shape=shape))
    assert figures["crossing_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["amplitude_error_pct"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("steady_height, first_height, label", [(1.0, 0.0, "first"), (0.0, 1.0, "steady")])
def test_missing_pulse_fails(tmp_path, steady_height, first_height, label):
    steady = [height * steady_height for height in lobes]
    first = [height * first_height for height in lobes]
    with pytest.raises(MeasureError, match=f"{label} pulse is missing or under 120 mV"):
        figures_of(wakeup_file(tmp_path / "wakeup.txt", steady_shape=steady, first_shape=first))


def test_small_pulse_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"first pulse is missing or under 120 mV \(vpp 110\.0 mV\)"):
        figures_of(wakeup_file(tmp_path / "wakeup.txt", ratio=0.55))


def test_record_cut_after_wake_fails(tmp_path):
    with pytest.raises(MeasureError, match="is short"):
        figures_of(wakeup_file(tmp_path / "wakeup.txt", stop=wake + 1e-9))


def ring_record(osc_of_time, enable_start=1.0e-9, enable_width=0.4e-9):
    time = time_grid(0, 2e-9, 1e-12)
    return time, osc_of_time(time), trig_wave(time, [enable_start], enable_width)


def square_ring(time, start=1.05e-9, periods=2, frequency=5e9):
    return supply - square_wave(time, start, periods, frequency, 0.5, 20e-12)


def test_ring_edges_counts_full_swings_inside_the_enable():
    time, osc, enable = ring_record(square_ring)
    assert ring_edges(time, osc, enable, supply) == 4
    time, osc, enable = ring_record(lambda time: square_ring(time, periods=1))
    assert ring_edges(time, osc, enable, supply) == 2


def test_ring_edges_ignores_swings_outside_the_enable():
    time, osc, enable = ring_record(lambda time: square_ring(time, start=1.5e-9))
    assert ring_edges(time, osc, enable, supply) == 0


def test_stalled_ring_has_no_edges():
    # all stages fall together to mid-rail and stay there until the enable ends
    def stalled(time):
        return supply - 0.7 * supply * np.clip((time - 1.02e-9) / 50e-12, 0, 1) * (time < 1.4e-9)

    time, osc, enable = ring_record(stalled)
    assert ring_edges(time, osc, enable, supply) == 0


def test_a_single_fall_is_one_edge():
    def fall(time):
        return supply * (1 - np.clip((time - 1.1e-9) / 30e-12, 0, 1))

    time, osc, enable = ring_record(fall)
    assert ring_edges(time, osc, enable, supply) == 1


@pytest.mark.parametrize("graze_in_steady", [True, False])
def test_a_lobe_grazing_zero_is_no_crossing(tmp_path, graze_in_steady):
    # one pulse dips 1 % across zero between two lobes, the other stops 1 % short of it
    across = lobes[:3] + [0.01] + lobes[4:]
    short = lobes[:3] + [-0.01] + lobes[4:]
    steady, first = (across, short) if graze_in_steady else (short, across)
    figures, _ = figures_of(wakeup_file(tmp_path / "wakeup.txt", shift=3e-12, steady_shape=steady, first_shape=first))
    assert figures["crossing_error_ps"] == pytest.approx(3.0, abs=0.05)
