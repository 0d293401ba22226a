import sys
from pathlib import Path

import numpy as np
import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

supply = 1.2
trig_rise = 100e-12


def time_grid(start, stop, step, corners=(), seed=1):
    # uneven steps between 0.5 and 1.5 times step, like a simulator's own time points
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * (stop - start) / step) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.union1d(np.append(time, stop), np.asarray(corners, dtype=float))


def trig_wave(time, edges, widths):
    value = np.zeros_like(time)
    for edge, width in zip(edges, np.broadcast_to(widths, len(edges))):
        rise = np.clip((time - edge) / trig_rise + 0.5, 0, 1)
        fall = np.clip((time - edge - width) / trig_rise + 0.5, 0, 1)
        value += supply * (rise - fall)
    return value


def trig_corners(edges, widths):
    corners = [edge + offset for edge, width in zip(edges, np.broadcast_to(widths, len(edges)))
               for offset in (-trig_rise / 2, trig_rise / 2, width - trig_rise / 2, width + trig_rise / 2)]
    return corners


def gaussian_burst(time, center, amplitude, frequency, sigma):
    delay = time - center
    return amplitude * np.exp(-delay ** 2 / (2 * sigma ** 2)) * np.cos(2 * np.pi * frequency * delay)


def square_wave(time, start, periods, frequency, duty, rise):
    period = 1 / frequency
    phase = time - start + rise / 2
    position = np.mod(phase, period)
    level = np.clip(np.minimum(position / rise, (duty * period + rise - position) / rise), 0, 1)
    inside = (phase >= 0) & (phase < (periods - 1) * period + duty * period + rise)
    return supply * np.where(inside, level, 0.0)


def square_corners(start, periods, frequency, duty, rise):
    period = 1 / frequency
    return [start - rise / 2 + n * period + offset for n in range(periods)
            for offset in (0, rise, duty * period, duty * period + rise)]


def write(path, time, columns):
    names = ["time", *columns]
    lines = ["".join(f" {name:<15}" for name in names)]
    table = np.column_stack([time, *columns.values()])
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse_record(amplitude=0.2, duty=0.3):
    edge, center = 1e-9, 1.6e-9
    drv_start, drv_periods, ring = 1.25e-9, 6, 3.2e9
    corners = trig_corners([edge], 2e-9) + square_corners(drv_start, drv_periods, ring, duty, 20e-12)
    time = time_grid(0, 4e-9, 1e-12, corners)
    return time, {
        "out": gaussian_burst(time, center, amplitude, 6.25e9, 0.12e-9),
        "trig": trig_wave(time, [edge], 2e-9),
        "drv": square_wave(time, drv_start, drv_periods, ring, duty, 20e-12),
        "vddi": supply - 0.002 * np.exp(-((time - center) / 0.3e-9) ** 2),
        "tosc": trig_wave(time, [1.15e-9], 0.4e-9),
        "osc": supply - square_wave(time, 1.2e-9, 2, 5e9, 0.5, 20e-12),
    }


@pytest.fixture
def pulse_file(tmp_path):
    time, columns = pulse_record()
    return write(tmp_path / "pulse.txt", time, columns)
