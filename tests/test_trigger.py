import numpy as np
import pytest

from conftest import (gaussian_burst, n1_lows, n2_lows, pulses_corners, pulses_wave, ring_lows, square_corners,
                      square_wave, supply, time_grid, trig_corners, trig_wave, write)
from model import measure_trigger

high, low = 2e-9, 1.5e-9
first_edge = 1e-9


def record(path, edges, amplitude=0.2, carrier=6.25e9, width=high, stop=None):
    """Bursts into 50 ohm with their trig, tosc, osc, n1, n2 and en, one for each trig edge."""
    stop = stop if stop is not None else edges[-1] + 4e-9
    delay = 200e-12 / 6
    osc = [low for edge in edges for low in ring_lows(edge + 0.2e-9, 200e-12, 2)]
    n1 = [low for edge in edges for low in n1_lows(ring_lows(edge + 0.2e-9, 200e-12, 2), delay)]
    n2 = [low for edge in edges for low in n2_lows(edge + 0.1e-9, ring_lows(edge + 0.2e-9, 200e-12, 2), delay)]
    corners = trig_corners(edges, width) + sum((pulses_corners(lows, 20e-12) for lows in (osc, n1, n2)), [])
    for edge in edges:
        corners += trig_corners([edge + 0.1e-9], 0.45e-9) + square_corners(edge + 0.3e-9, 1, 5e9, 0.5, 20e-12)
    time = time_grid(0, stop, 1e-12, [corner for corner in corners if 0 < corner < stop])
    out = sum(gaussian_burst(time, edge + 0.6e-9, amplitude, carrier, 0.12e-9) for edge in edges)
    return write(path, time, {
        "out": out,
        "trig": trig_wave(time, edges, width),
        "drv": sum(square_wave(time, edge + 0.3e-9, 1, 5e9, 0.5, 20e-12) for edge in edges),
        "vddi": np.full_like(time, supply),
        "tosc": trig_wave(time, [edge + 0.1e-9 for edge in edges], 0.45e-9),
        "osc": supply - pulses_wave(time, osc, 20e-12),
        "en": trig_wave(time, [edge + 0.25e-9 for edge in edges], 0.2e-9),
        "n1": supply - pulses_wave(time, n1, 20e-12),
        "n2": supply - pulses_wave(time, n2, 20e-12),
    })


def cases(directory, slow=None, short=None, short_edges=(first_edge, first_edge + high + low)):
    record(directory / "trigger_reference.txt", [first_edge])
    record(directory / "trigger_slow.txt", [first_edge], **(slow or {"amplitude": 0.192}))
    record(directory / "trigger_short.txt", list(short_edges), **(short or {}))
    return directory


def figures(capsys, directory):
    status = measure_trigger.main(["--dir", str(directory)])
    captured = capsys.readouterr()
    values = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in values.items()}, captured.err


def test_known_answer(tmp_path, capsys):
    status, values, _ = figures(capsys, cases(tmp_path))
    assert status == 0
    assert values["vpp_change_pct"] == pytest.approx(4.0, abs=0.01)
    assert values["peak_shift_ghz"] == pytest.approx(0.0, abs=0.01)
    assert values["high_time_ns_short"] == pytest.approx(high * 1e9, abs=0.01)
    assert values["low_time_ns_short"] == pytest.approx(low * 1e9, abs=0.01)
    assert values["vpp_mv_short_second"] == pytest.approx(values["vpp_mv_reference"], rel=1e-3)
    for case in ["reference", "slow", "short_first", "short_second"]:
        assert f"peak_ghz_{case}" in values and f"drv_pulses_{case}" in values
        # osc low for 120 ps from each fall, 200 ps apart; en rises 50 ps into the first low phase and falls
        # 50 ps into the second
        assert values[f"high_phase_ps_{case}"] == pytest.approx(80.0, abs=0.01)
        assert values[f"low_phase_ps_{case}"] == pytest.approx(120.0, abs=0.01)
        assert values[f"set_margin_ps_{case}"] == pytest.approx(50.0, abs=0.01)
        assert values[f"clear_margin_ps_{case}"] == pytest.approx(50.0, abs=0.01)
        assert values[f"osc_start_dip_v_{case}"] == pytest.approx(supply, abs=1e-4)


