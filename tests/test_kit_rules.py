import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = ROOT / "tests" / "cases"

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def rectangles(case):
    rows = []
    for line in (CASES / case).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            layer, datatype, *corners = line.split()
            rows.append((int(layer), int(datatype), *map(float, corners)))
    return rows


def write_gds(rows, path, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, datatype, x1, y1, x2, y2 in rows:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, top="TOP"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def check(case, tmp_path):
    return run(write_gds(rectangles(case), tmp_path / "case.gds"))


def metal_counts(figures):
    return [figures[f"{name}_wide_space_violations"] for name in METALS]


# CLEAN LAYOUT

def test_clean_layout_holds(tmp_path):
    code, figures = check("kit_rules_clean.rects", tmp_path)
    assert code == 0
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_distance_um"] == pytest.approx(16.0, abs=0.01)
    assert metal_counts(figures) == [0] * 6
    assert figures["kit_rule_violations"] == 0


# LATCH-UP

@pytest.mark.parametrize("case, worst, violations", [
    ("kit_rules_lu_far.rects", 26.0, 1),
    ("kit_rules_lu_strip.rects", 29.0, 1),
    ("kit_rules_lu_uncontacted.rects", 30.0, 1),
    ("kit_rules_lu_pmos_tie.rects", 26.0, 1),
    ("kit_rules_lu_ntap.rects", 16.0, 0),
    ("kit_rules_lu_nsd_block.rects", 16.0, 0),
    ("kit_rules_lu_diagonal.rects", 21.0, 1),
])
def test_latchup_distance(case, worst, violations, tmp_path):
    code, figures = check(case, tmp_path)
    assert code == (1 if violations else 0)
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_distance_um"] == pytest.approx(worst, abs=0.01)
    assert figures["kit_rule_violations"] == violations


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("mirror", [False, True])
def test_latchup_worst_in_either_order(reverse, mirror, tmp_path):
    rows = rectangles("kit_rules_lu_worst.rects")
    if mirror:
        rows = [(layer, datatype, 1 - x2, y1, 1 - x1, y2) for layer, datatype, x1, y1, x2, y2 in rows]
    if reverse:
        rows.reverse()
    code, figures = run(write_gds(rows, tmp_path / "case.gds"))
    assert code == 0
    assert figures["lu_b_worst_distance_um"] == pytest.approx(17.0, abs=0.01)


def test_tie_in_a_subcell_counts(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    tie = layout.create_cell("TIE")
    *tap, nplus = rectangles("kit_rules_lu_far.rects")
    for cell, rows in ((tie, tap), (top, [nplus])):
        for layer, datatype, x1, y1, x2, y2 in rows:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(10, 0))))
    layout.write(str(tmp_path / "case.gds"))
    code, figures = run(tmp_path / "case.gds")
    assert code == 0
    assert figures["lu_b_worst_distance_um"] == pytest.approx(16.0, abs=0.01)


# WIDE METAL SPACING

@pytest.mark.parametrize("case, counts", [
    ("kit_rules_m1_close.rects", [1, 0, 0, 0, 0, 0]),
    ("kit_rules_m1_near_miss.rects", [0] * 6),
    ("kit_rules_m1_narrow.rects", [0] * 6),
    ("kit_rules_m1_short_run.rects", [0] * 6),
    ("kit_rules_m3_close.rects", [0, 0, 1, 0, 0, 0]),
    ("kit_rules_m3_short_run.rects", [0] * 6),
    ("kit_rules_m3_narrower.rects", [0] * 6),
    ("kit_rules_tm2_close.rects", [0, 0, 0, 0, 0, 1]),
    ("kit_rules_tm2_short_run.rects", [0] * 6),
    ("kit_rules_tm2_inductor.rects", [0] * 6),
    ("kit_rules_metal_stack.rects", [0, 1, 1, 1, 1, 0]),
    ("kit_rules_metal_stack_narrow.rects", [1, 0, 0, 0, 0, 0]),
])
def test_wide_metal_space(case, counts, tmp_path):
    code, figures = check(case, tmp_path)
    assert metal_counts(figures) == counts
    assert figures["lu_b_violations"] == 0
    assert figures["kit_rule_violations"] == sum(counts)
    assert code == (1 if any(counts) else 0)


# UNREADABLE INPUT

def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "kit_rules_garbled.txt").read_bytes())
    assert run(path) == (2, {})


def test_truncated_gds_fails(tmp_path):
    path = write_gds(rectangles("kit_rules_clean.rects"), tmp_path / "case.gds")
    path.write_bytes(path.read_bytes()[:200])
    assert run(path) == (2, {})


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds") == (2, {})


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(rectangles("kit_rules_clean.rects"), tmp_path / "case.gds")
    assert run(path, top="CORE") == (2, {})


def test_empty_top_cell_fails(tmp_path):
    assert run(write_gds([], tmp_path / "case.gds")) == (2, {})


def test_other_format_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(write_gds(rectangles("kit_rules_clean.rects"), tmp_path / "case.gds")))
    layout.write(str(tmp_path / "case.oas"))
    assert run(tmp_path / "case.oas") == (2, {})
