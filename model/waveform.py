import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, path, time, columns):
        self.path = path
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]

    def require(self, stop, purpose):
        end = self.time[-1]
        if end < stop:
            raise MeasureError(
                f"{self.path} is short: the record ends at {end * 1e9:.3f} ns "
                f"but {purpose} needs it to reach {stop * 1e9:.3f} ns")


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"waveform file {path} is empty")

    lines = text.split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path} does not start with a header naming time first "
                           "(write it with wr_singlescale and wr_vecnames)")
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name} (header: {' '.join(header)})")

    # a complete wrdata file ends with a newline, so anything after the last one was cut
    if lines[-1].strip():
        raise MeasureError(f"{path} is truncated: its last line ({len(lines)}) is cut short")
    body = lines[1:-1]
    if len(body) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")

    rows = [line.split() for line in body]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} is garbled: line {number} has {len(fields)} fields, "
                               f"the header names {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        table = None
    if table is None or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} is garbled: {first_bad_field(rows)}")

    # ngspice can write the stop time more than once when a breakpoint falls on it; those repeats are dropped
    repeats = 0
    while repeats + 2 < len(table) and table[-repeats - 2, 0] == table[-1, 0]:
        repeats += 1
    if repeats:
        table = table[:-repeats]

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path} is truncated or spliced: time does not increase at line {number}")

    columns = {name: table[:, header.index(name)] for name in names}
    return Waveform(path, time, columns)


def first_bad_field(rows):
    for number, fields in enumerate(rows, start=2):
        for field in fields:
            if not is_finite_number(field):
                return f"line {number} holds {field!r}, not a finite number"
    return "a field is not a number"


def is_finite_number(field):
    try:
        return bool(np.isfinite(float(field)))
    except ValueError:
        return False


def resample(time, values, start, stop, step):
    count = int(np.floor((stop - start) / step)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def default_path(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def command(measure, names, default_name, arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", type=Path, default=default_path(default_name))
    options = parser.parse_args(arguments)
    try:
        with np.errstate(all="ignore"):
            figures = measure(read(options.file, names))
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number ({value})")
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0