def test_worst_is_taken_in_either_order():
    reference = {"peak_ghz": 6.0, "vpp_mv": 200.0}
    far_peak = {"peak_ghz": 6.08, "vpp_mv": 198.0}
    far_vpp = {"peak_ghz": 5.99, "vpp_mv": 190.0}
    assert measure_trigger.shifts(reference, [far_peak, far_vpp]) == pytest.approx((0.08, 5.0))
    assert measure_trigger.shifts(reference, [far_vpp, far_peak]) == pytest.approx((0.08, 5.0))


@pytest.mark.parametrize("case", measure_trigger.cases)
def test_missing_case_fails(tmp_path, capsys, case):
    cases(tmp_path)
    (tmp_path / f"trigger_{case}.txt").unlink()
    status, values, error = figures(capsys, tmp_path)
    assert status == 1 and not values
    assert f"trigger_{case}.txt is missing" in error


@pytest.mark.parametrize("slow, short, name, value, message", [
    ({"carrier": 6.40e9}, {}, "peak_shift_ghz", 0.15, "the peak moves 0.1"),
    ({"carrier": 6.10e9}, {}, "peak_shift_ghz", 0.15, "the peak moves 0.1"),
    ({"amplitude": 0.212}, {}, "vpp_change_pct", 6.0, "vpp changes 6.00 %"),
    ({"amplitude": 0.188}, {}, "vpp_change_pct", 6.0, "vpp changes 6.00 %"),
    ({"amplitude": 0.2}, {"carrier": 6.12e9}, "peak_shift_short_ghz", 0.13, "the peak moves 0.1"),
    ({"amplitude": 0.2}, {"amplitude": 0.188}, "vpp_change_short_pct", 6.0, "vpp changes 6.00 %"),
])
def test_a_burst_that_moves_from_the_reference_fails(tmp_path, capsys, slow, short, name, value, message):
    status, values, error = figures(capsys, cases(tmp_path, slow=slow, short=short))
    assert status == 1
    assert values[name] == pytest.approx(value, abs=0.005 if "peak" in name else 0.01)
    assert len(error.splitlines()) == 1
    assert message in error
    assert ("with minimum times" if "short" in name else "with slow edges") in error


@pytest.mark.parametrize("slow", [{"carrier": 6.34e9}, {"carrier": 6.16e9}, {"amplitude": 0.2098},
                                  {"amplitude": 0.1902}])
def test_a_burst_inside_the_bounds_passes(tmp_path, capsys, slow):
    status, values, error = figures(capsys, cases(tmp_path, slow=slow))
    assert status == 0, error
    assert values["peak_shift_ghz"] < 0.1 and values["vpp_change_pct"] < 5


def test_garbled_case_fails(tmp_path, capsys):
    cases(tmp_path)
    path = tmp_path / "trigger_reference.txt"
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace(lines[40].split()[1], "garbage", 1)
    path.write_text("\n".join(lines))
    status, values, error = figures(capsys, tmp_path)
    assert status == 1 and not values
    assert "garbled" in error


@pytest.mark.parametrize("case", measure_trigger.cases)
def test_case_without_n1_fails(tmp_path, capsys, case):
    cases(tmp_path)
    path = tmp_path / f"trigger_{case}.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("n1")
    path.write_text("".join(" ".join(fields[:column] + fields[column + 1:]) + "\n" for fields in lines))
    status, values, error = figures(capsys, tmp_path)
    assert status == 1 and not values
    assert f"trigger_{case}.txt has no column n1" in error


def test_short_case_without_second_trigger_fails(tmp_path, capsys):
    status, values, error = figures(capsys, cases(tmp_path, short_edges=(first_edge,)))
    assert status == 1 and not values
    assert "1 trig pulses" in error
