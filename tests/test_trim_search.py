import csv
import random
import re
import shutil
import subprocess

import pytest

from conftest import pulse_record, root, write
from model import measure_pulse, trim_search, trim_table
from model.trim_search import SimulationError, best_rejected, choose, monotonic_span, rejections, vctrl_points
from model.waveform import read


def point(vctrl=0.5, code=1, peak=6.3, **figures):
    values = {"vctrl": vctrl, "code": code, "peak_ghz": peak, "peak_margin_ghz": min(peak - 5.5, 7.0 - peak),
              "bw10_ghz": 5.0, "vpp_mv": 200.0, "duration_ns": 0.4, "psd_line_dbm_mhz": -45.0, "drv_pulses": 1,
              "drv_width_ps": 100.0, "tosc_width_ps": 700.0, "tosc_margin_ps": 120.0, "stage_delay_ps": 48.0,
              "high_phase_ps": 100.0, "low_phase_ps": 150.0, "set_margin_ps": 60.0, "clear_margin_ps": 45.0,
              "osc_start_dip_v": 1.1}
    return {**values, **figures}


@pytest.mark.parametrize("figures, reason", [
    ({"drv_pulses": 0}, "0 drv pulses"),
    ({"drv_pulses": 2}, "2 drv pulses"),
    ({"tosc_margin_ps": 47.9}, "tosc margin 47.9 ps under one stage delay of 48.0 ps"),
    ({"tosc_margin_ps": -10.0}, "tosc margin -10.0 ps under one stage delay of 48.0 ps"),
    ({"drv_width_ps": 49.9}, "drv width 49.9 ps outside 50 to 110 ps"),
    ({"drv_width_ps": 110.1}, "drv width 110.1 ps outside 50 to 110 ps"),
    ({"set_margin_ps": 29.9}, "set margin 29.9 ps under 30"),
    ({"set_margin_ps": -15.0}, "set margin -15.0 ps under 30"),
    ({"clear_margin_ps": 29.9}, "clear margin 29.9 ps under 30"),
    ({"clear_margin_ps": -40.0}, "clear margin -40.0 ps under 30"),
    ({"peak": 5.89}, "peak 5.890 GHz within 0.4 GHz of a limit"),
    ({"peak": 6.61}, "peak 6.610 GHz within 0.4 GHz of a limit"),
    ({"peak": 5.26}, "peak 5.260 GHz outside the limits of 5.5 to 7 GHz"),
    ({"peak": 7.34}, "peak 7.340 GHz outside the limits of 5.5 to 7 GHz"),
    ({"bw10_ghz": 3.99}, "bandwidth 3.99 GHz under 4.0"),
    ({"psd_line_dbm_mhz": -43.2}, "line psd -43.20 dBm/MHz above -43.3"),
    ({"vpp_mv": 149.9}, "peak-to-peak 149.9 mV under 150"),
])
def test_each_rule_rejects(figures, reason):
    assert rejections(point(**figures)) == [reason]


@pytest.mark.parametrize("figures", [
    {},
    {"tosc_margin_ps": 48.0},
    {"peak": 5.91},
    {"peak": 6.59},
    {"bw10_ghz": 4.0},
    {"psd_line_dbm_mhz": -43.3},
    {"vpp_mv": 150.0},
    {"drv_width_ps": 50.0},
    {"drv_width_ps": 110.0},
    {"set_margin_ps": 30.0},
    {"clear_margin_ps": 30.0},
])
def test_points_on_the_limits_are_accepted(figures):
    assert rejections(point(**figures)) == []


def test_a_failed_measure_is_rejected():
    failed = {"vctrl": 0.5, "code": 1, "failure": "osc falls 1 times while tosc is high"}
    assert rejections(failed) == ["measure failed: osc falls 1 times while tosc is high"]
    assert choose([failed]) is None


