import pytest

from conftest import root
from model import datasheet_tables

cases = root / "tests" / "cases" / "datasheet"


def cells(name):
    """The row's cells at the four corners, from the fake report."""
    corners, specs = datasheet_tables.limits(root / "signoff" / "pigeon_chirp.limits.toml")
    spec = [spec for spec in specs if spec["name"] == name]
    lines = datasheet_tables.table(corners, spec, datasheet_tables.values(cases / "values.csv"), "rows")
    return [line.removeprefix("     - ") for line in lines[-1 - len(corners):-1]]


@pytest.mark.parametrize("name, expected", [
    ("spectral_peak", ["6.35", "5.26 unmet", "not measured", "6.44"]),
    ("wakeup_timing", ["not measured"] * 4),
    ("average_power", ["not measured", "", "", ""]),
    ("idle_current", ["", "", "", "1.9 (temp=85)"]),
    ("function", ["0"] * 4),
])
def test_a_missing_figure_is_not_measured(name, expected):
    assert cells(name) == expected


@pytest.mark.parametrize("name, expected", [
    ("spectral_peak_mismatch", "6.31 to 6.4 (3 of 8 samples, too few)"),
    ("bandwidth_10db_mismatch", "6.94 to 7.14 (8 samples)"),
    ("amplitude_mismatch", "not measured"),
])
def test_a_mismatch_row_with_too_few_samples_is_flagged(name, expected):
    assert cells(name) == [expected, "", "", ""]


def test_a_design_figure_missing_from_a_log_is_not_measured():
    corners = ["typ_1p20V_27C", "fast_1p32V_m40C"]
    lines = datasheet_tables.design_table(corners, cases / "pulse", "post.log", datasheet_tables.pulse_figures, "drv")
    rows = "\n".join(lines).split("   * - ")[2:]
    typical, fast = ([line.removeprefix("     - ") for line in row.splitlines()[1:]] for row in rows)
    assert typical == ["35.6", "1", "88.1", "31.2", "42.5", "95.3", "not measured", "197", "53.8", "not measured",
                       "not measured"]
    assert fast == ["not measured"] * len(datasheet_tables.pulse_figures)


def test_a_figure_printed_twice_is_refused(tmp_path):
    (tmp_path / "typ_1p20V_27C").mkdir()
    (tmp_path / "typ_1p20V_27C" / "post.log").write_text("stage_delay_ps = 35.6\nstage_delay_ps = 36.0\n")
    with pytest.raises(SystemExit, match="prints stage_delay_ps 2 times"):
        datasheet_tables.design_table(["typ_1p20V_27C"], tmp_path, "post.log", datasheet_tables.pulse_figures, "drv")


def test_a_missing_log_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="post.log is missing"):
        datasheet_tables.design_table(["typ_1p20V_27C"], tmp_path, "post.log", datasheet_tables.pulse_figures, "drv")


def test_bank_codes_keep_their_order_and_a_missing_margin_is_not_measured():
    lines = datasheet_tables.design_table(["typ_1p20V_27C"], cases / "bank", "run.log", datasheet_tables.bank_figures,
                                          "bank")
    typical = [line.removeprefix("     - ") for line in "\n".join(lines).split("   * - ")[2].splitlines()[1:]]
    assert typical == ["1", "-25.5", "1", "96.2", "2", "not measured", "1", "340"]


def project_cells(name):
    corners, _ = datasheet_tables.limits(root / "signoff" / "pigeon_chirp.limits.toml")
    rows = datasheet_tables.project_rows(root / "signoff" / "pigeon_chirp.toml", corners)
    spec = [spec for spec in rows if spec["name"] == name]
    lines = datasheet_tables.table(corners, spec, datasheet_tables.values(cases / "values.csv"), "rows")
    return [line.removeprefix("     - ") for line in lines[-1 - len(corners):-1]]


def test_a_row_over_points_gives_its_range_and_flags_a_missing_point():
    assert project_cells("range_amplitude") == ["96.4 to 372 (4 points) unmet", "179 to 186 (3 of 4 points, too few)",
                                                 "not measured", "not measured"]


@pytest.mark.parametrize("at, count", [({}, 1), ({"vctrl_share": [0.5, 1.0], "range_code": [0, 3]}, 4),
                                       ({"vctrl_share": [0.5, 1.0], "temp": 85}, 2)])
def test_points_of_an_at_table(at, count):
    assert datasheet_tables.points({"at": at}) == count
