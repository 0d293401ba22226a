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

    # tosc falls at 1.75 ns, en at 1.52 ns; osc falls every 300 ps from 1.2 ns and rises 180 ps after each fall;
    # en rises 60 ps into osc's first low phase and falls 20 ps into its second; drv is high for 100 ps
    assert figures["drv_pulses"] == 1
    assert figures["drv_width_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["tosc_margin_ps"] == pytest.approx(230.0, abs=0.01)
    assert figures["stage_delay_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["peak_margin_ghz"] == pytest.approx(0.75, abs=0.01)
    assert figures["high_phase_ps"] == pytest.approx(120.0, abs=0.01)
    assert figures["low_phase_ps"] == pytest.approx(180.0, abs=0.01)
    assert figures["set_margin_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["clear_margin_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["osc_start_dip_v"] == pytest.approx(supply, abs=1e-4)


def test_ring_figures_follow_the_ring_period(tmp_path):
    # 240 ps: osc low for 144 ps and high for 96 ps of each period
    figures = figures_of(tmp_path, ring_period=240e-12, ring_periods=4)
    assert figures["stage_delay_ps"] == pytest.approx(40.0, abs=0.01)
    assert figures["high_phase_ps"] == pytest.approx(96.0, abs=0.01)
    assert figures["low_phase_ps"] == pytest.approx(144.0, abs=0.01)


def test_en_falling_after_tosc_gives_a_negative_margin(tmp_path):
    figures = figures_of(tmp_path, en=[(1.35e-9, 0.5e-9)])
    assert figures["tosc_margin_ps"] == pytest.approx(-100.0, abs=0.01)


@pytest.mark.parametrize("lows, high_phase, low_phase", [
    ([(1.2e-9, 140e-12), (1.5e-9, 170e-12), (1.8e-9, 180e-12)], 160.0, 140.0),
    ([(1.2e-9, 170e-12), (1.5e-9, 140e-12), (1.8e-9, 180e-12)], 130.0, 140.0),
    ([(1.2e-9, 200e-12), (1.5e-9, 200e-12), (1.8e-9, 200e-12)], 100.0, 200.0),
    # a short third low phase is none of the first two
    ([(1.2e-9, 170e-12), (1.5e-9, 160e-12), (1.8e-9, 60e-12)], 130.0, 160.0),
])
def test_osc_phases(tmp_path, lows, high_phase, low_phase):
    figures = figures_of(tmp_path, osc=lows)
    assert figures["high_phase_ps"] == pytest.approx(high_phase, abs=0.01)
    assert figures["low_phase_ps"] == pytest.approx(low_phase, abs=0.01)
    assert figures["stage_delay_ps"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("rise, margin", [
    (1.21e-9, 10.0),     # nearer osc's first fall at 1.2 ns
    (1.36e-9, 20.0),     # nearer osc's rise at 1.38 ns
    (1.17e-9, -30.0),    # before osc's first fall
    (1.42e-9, -40.0),    # while osc is high
])
def test_set_margin_is_signed_from_the_nearer_end(tmp_path, rise, margin):
    figures = figures_of(tmp_path, en=[(rise, 1.53e-9 - rise)])
    assert figures["set_margin_ps"] == pytest.approx(margin, abs=0.01)
    assert figures["clear_margin_ps"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("fall, margin", [
    (1.53e-9, 30.0),     # nearer osc's second fall at 1.5 ns
    (1.64e-9, 40.0),     # nearer osc's rise at 1.68 ns
    (1.45e-9, -50.0),    # while osc is high, before its second fall
    (1.72e-9, -40.0),    # while osc is high again
    (1.90e-9, -220.0),   # inside osc's third low phase, which is not the window
    (2.00e-9, -320.0),   # after osc's third rise at 1.98 ns
])
def test_clear_margin_is_signed_from_the_nearer_end(tmp_path, fall, margin):
    figures = figures_of(tmp_path, en=[(1.26e-9, fall - 1.26e-9)])
    assert figures["clear_margin_ps"] == pytest.approx(margin, abs=0.01)
    assert figures["set_margin_ps"] == pytest.approx(60.0, abs=0.01)


def test_second_low_phase_ends_after_tosc(tmp_path):
    # tosc falls at 1.65 ns, inside osc's second low phase, which the pull-up ends at 1.68 ns
    figures = figures_of(tmp_path, tosc=[(1.05e-9, 0.6e-9)], en=[(1.26e-9, 0.36e-9)])
    assert figures["clear_margin_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["low_phase_ps"] == pytest.approx(180.0, abs=0.01)
    assert figures["tosc_margin_ps"] == pytest.approx(30.0, abs=0.01)


def test_osc_that_stays_low_after_its_second_fall_fails(tmp_path):
    time, signals = pulse_record()
    signals["osc"][time >= 1.6e-9] = 0.0
    path = write(tmp_path / "pulse.txt", time, signals)
    with pytest.raises(MeasureError, match="osc does not rise after its second fall at 1.500 ns"):
        measure_pulse.measure(read(path, measure_pulse.columns))


@pytest.mark.parametrize("record, dip", [
    ({"dip": (1.08e-9, 0.3)}, 0.9),
    ({"dip": (1.08e-9, 0.6)}, 0.6),
    ({"dip": (1.00e-9, 0.3)}, supply),                                 # over before tosc rises
    ({"dip": (1.15e-9, 0.3)}, supply),                                 # after n1 falls at 1.1 ns
    ({"dip": (1.15e-9, 0.3), "n1": [(1.17e-9, 0.08e-9)]}, 0.9),        # before a later fall of n1
])
def test_osc_start_dip(tmp_path, record, dip):
    assert figures_of(tmp_path, **record)["osc_start_dip_v"] == pytest.approx(dip, abs=1e-4)


@pytest.mark.parametrize("n1", [[], [(0.5e-9, 0.2e-9)]])
def test_n1_that_never_falls_after_tosc_rises_fails(tmp_path, n1):
    with pytest.raises(MeasureError, match="n1 never falls through mid-supply after tosc rises"):
        figures_of(tmp_path, n1=n1)


def test_en_that_never_falls_fails(tmp_path):
    time, signals = pulse_record()
    signals["en"][time >= 1.3e-9] = supply
    path = write(tmp_path / "pulse.txt", time, signals)
    with pytest.raises(MeasureError, match="en does not fall after its rise at 1.260 ns"):
        measure_pulse.measure(read(path, measure_pulse.columns))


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


@pytest.mark.parametrize("column", ["n1", "n2"])
def test_garbled_ring_node_fails(tmp_path, column):
    time, signals = pulse_record()
    path = write(tmp_path / "pulse.txt", time, signals)
    lines = path.read_text().split("\n")
    fields = lines[1500].split()
    fields[list(signals).index(column) + 1] = "1.2000000e+0x"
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


@pytest.mark.parametrize("column", ["en", "osc", "tosc", "drv", "n1", "n2"])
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