def test_every_reason_is_given():
    assert len(rejections(point(drv_pulses=2, bw10_ghz=3.0, psd_line_dbm_mhz=-40.0, set_margin_ps=10.0))) == 4


@pytest.mark.parametrize("set_margin, clear_margin", [(12.0, 25.0), (25.0, 12.0)])
def test_both_enable_margins_are_judged(set_margin, clear_margin):
    assert rejections(point(set_margin_ps=set_margin, clear_margin_ps=clear_margin)) == [
        f"set margin {set_margin:.1f} ps under 30", f"clear margin {clear_margin:.1f} ps under 30"]


def test_a_missing_figure_is_a_reason():
    # a grid recorded before the enable margins were measured
    old = point(peak=5.3)
    del old["set_margin_ps"], old["clear_margin_ps"]
    assert rejections(old) == ["no set_margin_ps recorded", "no clear_margin_ps recorded",
                               "peak 5.300 GHz outside the limits of 5.5 to 7 GHz"]


def without(*names):
    return {name: value for name, value in point().items() if name not in names}


@pytest.mark.parametrize("neighbour", [
    point(set_margin_ps=29.9),
    point(clear_margin_ps=29.9),
    point(set_margin_ps=-20.0),
    without("clear_margin_ps"),
    without("set_margin_ps", "clear_margin_ps"),
    {"code": 1, "failure": "drv makes 2 pulses through mid-supply within tosc and the 200 ps after it, not one"},
])
@pytest.mark.parametrize("side", [-1, 1])
def test_a_neighbour_that_misses_the_enable_rule_rejects_the_point(neighbour, side):
    beside = {**neighbour, "vctrl": 0.5 + 0.05 * side}
    other = point(vctrl=0.5 - 0.05 * side)
    points = [point(vctrl=0.5), beside, other] if side < 0 else [point(vctrl=0.5), other, beside]
    assert rejections(points[0], points) == [f"vctrl neighbour {0.5 + 0.05 * side:.3f} V misses the enable rule"]
    assert choose(points)["vctrl"] == 0.5 - 0.05 * side


