import re

import pytest

from conftest import root
from model import measure_pulse, trim_search

pulse_columns = ["out", "trig", "drv", "vddi", "tosc", "osc", "en", "n1", "n2", "s1"]


def written(text, name):
    return re.search(rf"(?m)^\s*wrdata {re.escape(name)} (.+)$", text).group(1).split()


def saved(text):
    lines = re.search(r"(?ms)^\.save (.+?)\n(?!\+)", text).group(1)
    return set(re.findall(r"v\(([^)]+)\)", lines))


def assigned(text):
    return dict(re.findall(r"(?m)^\s*let (\w+) = v\(([^)]+)\)$", text))


@pytest.mark.parametrize("bench", ["pulse.sp", "core_pulse.sp"])
def test_pulse_benches_write_the_measure_columns(bench):
    text = (root / "benches" / bench).read_text()
    assert written(text, "pulse.txt") == pulse_columns
    vectors = assigned(text)
    assert set(vectors) == set(pulse_columns)
    assert set(vectors.values()) == saved(text)


def test_trigger_bench_writes_the_measure_columns():
    text = (root / "benches" / "trigger.sp").read_text()
    assert written(text, "trigger_{$case}.txt") == measure_pulse.columns
    for case in ("reference", "slow", "short"):
        for name, vector in assigned(text).items():
            assert vector.replace("{$case}", case) in saved(text), name


def test_trim_search_runs_the_pulse_bench():
    assert written(trim_search.pulse_body(), "pulse.txt") == pulse_columns
    assert set(measure_pulse.columns) <= set(pulse_columns)
