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
    # corners computed two ways for one instant would print alike and look like a step back in time
    return np.union1d(np.append(time, stop), np.round(np.asarray(corners, dtype=float), 15))


def trig_wave(time, edges, widths, rise=trig_rise):
    value = np.zeros_like(time)
    for edge, width in zip(edges, np.broadcast_to(widths, len(edges))):
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - width) / rise + 0.5, 0, 1)
        value += supply * (up - down)
    return value


def trig_corners(edges, widths, rise=trig_rise):
    corners = [edge + offset for edge, width in zip(edges, np.broadcast_to(widths, len(edges)))
               for offset in (-rise / 2, rise / 2, width - rise / 2, width + rise / 2)]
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


def pulses_wave(time, pulses, rise):
    return trig_wave(time, [start for start, _ in pulses], [width for _, width in pulses], rise)


def pulses_corners(pulses, rise):
    return trig_corners([start for start, _ in pulses], [width for _, width in pulses], rise)


# one burst, each pulse as (start, width) timed at mid-supply
trig_pulses = [(1.0e-9, 2.0e-9)]
tosc_pulses = [(1.05e-9, 0.7e-9)]
# osc falls every 300 ps from 1.2 ns and stays low for 180 ps of each period, so it is high for 120 ps
ring_start, ring_period, low_share = 1.2e-9, 300e-12, 0.6
# en rises 60 ps into osc's first low phase and falls 20 ps into its second
en_pulses = [(1.26e-9, 0.26e-9)]
drv_pulses = [(1.38e-9, 100e-12)]


def ring_lows(ring_start=ring_start, ring_period=ring_period, ring_periods=3):
    return [(ring_start + index * ring_period, low_share * ring_period) for index in range(ring_periods)]


def n1_lows(lows, delay):
    """n1 falls at the release, two stage delays before osc's first fall, then follows osc inverted one stage
    delay later, and stays high after osc's last low phase."""
    first = [(lows[0][0] - 2 * delay, 3 * delay)]
    return first + [(start + width + delay, following - start - width)
                    for (start, width), (following, _) in zip(lows[:-1], lows[1:])]


def n2_lows(tosc_rise, lows, delay):
    """n2 falls at tosc's rise and rises one stage delay before osc's first fall, then follows osc two stage
    delays later."""
    return [(tosc_rise, lows[0][0] - delay - tosc_rise)] + [(start + 2 * delay, width) for start, width in lows]


def dip_wave(time, center, depth, half_width=30e-12):
    return depth * np.clip(1 - np.abs(time - center) / half_width, 0, 1)


def pulse_record(amplitude=0.2, carrier=6.25e9, tosc=tosc_pulses, en=en_pulses, drv=drv_pulses,
                 ring_start=ring_start, ring_period=ring_period, ring_periods=3, osc=None, n1=None, n2=None,
                 dip=None):
    """A burst at the carrier. osc's low phases are given as (start, width), by default one every ring period from
    ring_start; n1 and n2 follow them one and two stage delays later. dip is a triangular sag of osc as (center,
    depth)."""
    center = 1.6e-9
    delay = ring_period / 6
    osc = osc if osc is not None else ring_lows(ring_start, ring_period, ring_periods)
    n1 = n1 if n1 is not None else n1_lows(osc, delay)
    n2 = n2 if n2 is not None else n2_lows(tosc_pulses[0][0], osc, delay)
    edges = {"trig": (trig_pulses, trig_rise), "tosc": (tosc, trig_rise), "en": (en, 30e-12), "drv": (drv, 20e-12),
             "osc": (osc, 20e-12), "n1": (n1, 20e-12), "n2": (n2, 20e-12)}
    corners = [corner for pulses, rise in edges.values() for corner in pulses_corners(pulses, rise)]
    if dip is not None:
        corners += [dip[0] - 30e-12, dip[0], dip[0] + 30e-12]
    time = time_grid(0, 4e-9, 1e-12, corners)

    columns = {name: pulses_wave(time, pulses, rise) for name, (pulses, rise) in edges.items()}
    columns["out"] = gaussian_burst(time, center, amplitude, carrier, 0.12e-9)
    columns["vddi"] = supply - 0.002 * np.exp(-((time - center) / 0.3e-9) ** 2)
    for name in ("osc", "n1", "n2"):
        columns[name] = supply - columns[name]
    if dip is not None:
        columns["osc"] -= dip_wave(time, *dip)

    # stage one inverts osc while en is high
    columns["s1"] = supply - columns["osc"] * columns["en"] / supply
    return time, columns


@pytest.fixture
def pulse_file(tmp_path):
    time, columns = pulse_record()
    return write(tmp_path / "pulse.txt", time, columns)
