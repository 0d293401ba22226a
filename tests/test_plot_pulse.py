import subprocess
import sys

import pytest

from conftest import pulse_record, root, write


def plot(tmp_path, signals, time):
    source = write(tmp_path / "pulse.txt", time, signals)
    return subprocess.run([sys.executable, str(root / "model" / "plot_pulse.py"), str(source),
                           str(tmp_path / "pulse.png")], capture_output=True, text=True, timeout=120)


def test_plot_is_written(tmp_path):
    time, signals = pulse_record()
    result = plot(tmp_path, signals, time)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "pulse.png").stat().st_size > 0


@pytest.mark.parametrize("name", ["n1", "s1"])
def test_plot_without_a_node_fails(tmp_path, name):
    time, signals = pulse_record()
    del signals[name]
    result = plot(tmp_path, signals, time)
    assert result.returncode != 0
    assert f"has no column {name}" in result.stderr
    assert not (tmp_path / "pulse.png").exists()
