import numpy as np
import pytest

from conftest import pulse_record, write
from model import measure_pulse, measure_range
from model.waveform import MeasureError, command, read


def range_file(tmp_path, **record):
    time, signals = pulse_record(**record)
    columns = {name: signals[name] for name in measure_range.columns}
    return write(tmp_path / "range.txt", time, columns)


def figures_of(path):
    return dict(measure_range.measure(read(path, measure_range.columns)))


def test_known_burst(tmp_path):
    # gaussian burst at 6.25 GHz, 0.2 V peak and 120 ps sigma, whose trough half a carrier period off the centre
    # is exp(-80 ** 2 / (2 * 120 ** 2)) of the peak
    figures = figures_of(range_file(tmp_path))
    assert figures["peak_ghz"] == pytest.approx(6.25, abs=0.02)
    assert figures["vpp_mv"] == pytest.approx(200 * (1 + np.exp(-80 ** 2 / (2 * 120 ** 2))), rel=0.01)
    # the envelope is over a tenth of the peak for 2 * 120 * sqrt(2 * ln 10) = 515 ps, less the carrier's last swing
    assert figures["duration_ns"] == pytest.approx(0.5, abs=0.03)


def test_same_figures_as_the_pulse_measure(tmp_path):
    path = range_file(tmp_path)
    waveform = read(path, measure_range.columns)
    start = measure_pulse.burst_start(waveform.time, waveform["trig"], 1.2)
    assert dict(measure_pulse.pulse_figures(waveform, start)) == figures_of(path)


@pytest.mark.parametrize("amplitude", [0.004, 0.0005])
def test_burst_under_the_presence_level_is_measured(tmp_path, amplitude):
    # the pulse measure refuses such a burst, the range measure gives the amplitude row its figure
    figures = figures_of(range_file(tmp_path, amplitude=amplitude))
    assert figures["vpp_mv"] == pytest.approx(1000 * amplitude * (1 + np.exp(-80 ** 2 / (2 * 120 ** 2))), rel=0.01)
    waveform = read(range_file(tmp_path, amplitude=amplitude), measure_range.columns)
    with pytest.raises(MeasureError, match="missing burst"):
        measure_pulse.pulse_figures(waveform, 1.0e-9)


@pytest.mark.parametrize("low, high", [(0.1, 0.2), (0.2, 0.1)])
def test_amplitude_follows_the_burst(tmp_path, low, high):
    small = figures_of(range_file(tmp_path, amplitude=low))["vpp_mv"]
    large = figures_of(range_file(tmp_path, amplitude=high))["vpp_mv"]
    assert large / small == pytest.approx(high / low, rel=0.01)


def test_missing_file_fails(tmp_path, capsys):
    assert command(measure_range.measure, measure_range.columns, "range.txt",
                   ["--file", str(tmp_path / "range.txt")]) == 1
    assert "missing" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path):
    path = range_file(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError, match="truncated"):
        figures_of(path)


def test_record_cut_inside_the_burst_fails(tmp_path):
    path = range_file(tmp_path)
    lines = path.read_text().split("\n")
    times = np.array([float(line.split()[0]) for line in lines[1:-1]])
    kept = int(np.searchsorted(times, 1.7e-9))
    path.write_text("\n".join(lines[:kept + 1]) + "\n")
    with pytest.raises(MeasureError, match="short"):
        figures_of(path)


@pytest.mark.parametrize("column", measure_range.columns)
def test_missing_column_fails(tmp_path, column):
    time, signals = pulse_record()
    columns = {name: signals[name] for name in measure_range.columns if name != column}
    path = write(tmp_path / "range.txt", time, columns)
    with pytest.raises(MeasureError, match=f"no column {column}"):
        figures_of(path)
