import numpy as np
import pytest

from conftest import en_pulses, pulse_record, supply, tosc_pulses, write
from model import measure_pulse
from model.waveform import MeasureError, command, read

tosc_fall = sum(tosc_pulses[0])


def figures_of(tmp_path, columns=measure_pulse.columns, **record):
    time, signals = pulse_record(**record)
    path = write(tmp_path / "pulse.txt", time, signals)
    return dict(measure_pulse.measure(read(path, columns)))


def test_known_figures(tmp_path):
    figures = figures_of(tmp_path)

    # tosc falls at 1.75 ns, en at 1.52 ns; osc falls every 300 ps; drv is high for 100 ps;
    # en's fall lies 20 ps into osc's second low phase
    assert figures["drv_pulses"] == 1
    assert figures["drv_width_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["tosc_margin_ps"] == pytest.approx(230.0, abs=0.01)
    assert figures["stage_delay_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["peak_margin_ghz"] == pytest.approx(0.75, abs=0.01)
    assert figures["en_margin_ps"] == pytest.approx(20.0, abs=0.01)


def test_stage_delay_follows_the_ring_period(tmp_path):
    figures = figures_of(tmp_path, ring_period=240e-12, ring_periods=4)
    assert figures["stage_delay_ps"] == pytest.approx(40.0, abs=0.01)


def test_en_falling_after_tosc_gives_a_negative_margin(tmp_path):
    figures = figures_of(tmp_path, en=[(1.35e-9, 0.5e-9)])
    assert figures["tosc_margin_ps"] == pytest.approx(-100.0, abs=0.01)


@pytest.mark.parametrize("en, margin", [
    ((1.21e-9, 0.31e-9), 10.0),     # the rise nearer osc's edge
    ((1.26e-9, 0.38e-9), 10.0),     # the fall nearer, 10 ps before osc's next rise
    ((1.26e-9, 0.21e-9), -30.0),    # the fall while osc is high
    ((1.40e-9, 0.12e-9), -50.0),    # the rise while osc is high
])
def test_en_margin_is_the_nearer_edge(tmp_path, en, margin):
    figures = figures_of(tmp_path, en=[en])
    assert figures["en_margin_ps"] == pytest.approx(margin, abs=0.01)


def test_en_falling_after_the_last_low_phase_of_osc_is_negative():
    time = np.linspace(0, 3e-9, 3001)
    osc = np.where((time >= 1.0e-9) & (time < 1.2e-9), 0.0, supply)
    margin = measure_pulse.enable_margin(time, osc, (1.1e-9, 1.5e-9), supply)
    assert margin == pytest.approx(-300e-12, abs=2e-12)


def test_en_margin_without_a_low_osc_fails():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(MeasureError, match="osc never falls"):
        measure_pulse.enable_margin(time, np.full_like(time, supply), (1.1e-9, 1.5e-9), supply)


@pytest.mark.parametrize("carrier, margin", [(5.8e9, 0.3), (6.6e9, 0.4), (5.2e9, -0.3), (7.3e9, -0.3)])
def test_peak_margin_is_taken_from_the_nearer_limit(tmp_path, carrier, margin):
    figures = figures_of(tmp_path, carrier=carrier)
    assert figures["peak_ghz"] == pytest.approx(carrier / 1e9, abs=0.01)
    assert figures["peak_margin_ghz"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("peak, margin", [(5.8e9, 0.3e9), (6.6e9, 0.4e9), (7.3e9, -0.3e9), (5.2e9, -0.3e9)])
def test_peak_margin_by_hand(peak, margin):
    assert measure_pulse.peak_margin(peak) == pytest.approx(margin, abs=1e3)


@pytest.mark.parametrize("first, second", [(100e-12, 60e-12), (60e-12, 100e-12)])
def test_two_drv_pulses_fail(tmp_path, first, second):
    with pytest.raises(MeasureError, match="drv makes 2 pulses"):
        figures_of(tmp_path, drv=[(1.38e-9, first), (1.6e-9, second)])


@pytest.mark.parametrize("start, count", [
    (0.95e-9, 1),
    (1.06e-9, 2),
    (tosc_fall + 150e-12, 2),
    (tosc_fall + 250e-12, 1),
])
def test_drv_pulses_count_within_tosc_and_200_ps_after(tmp_path, start, count):
    record = {"drv": [(1.38e-9, 100e-12), (start, 40e-12)]}
    if count == 1:
        assert figures_of(tmp_path, **record)["drv_width_ps"] == pytest.approx(100.0, abs=0.01)
    else:
        with pytest.raises(MeasureError, match=f"drv makes {count} pulses"):
            figures_of(tmp_path, **record)


def test_no_drv_pulse_fails(tmp_path):
    with pytest.raises(MeasureError, match="drv makes 0 pulses"):
        figures_of(tmp_path, drv=[])


def test_filter_ringing_without_a_drv_pulse_fails(tmp_path):
    # 14 mV of ringing at 6.25 GHz on out clears the presence check and peaks where a burst would
    time, signals = pulse_record(drv=[])
    signals["out"] = 0.007 * np.sin(2 * np.pi * 6.25e9 * time) * np.exp(-((time - 1.6e-9) / 0.3e-9) ** 2)
    path = write(tmp_path / "pulse.txt", time, signals)
    assert measure_pulse.pulse_figures(read(path, measure_pulse.columns), 1.0e-9)[0][1] == pytest.approx(6.25, abs=0.01)
    assert command(measure_pulse.measure, measure_pulse.columns, "pulse.txt", ["--file", str(path)]) == 1
    with pytest.raises(MeasureError, match="drv makes 0 pulses"):
        measure_pulse.measure(read(path, measure_pulse.columns))


def drv_trapezoid(time, start, rise, top, fall, low, high):
    """DRV from low to high over rise from start, high for top, then back to low over fall."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - rise - top) / fall, 0, 1)
    return low + (high - low) * (up - down)


@pytest.mark.parametrize("rise, fall", [(40e-12, 60e-12), (60e-12, 40e-12)])
def test_drv_edges_are_taken_on_the_pulse_own_excursion(tmp_path, rise, fall):
    # from 50 mV to 1.0 V, so levels taken against 0 V and the supply would miss by ps or not be reached
    time, signals = pulse_record()
    signals["drv"] = drv_trapezoid(time, 1.33e-9, rise, 60e-12, fall, 0.05, 1.0)
    path = write(tmp_path / "pulse.txt", time, signals)
    figures = dict(measure_pulse.measure(read(path, measure_pulse.columns)))
    assert figures["drv_rise_ps"] == pytest.approx(0.8 * rise * 1e12, abs=0.3)
    assert figures["drv_fall_ps"] == pytest.approx(0.8 * fall * 1e12, abs=0.3)
    assert figures["drv_high_v"] == pytest.approx(1.0, abs=1e-4)


def test_drv_edges_of_the_default_pulse(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["drv_rise_ps"] == pytest.approx(16.0, abs=0.3)
    assert figures["drv_fall_ps"] == pytest.approx(16.0, abs=0.3)
    assert figures["drv_high_v"] == pytest.approx(supply, abs=1e-4)


def test_drv_edges_from_the_baseline_before_the_pulse():
    # a step at 1.0 ns lies before tosc's rise at 1.1 ns, so the baseline is 0.2 V, not 0 V
    time = np.linspace(0, 3e-9, 3001)
    drv = 0.2 * (time >= 1.0e-9) + drv_trapezoid(time, 1.5e-9, 100e-12, 100e-12, 50e-12, 0.0, 1.0)
    rise, fall, top = measure_pulse.drv_edges(time, drv, (1.55e-9, 1.72e-9), 1.1e-9)
    assert (rise, fall, top) == pytest.approx((80e-12, 40e-12, 1.2), abs=0.5e-12)


def test_drv_that_does_not_fall_back_fails():
    time = np.linspace(0, 3e-9, 3001)
    drv = drv_trapezoid(time, 1.5e-9, 100e-12, 100e-12, 50e-12, 0.0, 1.0) + 0.5 * (time >= 1.7e-9)
    with pytest.raises(MeasureError, match="drv does not fall"):
        measure_pulse.drv_edges(time, drv, (1.55e-9, 1.72e-9), 1.1e-9)


def test_enable_delays_of_the_default_record(tmp_path):
    # osc falls at 1.2 ns and td is 50 ps; en rises at 1.26 ns, and falls at 1.52 ns, after n2's second rise at 1.45 ns
    figures = figures_of(tmp_path)
    assert figures["set_delay_td"] == pytest.approx(1.2, abs=0.01)
    assert figures["clear_delay_td"] == pytest.approx(1.4, abs=0.01)


@pytest.mark.parametrize("en, set_delay, clear_delay", [
    ((1.17e-9, 0.30e-9), -0.6, 0.4),    # en rises before osc falls, and falls before n2's second rise
    ((1.29e-9, 0.33e-9), 1.8, 3.4),
    ((1.22e-9, 0.20e-9), 0.4, -0.6),
])
def test_enable_delays_are_signed(tmp_path, en, set_delay, clear_delay):
    figures = figures_of(tmp_path, en=[en])
    assert figures["set_delay_td"] == pytest.approx(set_delay, abs=0.01)
    assert figures["clear_delay_td"] == pytest.approx(clear_delay, abs=0.01)


def test_enable_delays_scale_with_the_stage_delay(tmp_path):
    # td of 40 ps: osc falls at 1.2 ns, n2 rises for the second time at 1.4 ns
    figures = figures_of(tmp_path, ring_period=240e-12, ring_periods=4, en=[(1.24e-9, 0.24e-9)])
    assert figures["set_delay_td"] == pytest.approx(1.0, abs=0.01)
    assert figures["clear_delay_td"] == pytest.approx(2.0, abs=0.01)


def test_clear_delay_follows_n2(tmp_path):
    # n2's second rise moved 30 ps later, to 1.48 ns, and its first rise left where it was
    lows = [(1.05e-9, 0.10e-9), (1.30e-9, 0.18e-9), (1.60e-9, 0.15e-9)]
    figures = figures_of(tmp_path, n2=lows)
    assert figures["clear_delay_td"] == pytest.approx(0.8, abs=0.01)
    assert figures["set_delay_td"] == pytest.approx(1.2, abs=0.01)


def test_n2_that_rises_once_fails(tmp_path):
    with pytest.raises(MeasureError, match="n2 rises 1 times after tosc rises"):
        figures_of(tmp_path, n2=[(1.05e-9, 0.10e-9)])


def test_n2_held_high_fails(tmp_path):
    with pytest.raises(MeasureError, match="n2 rises 0 times"):
        figures_of(tmp_path, n2=[])


def test_garbled_n2_fails(tmp_path):
    time, signals = pulse_record()
    path = write(tmp_path / "pulse.txt", time, signals)
    lines = path.read_text().split("\n")
    fields = lines[1500].split()
    fields[list(signals).index("n2") + 1] = "1.2000000e+0x"
    lines[1500] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="is garbled: line 1501 holds '1.2000000e\\+0x'"):
        read(path, measure_pulse.columns)


@pytest.mark.parametrize("record, message", [
    ({"en": [(1.9e-9, 0.2e-9)]}, "en never rises while tosc is high"),
    ({"en": []}, "en never rises while tosc is high"),
    ({"ring_start": 1.6e-9}, "osc falls 1 times while tosc is high"),
    ({"tosc": []}, "tosc never rises"),
])
def test_missing_edges_fail(tmp_path, record, message):
    with pytest.raises(MeasureError, match=message):
        figures_of(tmp_path, **record)


@pytest.mark.parametrize("column", ["en", "osc", "tosc", "drv", "n2"])
def test_missing_column_fails(tmp_path, column):
    time, signals = pulse_record()
    del signals[column]
    path = write(tmp_path / "pulse.txt", time, signals)
    with pytest.raises(MeasureError, match=f"has no column {column}"):
        read(path, measure_pulse.columns)


def test_tosc_high_to_the_end_fails(tmp_path):
    time, signals = pulse_record()
    signals["tosc"] = supply * np.clip((time - 1.05e-9) / 100e-12 + 0.5, 0, 1)
    path = write(tmp_path / "pulse.txt", time, signals)
    with pytest.raises(MeasureError, match="does not fall before the record ends"):
        measure_pulse.measure(read(path, measure_pulse.columns))


def test_truncated_file_fails(tmp_path):
    time, signals = pulse_record()
    path = write(tmp_path / "pulse.txt", time, signals)
    path.write_text(path.read_text()[:-30])
    with pytest.raises(MeasureError, match="is truncated"):
        read(path, measure_pulse.columns)


def test_en_pulse_is_the_one_inside_tosc(tmp_path):
    # an en pulse before tosc rises does not set the margin
    figures = figures_of(tmp_path, en=[(0.5e-9, 0.2e-9), *en_pulses])
    assert figures["tosc_margin_ps"] == pytest.approx(230.0, abs=0.01)
