import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import pulse_record, root, write
from model.waveform import MeasureError, read, resample


def small_file(path):
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    return write(path, time, {"out": np.array([0.0, -0.5, 0.25, 1.0]), "vddi": np.full(4, 1.2)})


def run(script, *arguments, directory=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(root / "model" / script), *arguments], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_columns_are_read_by_name(tmp_path):
    waveform = read(small_file(tmp_path / "wave.txt"), ["vddi", "out"])
    assert waveform.time == pytest.approx([0.0, 1e-12, 3e-12, 4e-12])
    assert waveform["out"] == pytest.approx([0.0, -0.5, 0.25, 1.0])
    assert waveform["vddi"] == pytest.approx([1.2] * 4)


def test_resample_is_linear_on_a_uniform_grid():
    grid, values = resample(np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, 0.0]), 0.5, 2.5, 0.5)
    assert grid == pytest.approx([0.5, 1.0, 1.5, 2.0, 2.5])
    assert values == pytest.approx([1.0, 2.0, 1.5, 1.0, 0.5])


def test_short_record_is_refused(tmp_path):
    waveform = read(small_file(tmp_path / "wave.txt"), ["out"])
    waveform.require(4e-12, "this test")
    with pytest.raises(MeasureError, match="is short"):
        waveform.require(5e-12, "this test")


@pytest.mark.parametrize("index, damage, message", [
    (-1, lambda line: " 5.0e-12 1.0", "truncated: its last line"),
    (2, lambda line: line + " 1.0", "garbled: line 3 has 4 fields"),
    (3, lambda line: line.replace("2.50000000e-01", "2.5O000000e-01"), "garbled: line 4 holds"),
    (3, lambda line: line.replace("2.50000000e-01", "nan"), "garbled: line 4 holds 'nan'"),
    (4, lambda line: line.replace("4.00000000e-12", "2.00000000e-12"), "time does not increase at line 5"),
    (0, lambda line: line.replace("out", "drv"), "has no column out"),
])
def test_bad_file_fails(tmp_path, index, damage, message):
    path = small_file(tmp_path / "wave.txt")
    lines = path.read_text().split("\n")
    lines[index] = damage(lines[index])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=message):
        read(path, ["out", "vddi"])


def test_single_sample_fails(tmp_path):
    path = small_file(tmp_path / "wave.txt")
    path.write_text("\n".join(path.read_text().split("\n")[:2]) + "\n")
    with pytest.raises(MeasureError, match="fewer than two samples"):
        read(path, ["out"])


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read(tmp_path / "empty.txt", ["out"])
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "absent.txt", ["out"])


def test_pulse_command_reads_signoff_dir(tmp_path, pulse_file):
    result = run("measure_pulse.py", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert sorted(names) == sorted(["peak_ghz", "bw10_ghz", "vpp_mv", "duration_ns", "psd_line_dbm_mhz",
                                    "peak_margin_ghz", "drv_pulses", "tosc_margin_ps", "stage_delay_ps",
                                    "drv_width_ps", "drv_rise_ps", "drv_fall_ps", "drv_high_v", "high_phase_ps",
                                    "low_phase_ps", "set_margin_ps", "clear_margin_ps", "osc_start_dip_v"])
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in result.stdout.splitlines())


def cut_last_line(path):
    path.write_text(path.read_text()[:-20])


def garble(path):
    lines = path.read_text().split("\n")
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines))


@pytest.mark.parametrize("script", ["measure_pulse.py", "measure_wakeup.py"])
@pytest.mark.parametrize("damage, message", [
    (cut_last_line, "is truncated"),
    (garble, "is garbled: line 1001"),
    (lambda path: path.unlink(), "is missing"),
])
def test_command_fails_on_a_damaged_file(tmp_path, script, damage, message):
    time, columns = pulse_record()
    columns["vgate"] = np.full_like(time, 0.4)
    path = write(tmp_path / "wave.txt", time, columns)
    damage(path)

    result = run(script, "--file", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_command_fails_on_a_missing_burst(tmp_path):
    time, columns = pulse_record()
    columns["out"] = 0.001 * np.sin(2 * np.pi * 6e9 * time)
    path = write(tmp_path / "pulse.txt", time, columns)

    result = run("measure_pulse.py", "--file", str(path))
    assert result.returncode != 0
    assert "missing burst" in result.stderr


def test_repeats_of_the_stop_time_are_dropped(tmp_path):
    path = small_file(tmp_path / "wave.txt")
    lines = path.read_text().split("\n")
    last = lines[-2]
    path.write_text("\n".join(lines[:-1] + [last.replace(last.split()[1], "9.0"), last]) + "\n")
    waveform = read(path, ["out"])
    assert np.all(np.diff(waveform.time) > 0)
    assert waveform.time.size == len(lines) - 2
    assert waveform["out"][-1] == pytest.approx(float(last.split()[1]))


def test_a_repeated_time_inside_the_record_fails(tmp_path):
    path = small_file(tmp_path / "wave.txt")
    lines = path.read_text().split("\n")
    lines.insert(3, lines[2])
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="time does not increase at line 4"):
        read(path, ["out"])
