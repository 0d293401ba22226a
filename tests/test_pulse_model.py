import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import gaussian_burst, root
from model import pulse_model
from model.waveform import MeasureError, read

cases = root / "tests" / "cases"


def flat_response(gain):
    frequency = np.linspace(0, pulse_model.ac_stop, 101)
    return frequency, np.full(frequency.size, gain, dtype=complex)


def square_pulse(time, start, width):
    return np.where((time >= start) & (time < start + width), 1.0, 0.0)


def test_truncated_core_record_fails():
    with pytest.raises(MeasureError, match="truncated"):
        read(cases / "core_truncated.txt", pulse_model.core_columns)


def test_truncated_filter_table_fails():
    with pytest.raises(MeasureError, match="filter_truncated.txt is truncated"):
        pulse_model.read_table(cases / "filter_truncated.txt", "frequency", pulse_model.filter_columns)


def test_flat_response_scales_the_pulse():
    time = np.arange(0, 3e-9, 1e-12)
    drv = gaussian_burst(time, 1e-9, 0.5, 6e9, 0.1e-9)
    _, whole = pulse_model.filtered(time, drv, flat_response(1.0))
    _, half = pulse_model.filtered(time, drv, flat_response(0.5))
    assert pulse_model.peak_to_peak(whole) == pytest.approx(pulse_model.peak_to_peak(drv), rel=2e-3)
    assert pulse_model.peak_to_peak(half) == pytest.approx(pulse_model.peak_to_peak(whole) / 2, rel=1e-9)


def test_response_short_of_the_sampling_fails():
    frequency = np.linspace(0, 100e9, 11)
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="ac run stops at 100 GHz"):
        pulse_model.filtered(time, np.zeros_like(time), (frequency, np.ones(11, dtype=complex)))


def test_jitter_adds_over_transitions_in_quadrature():
    rates = np.full(9, 40e9)
    assert pulse_model.accumulated_jitter(200e-6, rates) == pytest.approx(3 * 200e-6 / 40e9)


def test_stretched_pulse_is_wider_by_the_delay():
    time = np.arange(0, 1e-9, 1e-13)
    drv = square_pulse(time, 0.3e-9, 0.1e-9)
    wider = pulse_model.stretched(time, drv, 0.35e-9, 2e-12)
    assert np.sum(wider - drv) * 1e-13 == pytest.approx(2e-12, rel=0.01)


def test_wiring_of_the_extracted_core():
    netlist = "\n".join([".subckt core tosc vctrl drv vdd vss", "X1 n2 n1 xring_vr vdd sg13_lv_pmos w=2u",
                         "Cw1 n2 vss 2.5e-14", "Cw2 n1 n2 12f", "Cw3 osc vss 1e-14", ".ends core",
                         "C9 n2 vss 1p"])
    assert pulse_model.wiring_capacitance(netlist, "n2") == pytest.approx(37e-15)
    assert pulse_model.wiring_capacitance(netlist, "n1") == pytest.approx(12e-15)


def test_window_maximum_keeps_to_its_band():
    centers = pulse_model.window_centers()
    psd = np.where(centers < 3e9, -30.0, -50.0)
    psd[np.argmin(np.abs(centers - 6.4e9))] = -45.0
    assert centers[0] == pytest.approx(0.96e9) and centers[-1] == pytest.approx(10.6e9)
    assert pulse_model.band_peak(centers, psd, pulse_model.psd_band) == -45.0
    assert pulse_model.band_peak(centers, psd, pulse_model.gps_band) == -30.0


def test_outside_signoff_the_bench_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, str(root / "model" / "pulse_model.py")], cwd=root, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "run it as a command bench" in done.stderr


def test_thinned_replay_stays_within_its_tolerance():
    time = np.arange(0, 1e-9, 2e-12)
    values = 1.2 / (1 + np.exp(-(time - 0.3e-9) / 20e-12)) - 1.2 / (1 + np.exp(-(time - 0.8e-9) / 30e-12))
    kept_time, kept = pulse_model.thinned(time, values, 1e-3)
    assert kept_time.size < time.size / 4
    assert kept_time[0] == time[0] and kept_time[-1] == time[-1]
    assert np.abs(np.interp(time, kept_time, kept) - values).max() <= 1e-3


def test_ring_replica_takes_its_sizes_from_the_ring():
    ring = (root / "netlist" / "ring.spice").read_text().splitlines()
    for line in pulse_model.ring_devices("xm4", "xrosc2", "xrosc3"):
        drawn = next(entry for entry in ring if entry.startswith(line.split()[0] + " "))
        assert drawn.split(";")[0].split() == line.split()


def test_ring_replica_without_a_device_fails():
    with pytest.raises(MeasureError, match="xnothing"):
        pulse_model.ring_devices("xm4", "xnothing")


def test_noise_deck_uses_the_ring_header(monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_TRIM", "0")):
        monkeypatch.setenv(name, value)
    deck = pulse_model.noise_deck(50e-15)
    assert "xheader vctrl vr vdd vss ring_header" in deck.splitlines()
    assert not any(line.startswith(("xm6 ", "xrg ", "xcg ")) for line in deck.splitlines())
