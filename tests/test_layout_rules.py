import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout" / "rules.py"

# case: (LU.b violations, wide-line violations)
EXPECTED = {
    "layout_lub_near": (0, 0),
    "layout_lub_far": (1, 0),
    "layout_lub_partly_far": (1, 0),
    "layout_lub_nwell": (0, 0),
    "layout_lub_tie_without_cont": (1, 0),
    "layout_wide_m1_close": (0, 1),
    "layout_wide_m1_clear": (0, 0),
    "layout_wide_m1_narrow": (0, 0),
    "layout_wide_m1_short_run": (0, 0),
    "layout_wide_m1_10um_close": (0, 1),
    "layout_wide_m3_close": (0, 1),
    "layout_wide_m3_clear": (0, 0),
    "layout_wide_m4_both_sides": (0, 2),
    "layout_wide_m5_two_wide": (0, 1),
    "layout_wide_m2_10um_close": (0, 1),
    "layout_wide_m2_10um_clear": (0, 0),
    "layout_wide_m2_10um_short_run": (0, 0),
    "layout_wide_m2_10um_narrow": (0, 0),
    "layout_wide_tm2_close": (0, 1),
    "layout_wide_tm2_clear": (0, 0),
    "layout_wide_tm2_short_run": (0, 0),
    "layout_wide_tm1": (0, 0),
}


def draw(case, cell):
    layout = cell.layout()
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        if line.strip():
            layer, datatype, *corners = line.split()
            cell.shapes(layout.layer(int(layer), int(datatype))).insert(db.DBox(*map(float, corners)))


def to_gds(case, folder, nested=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    if nested:
        child = layout.create_cell("CHILD")
        draw(case, child)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(1, False, db.DVector(100, -40))))
    else:
        draw(case, top)
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return path


def check(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    counts = {name: int(value) for name, value in re.findall(r"^(\w+_violations) = (\d+)$", result.stdout, re.M)}
    return result, counts


@pytest.mark.parametrize("case", EXPECTED)
def test_case(case, tmp_path):
    lu_b, wide = EXPECTED[case]
    result, counts = check(to_gds(case, tmp_path))
    assert result.returncode == (1 if lu_b or wide else 0), result.stdout + result.stderr
    assert counts == {"lu_b_violations": lu_b, "wide_space_violations": wide}
    assert len(result.stdout.splitlines()) == lu_b + wide + 2


def test_far_tie_distance(tmp_path):
    result, _ = check(to_gds("layout_lub_far", tmp_path))
    assert "LU.b Activ at (23.000, 1.000) um: N+ 23.000 um" in result.stdout


def test_close_space_value(tmp_path):
    result, _ = check(to_gds("layout_wide_m2_10um_close", tmp_path))
    assert "wide_space Metal2 at (7.500, 12.250) um: space 0.500 um, limit 0.6 um" in result.stdout


def test_nested_cell_is_flattened(tmp_path):
    result, counts = check(to_gds("layout_lub_far", tmp_path, nested=True), "TOP")
    assert result.returncode == 1
    assert counts == {"lu_b_violations": 1, "wide_space_violations": 0}


def test_unknown_cell(tmp_path):
    result, counts = check(to_gds("layout_lub_near", tmp_path), "MISSING")
    assert result.returncode == 2
    assert counts == {}


def test_unreadable_file(tmp_path):
    path = tmp_path / "layout_not_gds.gds"
    path.write_bytes((CASES / "layout_not_gds.txt").read_bytes())
    result, counts = check(path)
    assert result.returncode == 2
    assert counts == {}


def test_missing_file(tmp_path):
    result, counts = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert counts == {}


def test_file_without_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result, counts = check(path)
    assert result.returncode == 2
    assert counts == {}
