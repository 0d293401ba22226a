import numpy as np
import pytest

from conftest import supply, time_grid, trig_corners, trig_wave, write
from model import measure_wakeup
from model.crossing import enable_window, level_pulses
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
    vgate = np.full_like(time, 0.4)
    return read(write(path, time, {"out": out, "trig": trig, "vddi": vddi, "vgate": vgate}),
                ["out", "trig", "vddi", "vgate"])


def figures_of(waveform):
    figures = dict(measure_wakeup.measure(waveform))
    residues = [figures[f"vdd_residue_{name}_mv"] for name in ("train1", "train2", "train3", "wake")]
    return figures, residues


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_known_shift_and_amplitude(tmp_path, shift):
    figures, residues = figures_of(wakeup_file(tmp_path / "wakeup.txt", shift=shift, ratio=0.95))

    assert figures["crossing_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["amplitude_error_pct"] == pytest.approx(5.0, abs=0.05)

    # each train trigger sees the droops of the triggers before it, the wake trigger none
    decay = np.exp(-(5e-9 - 50e-12) / droop_time)
    expected = [0.0, droop * decay, droop * (decay + decay * np.exp(-5e-9 / droop_time)), 0.0]
    assert residues == pytest.approx([value * 1e3 for value in expected], abs=0.01)
    assert figures["vdd_residue_mv"] == pytest.approx(max(expected) * 1e3, abs=0.01)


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


def ramps(points, stop=3e-9):
    """A piecewise-linear signal through (time, value) points, each point a time step of the record."""
    corners = [time for time, _ in points]
    time = time_grid(0, stop, 1e-12, corners)
    return time, np.interp(time, corners, [value for _, value in points])


def trapezoid(rise_start, rise, fall_start, fall, high=supply):
    return [(rise_start, 0.0), (rise_start + rise, high), (fall_start, high), (fall_start + fall, 0.0)]


def test_level_pulses_are_timed_at_the_level():
    # unequal edges, so a pulse timed at the band's edge or at the ramp's ends reads differently
    time, values = ramps([(0, 0.0)] + trapezoid(1.0e-9, 100e-12, 1.5e-9, 200e-12)
                         + trapezoid(2.0e-9, 40e-12, 2.3e-9, 40e-12))
    pulses = level_pulses(time, values, supply / 2, 0.05 * supply)
    assert np.array(pulses) == pytest.approx(np.array([[1.05e-9, 1.6e-9], [2.02e-9, 2.32e-9]]), abs=1e-15)


def test_level_pulses_ignore_swings_inside_the_band():
    # a glitch that crosses the level without leaving the band, and a dip inside the band in a pulse
    level, band = supply / 2, 0.05 * supply
    time, values = ramps([(0, 0.0), (0.5e-9, 0.0), (0.6e-9, level + 0.5 * band), (0.7e-9, 0.0),
                          (1.0e-9, 0.0), (1.1e-9, supply), (1.3e-9, supply), (1.35e-9, level - 0.5 * band),
                          (1.4e-9, supply), (1.6e-9, supply), (1.7e-9, 0.0)])
    pulses = level_pulses(time, values, level, band)
    assert np.array(pulses) == pytest.approx(np.array([[1.05e-9, 1.65e-9]]), abs=1e-15)


def test_a_pulse_still_high_at_the_end_fails():
    time, values = ramps([(0, 0.0), (1.0e-9, 0.0), (1.1e-9, supply)])
    with pytest.raises(MeasureError, match="does not fall before the record ends"):
        level_pulses(time, values, supply / 2, 0.05 * supply)


@pytest.mark.parametrize("first_width, second_width", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_enable_window_is_the_first_pulse(first_width, second_width):
    time, tosc = ramps([(0, 0.0)] + trapezoid(0.5e-9, 60e-12, 0.5e-9 + first_width, 60e-12)
                       + trapezoid(1.8e-9, 60e-12, 1.8e-9 + second_width, 60e-12))
    rise, fall = enable_window(time, tosc, supply)
    assert rise == pytest.approx(0.53e-9, abs=1e-15)
    assert fall == pytest.approx(0.53e-9 + first_width, abs=1e-15)


def test_enable_window_follows_the_supply():
    # at 1.08 V, mid-supply sits 54 % of the way up a 1.0 V swing
    time, tosc = ramps([(0, 0.0)] + trapezoid(0.5e-9, 100e-12, 1.0e-9, 100e-12, high=1.0))
    rise, fall = enable_window(time, tosc, 1.08)
    assert rise == pytest.approx(0.554e-9, abs=1e-15)
    assert fall == pytest.approx(1.046e-9, abs=1e-15)


@pytest.mark.parametrize("points", [
    [(0, 0.0), (3e-9, 0.0)],
    [(0, 0.0), (1e-9, 0.0), (1.1e-9, 0.53 * supply), (1.2e-9, 0.0)],
])
def test_enable_window_without_a_rise_fails(points):
    time, tosc = ramps(points)
    with pytest.raises(MeasureError, match="tosc never rises"):
        enable_window(time, tosc, supply)


@pytest.mark.parametrize("graze_in_steady", [True, False])
def test_a_lobe_grazing_zero_is_no_crossing(tmp_path, graze_in_steady):
    # one pulse dips 1 % across zero between two lobes, the other stops 1 % short of it
    across = lobes[:3] + [0.01] + lobes[4:]
    short = lobes[:3] + [-0.01] + lobes[4:]
    steady, first = (across, short) if graze_in_steady else (short, across)
    figures, _ = figures_of(wakeup_file(tmp_path / "wakeup.txt", shift=3e-12, steady_shape=steady, first_shape=first))
    assert figures["crossing_error_ps"] == pytest.approx(3.0, abs=0.05)
