import numpy as np
import pytest

from conftest import en_pulses, pulse_record, supply, tosc_pulses, write
from model import measure_pulse
from model.waveform import MeasureError, read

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
def test_two_drv_pulses_give_the_first_width(tmp_path, first, second):
    figures = figures_of(tmp_path, drv=[(1.38e-9, first), (1.6e-9, second)])
    assert figures["drv_pulses"] == 2
    assert figures["drv_width_ps"] == pytest.approx(first * 1e12, abs=0.01)


@pytest.mark.parametrize("start, count, width", [
    (0.95e-9, 1, 100.0),
    (1.06e-9, 2, 40.0),
    (tosc_fall + 150e-12, 2, 100.0),
    (tosc_fall + 250e-12, 1, 100.0),
])
def test_drv_pulses_count_within_tosc_and_200_ps_after(tmp_path, start, count, width):
    figures = figures_of(tmp_path, drv=[(1.38e-9, 100e-12), (start, 40e-12)])
    assert figures["drv_pulses"] == count
    assert figures["drv_width_ps"] == pytest.approx(width, abs=0.01)


def test_no_drv_pulse_gives_no_width(tmp_path):
    figures = figures_of(tmp_path, drv=[])
    assert figures["drv_pulses"] == 0
    assert "drv_width_ps" not in figures


@pytest.mark.parametrize("record, message", [
    ({"en": [(1.9e-9, 0.2e-9)]}, "en never rises while tosc is high"),
    ({"en": []}, "en never rises while tosc is high"),
    ({"ring_start": 1.6e-9}, "osc falls 1 times while tosc is high"),
    ({"tosc": []}, "tosc never rises"),
])
def test_missing_edges_fail(tmp_path, record, message):
    with pytest.raises(MeasureError, match=message):
        figures_of(tmp_path, **record)


@pytest.mark.parametrize("column", ["en", "osc", "tosc", "drv"])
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
