import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import root
from model import trim_table


def record(base, folder, corner, vctrl, code, tosc_ps, met=True):
    path = base / folder / f"{corner}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"monotonic_span_code0_ghz = 5.9\ntrim_rules_met = {int(met)}\ntrim_vctrl = {vctrl:.4f}\n"
                    f"trim_code = {code}\ntrim_tosc_ps = {tosc_ps:.4f}\npeak_ghz = 6.3\n")


def locked(base):
    for index, corner in enumerate(trim_table.corners):
        record(base, trim_table.locked_records, corner, 0.5 + 0.1 * index, index, 700.0 + index, met=index != 2)


def test_locked_corners_alone_give_rows_0_to_3(tmp_path):
    locked(tmp_path)
    lines = trim_table.text(trim_table.rows(tmp_path)).splitlines()
    assert lines[1:5] == [
        "* row 0 typ_1p20V_27C: vctrl 0.5 V, code 0, tosc_width 700.0p, sweep in results/trim/typ_1p20V_27C.csv",
        "* row 1 slow_1p08V_85C: vctrl 0.6 V, code 1, tosc_width 701.0p, sweep in results/trim/slow_1p08V_85C.csv",
        "* row 2 slow_1p08V_m40C: vctrl 0.7 V, code 2, tosc_width 702.0p, sweep in results/trim/slow_1p08V_m40C.csv, "
        "best point that misses the trim rules",
        "* row 3 fast_1p32V_m40C: vctrl 0.8 V, code 3, tosc_width 703.0p, sweep in results/trim/fast_1p32V_m40C.csv",
    ]
    assert ".param bank_code = {trim == 0 ? 0 : trim == 1 ? 1 : trim == 2 ? 2 : 3}" in lines


def test_crossings_follow_in_sorted_order(tmp_path):
    locked(tmp_path)
    before = trim_table.text(trim_table.rows(tmp_path)).splitlines()
    record(tmp_path, trim_table.crossing_records, "slow_b", 0.3, 2, 1500.0, met=False)
    record(tmp_path, trim_table.crossing_records, "fast_a", 0.75, 1, 650.04)
    lines = trim_table.text(trim_table.rows(tmp_path)).splitlines()

    # the locked rows stay as they were
    assert lines[1:5] == before[1:5]
    assert lines[5:7] == [
        "* row 4 fast_a: vctrl 0.75 V, code 1, tosc_width 650.0p, sweep in results/crossings/trim/fast_a.csv",
        "* row 5 slow_b: vctrl 0.3 V, code 2, tosc_width 1500.0p, sweep in results/crossings/trim/slow_b.csv, "
        "best point that misses the trim rules",
    ]
    assert (".param vctrl_volts = {trim == 0 ? 0.5 : trim == 1 ? 0.6 : trim == 2 ? 0.7 : trim == 3 ? 0.8 : "
            "trim == 4 ? 0.75 : 0.3}") in lines
    assert ".param tosc_width = {trim == 0 ? 700.0p : trim == 1 ? 701.0p : trim == 2 ? 702.0p : trim == 3 ? 703.0p : " \
           "trim == 4 ? 650.0p : 1500.0p}" in lines


def test_a_locked_corner_among_the_crossings_is_refused(tmp_path):
    locked(tmp_path)
    record(tmp_path, trim_table.crossing_records, "typ_1p20V_27C", 0.5, 1, 700.0)
    with pytest.raises(SystemExit, match="is a locked corner"):
        trim_table.rows(tmp_path)


def test_a_missing_locked_corner_is_refused(tmp_path):
    locked(tmp_path)
    (tmp_path / trim_table.locked_records / "slow_1p08V_m40C.txt").unlink()
    with pytest.raises(SystemExit, match="make trim CORNER=slow_1p08V_m40C"):
        trim_table.rows(tmp_path)


def test_a_record_without_its_row_is_refused(tmp_path):
    locked(tmp_path)
    (tmp_path / trim_table.crossing_records / "fast_a.txt").parent.mkdir(parents=True)
    (tmp_path / trim_table.crossing_records / "fast_a.txt").write_text("peak_ghz = 6.3\n")
    with pytest.raises(SystemExit, match="has no trim_vctrl"):
        trim_table.rows(tmp_path)


@pytest.mark.parametrize("verdict", ["", "trim_rules_met = yes\n", "trim_rules_met = 2\n"])
@pytest.mark.parametrize("folder, corner", [(trim_table.locked_records, "slow_1p08V_85C"),
                                            (trim_table.crossing_records, "fast_a")])
def test_a_record_without_its_verdict_is_refused(tmp_path, verdict, folder, corner):
    locked(tmp_path)
    path = tmp_path / folder / f"{corner}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{verdict}trim_vctrl = 0.3000\ntrim_code = 2\ntrim_tosc_ps = 1500.0000\npeak_ghz = 6.3\n")
    with pytest.raises(SystemExit, match=f"{corner}.txt has no trim verdict"):
        trim_table.rows(tmp_path)


def test_the_command_refuses_a_record_without_its_verdict(tmp_path):
    locked(tmp_path)
    path = tmp_path / trim_table.locked_records / "typ_1p20V_27C.txt"
    path.write_text(path.read_text().replace("trim_rules_met = 1\n", ""))
    script = tmp_path / "model" / "trim_table.py"
    script.parent.mkdir()
    shutil.copy(root / "model" / "trim_table.py", script)
    (tmp_path / "benches").mkdir()
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "typ_1p20V_27C.txt has no trim verdict" in result.stderr
    assert not (tmp_path / "benches" / "trim.spice").exists()


def test_the_project_table_is_written_from_its_records():
    assert (root / "benches" / "trim.spice").read_text() == trim_table.text(trim_table.rows())


def test_each_crossing_carries_its_own_row_or_a_locked_one():
    # a crossing with a trim search of its own uses that row; any other borrows a locked corner's row
    index = {corner: row for row, corner, *_ in trim_table.rows()}
    own = set(trim_table.crossings())
    configuration = tomllib.loads((root / "results" / "crossings" / "crossings.toml").read_text())
    for corner in configuration["corner"]:
        trim = corner["params"]["trim"]
        if corner["name"] in own:
            assert trim == index[corner["name"]], corner["name"]
        else:
            assert trim < len(trim_table.corners), corner["name"]