def test_neighbours_are_one_step_and_the_same_code():
    points = [point(vctrl=0.5), point(vctrl=0.4, set_margin_ps=20.0), point(vctrl=0.45, code=2, set_margin_ps=20.0),
              point(vctrl=0.55, clear_margin_ps=25.0)]
    assert rejections(points[0], points) == ["vctrl neighbour 0.550 V misses the enable rule"]
    # the grid's first point has one neighbour only
    assert rejections(point(vctrl=0.0), [point(vctrl=0.0), point(vctrl=0.05)]) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_a_neighbour_moves_the_choice(reverse):
    # 6.25 GHz at 0.5 V would win, but its neighbour at 0.55 V sets en too close to osc's rise
    points = [point(vctrl=0.45, peak=6.20), point(vctrl=0.5, peak=6.25), point(vctrl=0.55, peak=6.30, set_margin_ps=20.0),
              point(vctrl=0.5, code=2, peak=6.32)]
    if reverse:
        points.reverse()
    chosen = choose(points)
    assert (chosen["vctrl"], chosen["code"]) == (0.45, 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_accepted_point_is_chosen(reverse):
    points = [point(vctrl=0.4, code=0, peak=6.35), point(vctrl=0.6, code=2, peak=6.22),
              point(vctrl=0.5, code=1, peak=6.25, drv_pulses=2)]
    if reverse:
        points.reverse()
    chosen = choose(points)
    assert (chosen["vctrl"], chosen["code"]) == (0.6, 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_peaks_within_one_step_count_as_equal(reverse):
    # 6.29 and 6.30 GHz lie within 50 MHz of the nearest distance, that of 6.27 GHz, so code 0 wins
    points = [point(vctrl=0.5, code=3, peak=6.27), point(vctrl=0.5, code=0, peak=6.29),
              point(vctrl=0.45, code=0, peak=6.30)]
    if reverse:
        points.reverse()
    chosen = choose(points)
    assert (chosen["vctrl"], chosen["code"]) == (0.5, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_code_wins_among_equals(reverse):
    # 6.125 and 6.375 GHz lie exactly 0.125 GHz either side of 6.25 GHz
    points = [point(vctrl=0.3, code=1, peak=6.375), point(vctrl=0.7, code=0, peak=6.125),
              point(vctrl=0.2, code=3, peak=6.125)]
    if reverse:
        points.reverse()
    chosen = choose(points)
    assert (chosen["vctrl"], chosen["code"]) == (0.7, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_rejected_point_has_fewest_reasons_then_is_nearest(reverse):
    points = [point(vctrl=0.1, code=0, peak=6.25, drv_pulses=2, bw10_ghz=3.0),
              point(vctrl=0.2, code=1, peak=6.45, drv_pulses=2),
              point(vctrl=0.3, code=2, peak=6.35, bw10_ghz=3.5),
              {"vctrl": 0.4, "code": 0, "failure": "no trig rising edge in the record"}]
    if reverse:
        points.reverse()
    assert choose(points) is None
    best = best_rejected(points)
    assert (best["vctrl"], best["code"]) == (0.3, 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_rejected_point_meets_the_specification_first(reverse):
    # the point at 0.55 V misses only two trim rules but lies outside the specification's peak and amplitude
    # limits, while the one at 0.2 V misses three trim rules and meets every limit
    points = [point(vctrl=0.2, code=3, peak=6.26, vpp_mv=144.2, set_margin_ps=-20.0, clear_margin_ps=-60.0),
              point(vctrl=0.55, code=3, peak=5.30, vpp_mv=101.2)]
    if reverse:
        points.reverse()
    assert len(rejections(points[0], points)) != len(rejections(points[1], points))
    assert best_rejected(points)["vctrl"] == 0.2


@pytest.mark.parametrize("reverse", [False, True])
def test_best_rejected_point_has_its_tosc_margin_first(reverse):
    # at 0.85 V the stage delay is 111 ps and TOSC ends before EN clears, one reason here, while at 0.55 V
    # TOSC outlasts EN's clear and both enable margins are short
    points = [point(vctrl=0.85, code=3, peak=6.5, tosc_margin_ps=-216.5, stage_delay_ps=111.5),
              point(vctrl=0.55, code=0, peak=6.15, tosc_margin_ps=233.4, stage_delay_ps=39.5, set_margin_ps=12.0,
                    clear_margin_ps=-8.0)]
    if reverse:
        points.reverse()
    assert len(rejections(points[0], points)) != len(rejections(points[1], points))
    assert best_rejected(points)["vctrl"] == 0.55


@pytest.mark.parametrize("reverse", [False, True])
def test_best_rejected_point_takes_the_smaller_code_among_equal_peaks(reverse):
    # code 2 lies 8 MHz nearer 6.25 GHz than code 1 at the same VCTRL, but the longer TOSC costs energy, and a
    # code 0 point 60 MHz farther is not its equal
    points = [point(vctrl=0.55, code=2, peak=6.207, set_margin_ps=12.0), point(vctrl=0.55, code=1, peak=6.199,
              set_margin_ps=12.0), point(vctrl=0.6, code=0, peak=6.147, set_margin_ps=18.0)]
    if reverse:
        points.reverse()
    best = best_rejected(points)
    assert (best["vctrl"], best["code"]) == (0.55, 1)


@pytest.mark.parametrize("figures", [
    {"drv_pulses": 2}, {"peak": 5.49}, {"peak": 7.01}, {"bw10_ghz": 2.99}, {"vpp_mv": 119.9},
    {"psd_line_dbm_mhz": -41.2},
])
def test_each_specification_limit_counts(figures):
    assert trim_search.specification_misses(point(**figures)) == 1
    assert trim_search.specification_misses(point()) == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_a_failed_point_is_never_the_best_rejected(reverse):
    # one reason against three, but a failed point has no figures to give the trim row
    points = [point(vctrl=0.1, code=0, drv_pulses=2, bw10_ghz=3.0, vpp_mv=140.0),
              {"vctrl": 0.4, "code": 0, "failure": "drv makes 2 pulses through mid-supply"}]
    if reverse:
        points.reverse()
    assert best_rejected(points)["vctrl"] == 0.1


def sweep(peaks, widths=None):
    widths = widths or [100.0] * len(peaks)
    points = [point(vctrl=0.025 * index, peak=peak, drv_width_ps=width)
              for index, (peak, width) in enumerate(zip(peaks, widths))]
    random.Random(1).shuffle(points)
    return points


def test_monotonic_span_is_the_longest_one_way_run():
    # runs 7.0 to 6.6, 6.6 to 6.8, then 6.8 down to 5.8
    peaks = [7.0, 6.8, 6.6, 6.8, 6.5, 6.2, 5.8]
    assert monotonic_span(sweep(peaks)) == (5.8, 6.8)


def test_monotonic_span_rising_with_vctrl():
    peaks = [5.7, 5.9, 6.3, 6.2, 6.0]
    assert monotonic_span(sweep(peaks)) == (5.7, 6.3)


def test_long_pulses_break_the_run():
    peaks = [7.0, 6.8, 6.6, 6.4, 6.2, 6.0, 5.8]
    widths = [100.0, 105.0, 115.0, 100.0, 110.0, 112.0, 114.9]
    assert monotonic_span(sweep(peaks, widths)) == (5.8, 6.4)


def test_no_short_pulse_gives_no_span():
    assert monotonic_span(sweep([6.0, 6.1], [120.0, 130.0])) is None
    assert monotonic_span([point(drv_pulses=0)]) is None


@pytest.mark.parametrize("vdd, count, last", [(1.2, 25, 1.2), (1.08, 22, 1.05), (1.32, 27, 1.3)])
def test_vctrl_grid(vdd, count, last):
    points = vctrl_points(vdd)
    assert len(points) == count
    assert points[0] == 0.0
    assert points[1] == pytest.approx(0.05)
    assert points[-1] == pytest.approx(last)


@pytest.mark.parametrize("text, good", [
    ("set num_threads=1\nset ng_nomodcheck\n", True),
    ("set ng_nomodcheck\n", False),
    ("set num_threads=4\n", False),
    ("set num_threads=1\nset num_threads=8\n", False),
])
def test_spice_init_must_hold_one_thread(tmp_path, monkeypatch, text, good):
    (tmp_path / ".spiceinit").write_text(text)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    if good:
        assert trim_search.spice_init() == text
    else:
        with pytest.raises(SimulationError, match="one thread"):
            trim_search.spice_init()


def test_missing_spice_init_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="is missing"):
        trim_search.spice_init()


def run_search(tmp_path, monkeypatch, figures, simulate=None):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.05")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setattr("sys.argv", ["trim_search.py"])
    monkeypatch.setattr(trim_search, "simulate", simulate or (
        lambda vctrl, code, startup: point(vctrl=vctrl, code=code, **figures(vctrl, code))))
    trim_search.main()


def test_search_prints_the_chosen_row(tmp_path, monkeypatch, capsys):
    run_search(tmp_path, monkeypatch, lambda vctrl, code: {"peak": 5.95 + 2 * vctrl + 0.2 * code})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if "monotonic" not in line)
    assert (printed["trim_vctrl"], printed["trim_code"]) == ("0.0500", "1")
    assert printed["trim_tosc_ps"] == "700.0000"
    assert len((tmp_path / "trim_grid.csv").read_text().splitlines()) == 1 + 2 * 4


def test_search_without_an_accepted_point_fails(tmp_path, monkeypatch, capsys):
    def figures(vctrl, code):
        return {"peak": 6.25, "drv_pulses": 2, "psd_line_dbm_mhz": -40.0} if code == 0 else {"peak": 6.0 + vctrl, "bw10_ghz": 3.0}

    with pytest.raises(SystemExit) as stop:
        run_search(tmp_path, monkeypatch, figures)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert re.search(r"the best, vctrl 0\.050 V code 1, is rejected for: bandwidth 3\.00", output.err)
    printed = dict(line.split(" = ") for line in output.out.splitlines() if "monotonic" not in line)
    assert (printed["trim_rules_met"], printed["trim_vctrl"], printed["trim_code"]) == ("0", "0.0500", "1")


def test_a_point_where_ngspice_stops_is_rejected(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.setenv(name, str(tmp_path))
    stopped = subprocess.CompletedProcess([], 0, stdout="Error: The operating point could not be simulated\n", stderr="")
    monkeypatch.setattr(trim_search.subprocess, "run", lambda *arguments, **options: stopped)
    failed = trim_search.simulate(0.05, 3, "set num_threads=1\n")
    assert (failed["vctrl"], failed["code"]) == (0.05, 3)
    assert "operating point" in failed["failure"]
    assert rejections(failed) == [f"measure failed: {failed['failure']}"]


def test_search_where_ngspice_stops_everywhere_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="ngspice failed at every point"):
        run_search(tmp_path, monkeypatch, None, lambda vctrl, code, startup: {
            "vctrl": vctrl, "code": code, "failure": "ngspice failed (Error)"})


def test_search_names_a_peak_outside_the_limits(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run_search(tmp_path, monkeypatch, lambda vctrl, code: {"peak": 5.26 - 0.1 * code - vctrl})
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert "the best, vctrl 0.000 V code 0, is rejected for: peak 5.260 GHz outside the limits of 5.5 to 7 GHz" in error
    assert "within" not in error


def test_search_records_the_new_figures(tmp_path, monkeypatch, capsys):
    run_search(tmp_path, monkeypatch, lambda vctrl, code: {
        "peak": 6.25, "drv_rise_ps": 31.0, "drv_fall_ps": 42.0, "high_phase_ps": 95.0, "low_phase_ps": 160.0,
        "set_margin_ps": 10.0 + 10.0 * code, "clear_margin_ps": 45.0, "osc_start_dip_v": 1.05})
    with open(tmp_path / "trim_grid.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert [float(row["set_margin_ps"]) for row in rows if row["vctrl"] == "0.0"] == [10.0, 20.0, 30.0, 40.0]
    assert {row["rejected"] for row in rows if row["code"] in ("0", "1")} == {
        "set margin 10.0 ps under 30; vctrl neighbour 0.050 V misses the enable rule",
        "set margin 10.0 ps under 30; vctrl neighbour 0.000 V misses the enable rule",
        "set margin 20.0 ps under 30; vctrl neighbour 0.050 V misses the enable rule",
        "set margin 20.0 ps under 30; vctrl neighbour 0.000 V misses the enable rule"}
    assert {row["rejected"] for row in rows if row["code"] in ("2", "3")} == {""}
    assert {(row["drv_rise_ps"], row["drv_fall_ps"], row["high_phase_ps"], row["low_phase_ps"],
             row["clear_margin_ps"], row["osc_start_dip_v"]) for row in rows} == {
        ("31.0", "42.0", "95.0", "160.0", "45.0", "1.05")}
    assert not {"en_margin_ps", "set_delay_td", "clear_delay_td"} & set(rows[0])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if "monotonic" not in line)
    assert (printed["trim_code"], printed["trim_vctrl"]) == ("2", "0.0000")
    assert (printed["set_margin_ps"], printed["clear_margin_ps"], printed["high_phase_ps"], printed["low_phase_ps"],
            printed["osc_start_dip_v"], printed["drv_rise_ps"]) == (
        "30.0000", "45.0000", "95.0000", "160.0000", "1.0500", "31.0000")


def test_rechoose_from_a_grid_with_the_new_figures(tmp_path, monkeypatch, capsys):
    # the search's own grid, chosen again as make rechoose does, gives the same row; code 2 at 0 V would peak at
    # 6.25 GHz, but its neighbour clears en 20 ps from the end of its window
    run_search(tmp_path, monkeypatch, lambda vctrl, code: {
        "peak": 6.25 + 0.12 * (code - 2) + vctrl, "set_margin_ps": 25.0 if code == 1 else 50.0,
        "clear_margin_ps": 20.0 if (code, vctrl) == (2, 0.05) else 40.0})
    searched = capsys.readouterr().out
    monkeypatch.setattr("sys.argv", ["trim_search.py", "--grid", str(tmp_path / "trim_grid.csv")])
    trim_search.main()
    chosen = capsys.readouterr().out
    assert chosen == searched
    printed = dict(line.split(" = ") for line in chosen.splitlines() if "monotonic" not in line)
    assert (printed["trim_rules_met"], printed["trim_code"], printed["trim_vctrl"]) == ("1", "3", "0.0000")


def test_every_figure_of_the_pulse_measure_has_a_column(tmp_path):
    time, signals = pulse_record()
    figures = measure_pulse.measure(read(write(tmp_path / "pulse.txt", time, signals), measure_pulse.columns))
    assert {name for name, _ in figures} <= set(trim_search.fields)


@pytest.mark.parametrize("drv, reason", [
    ([(1.38e-9, 100e-12), (1.6e-9, 60e-12)], "drv makes 2 pulses"),
    ([], "drv makes 0 pulses"),
])
def test_a_point_whose_measure_fails_is_rejected_with_its_reason(tmp_path, monkeypatch, drv, reason):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.setenv(name, str(tmp_path))

    def ngspice(command, cwd, **options):
        write(cwd / "pulse.txt", *pulse_record(drv=drv))
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")

    monkeypatch.setattr(trim_search.subprocess, "run", ngspice)
    failed = trim_search.simulate(0.3, 2, "set num_threads=1\n")
    assert reason in failed["failure"]
    assert rejections(failed) == [f"measure failed: {failed['failure']}"]


def test_search_where_no_point_is_measured_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="no point of the grid has a tosc width"):
        run_search(tmp_path, monkeypatch, None, lambda vctrl, code, startup: {
            "vctrl": vctrl, "code": code, "failure": "drv makes 0 pulses"})


@pytest.mark.parametrize("corner", trim_table.corners)
def test_rechoose_from_a_grid_recorded_without_the_enable_margins(tmp_path, monkeypatch, capsys, corner):
    # as make rechoose does: choose from a grid that the search recorded before it measured the enable's margins,
    # then read the record as the trim table does
    grid = tmp_path / f"{corner}.csv"
    shutil.copy(root / "tests" / "cases" / "trim" / f"{corner}_before_enable_delays.csv", grid)
    monkeypatch.setattr("sys.argv", ["trim_search.py", "--grid", str(grid)])
    with pytest.raises(SystemExit) as stop:
        trim_search.main()
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert "no set_margin_ps recorded; no clear_margin_ps recorded" in output.err
    record = tmp_path / f"{corner}.txt"
    record.write_text(output.out + output.err)
    vctrl, code, width, met = trim_table.swept(record)
    assert not met and width > 0


def test_make_trim_keeps_every_printed_figure():
    # make trim copies the search's figures to results/trim through this grep
    pattern = re.search(r"grep -E '([^']+)'", (root / "Makefile").read_text()).group(1)
    printed = ["trim_rules_met", "trim_vctrl", "trim_code", "trim_tosc_ps", "monotonic_span_code0_ghz",
               *trim_search.chosen_figures]
    assert [name for name in printed if not re.match(pattern, f"{name} = 1.0000")] == []
    assert re.search(pattern, "trim_search.py: no point meets the trim rules")
