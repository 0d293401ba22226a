import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure_pulse import burst_start, pulse_figures
from model.waveform import command


def measure(waveform):
    # a missing burst is judged by the amplitude row here, not refused as it is by the pulse measure
    supply = np.median(waveform["vddi"])
    start = burst_start(waveform.time, waveform["trig"], supply)
    return pulse_figures(waveform, start, presence=0.0)


columns = ["out", "trig", "vddi"]

if __name__ == "__main__":
    sys.exit(command(measure, columns, "range.txt"))
