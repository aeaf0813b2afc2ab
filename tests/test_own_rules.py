# ----------------------------------------------------------------------------
# test_own_rules.py   tests of the LU.b and wide-space measurement
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "own_rules.py"

# Layer numbers from the PDK's layer map
LAYER = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


def draw(path, shapes, cell="core", child=None):
    """Writes boxes (x1, y1, x2, y2 in um) per layer name; child is a list of
    (cell name, shapes, x, y) placed in the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def fill(target, boxes):
        for name, items in boxes.items():
            index = layout.layer(*LAYER[name])
            for box in items:
                target.shapes(index).insert(db.DBox(*box))

    fill(top, shapes)
    for name, boxes, x, y in child or []:
        sub = layout.create_cell(name)
        fill(sub, boxes)
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(x, y)))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def measure(tmp_path, shapes, **options):
    result = run(draw(tmp_path / "case.gds", shapes, **options))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("lu_b_markers = ") \
        and lines[1].startswith("wide_space_markers = "), result.stdout
    return int(lines[0].split("=")[1]), int(lines[1].split("=")[1])


def beside(layer, width, gap, run, other=0.2, length=None):
    """A line of the given width and a line of width other at gap, facing over run."""
    length = length or run + 2
    return {layer: [(0, 0, width, length), (width + gap, 1, width + gap + other, 1 + run)]}


# ============================================================================
# Wide-metal spacing, width thresholds
# ============================================================================
@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, expected):
    assert measure(tmp_path, beside("Metal1", width, 0.2, 5)) == (0, expected)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, expected", [(0.39, 0), (0.40, 1)])
def test_metaln_width_threshold(tmp_path, layer, width, expected):
    assert measure(tmp_path, beside(layer, width, 0.22, 5)) == (0, expected)


@pytest.mark.parametrize("layer, gap, expected", [
    ("Metal1", 0.22, 0), ("Metal1", 0.21, 1), ("Metal2", 0.24, 0), ("Metal2", 0.23, 1)])
def test_space_at_the_limit(tmp_path, layer, gap, expected):
    assert measure(tmp_path, beside(layer, 2.0, gap, 5)) == (0, expected)


def test_metal1_takes_its_own_space(tmp_path):
    assert measure(tmp_path, beside("Metal1", 0.35, 0.23, 5)) == (0, 0)


# ============================================================================
# Wide-metal spacing, run thresholds
# ============================================================================
@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.1, 1)])
def test_metal1_run_threshold(tmp_path, run, expected):
    assert measure(tmp_path, beside("Metal1", 0.31, 0.2, run, length=5)) == (0, expected)


@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.1, 1)])
def test_metal3_run_threshold(tmp_path, run, expected):
    assert measure(tmp_path, beside("Metal3", 0.5, 0.2, run, length=5)) == (0, expected)


@pytest.mark.parametrize("pad, expected", [(0.8, 0), (1.2, 1)])
def test_run_counts_only_beside_the_wide_part(tmp_path, pad, expected):
    # A 0.2 um line widened to 0.5 um over a short pad, beside a long neighbour
    shapes = {"Metal1": [(0, 0, 0.2, 10), (-0.3, 4, 0.2, 4 + pad), (0.4, 0, 0.6, 10)]}
    assert measure(tmp_path, shapes) == (0, expected)


# ============================================================================
# Wide-metal spacing, 0.6 um rule
# ============================================================================
@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("width, expected", [(10.0, 0), (10.1, 1)])
def test_very_wide_width_threshold(tmp_path, layer, width, expected):
    assert measure(tmp_path, beside(layer, width, 0.5, 20)) == (0, expected)


@pytest.mark.parametrize("run, expected", [(10.0, 0), (10.1, 1)])
def test_very_wide_run_threshold(tmp_path, run, expected):
    assert measure(tmp_path, beside("Metal2", 10.1, 0.5, run, length=20)) == (0, expected)


def test_very_wide_space_at_the_limit(tmp_path):
    assert measure(tmp_path, beside("Metal2", 10.1, 0.6, 20)) == (0, 0)


def test_gap_breaking_two_rows_is_one_marker(tmp_path):
    assert measure(tmp_path, beside("Metal2", 10.1, 0.2, 20, other=10.1)) == (0, 1)


# ============================================================================
# Wide-metal spacing, TopMetal2
# ============================================================================
@pytest.mark.parametrize("width, expected", [(5.0, 0), (5.1, 1)])
def test_topmetal2_width_threshold(tmp_path, width, expected):
    assert measure(tmp_path, beside("TopMetal2", width, 4, 60, other=2)) == (0, expected)


@pytest.mark.parametrize("run, expected", [(50.0, 0), (50.1, 1)])
def test_topmetal2_run_threshold(tmp_path, run, expected):
    assert measure(tmp_path, beside("TopMetal2", 6, 4, run, other=2, length=60)) == (0, expected)


def test_topmetal1_is_not_measured(tmp_path):
    shapes = merge(beside("TopMetal1", 6, 1, 60, other=2), {"Metal1": [(100, 0, 101, 1)]})
    assert measure(tmp_path, shapes) == (0, 0)


# ============================================================================
# Wide-metal spacing, counts and shapes
# ============================================================================
def test_three_neighbours_on_both_sides(tmp_path):
    shapes = {"Metal1": [(0, 0, 1, 20), (1.2, 1, 1.4, 5), (1.2, 8, 1.4, 12), (-0.4, 2, -0.2, 9)]}
    assert measure(tmp_path, shapes) == (0, 3)


def test_two_wide_lines_are_one_marker(tmp_path):
    assert measure(tmp_path, beside("Metal1", 0.5, 0.2, 5, other=0.5)) == (0, 1)


def test_horizontal_lines(tmp_path):
    shapes = {"Metal2": [(0, 0, 8, 0.5), (1, 0.7, 7, 0.9), (1, -0.43, 7, -0.23)]}
    assert measure(tmp_path, shapes) == (0, 2)


def test_notch_in_one_shape(tmp_path):
    shapes = {"Metal1": [(0, 0, 0.31, 5), (0.51, 0, 0.71, 5), (0, 5, 0.71, 5.5)]}
    assert measure(tmp_path, shapes) == (0, 1)


def test_neighbour_in_a_subcell(tmp_path):
    shapes = {"Metal1": [(0, 0, 0.5, 6)]}
    child = [("strap", {"Metal1": [(0, 0, 0.2, 4)]}, 0.7, 1)]
    assert measure(tmp_path, shapes, child=child) == (0, 1)


@pytest.mark.parametrize("gap, expected", [(0.3, 1), (0.7, 0)])
def test_strap_beside_mim_bottom_plate(tmp_path, gap, expected):
    plate = (0, 0, 31.6, 31.6)
    strap = (31.6 + gap, -2, 31.6 + gap + 2, 33.6)
    assert measure(tmp_path, {"Metal5": [plate, strap]}) == (0, expected)


# ============================================================================
# LU.b
# ============================================================================
def tie(x1, y1, x2, y2):
    """A contacted p+ tap."""
    middle = ((x1 + x2) / 2, (y1 + y2) / 2)
    return {"Activ": [(x1, y1, x2, y2)], "pSD": [(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)],
            "Cont": [(middle[0] - 0.08, middle[1] - 0.08, middle[0] + 0.08, middle[1] + 0.08)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


@pytest.mark.parametrize("distance, expected", [(19.0, 0), (21.0, 1)])
def test_nplus_distance_from_tie(tmp_path, distance, expected):
    shapes = merge(tie(-1, 0, 0, 10), {"Activ": [(distance, 4, distance + 0.5, 6)]})
    assert measure(tmp_path, shapes) == (expected, 0)


@pytest.mark.parametrize("offset, expected", [(13.5, 0), (14.5, 1)])
def test_distance_is_euclidean(tmp_path, offset, expected):
    # Diagonal from the tie's corner: 14 um in x and y is 19.8 um, 14.5 um is 20.5 um
    shapes = merge(tie(-1, -1, 0, 0), {"Activ": [(offset, offset, offset + 0.5, offset + 0.5)]})
    assert measure(tmp_path, shapes) == (expected, 0)


def test_part_beyond_reach(tmp_path):
    shapes = merge(tie(-1, 0, 0, 10), {"Activ": [(1, 4, 30, 6)]})
    assert measure(tmp_path, shapes) == (1, 0)


def test_both_ends_beyond_reach(tmp_path):
    shapes = merge(tie(49, -3, 51, -1), {"Activ": [(0, 0, 100, 2)]})
    assert measure(tmp_path, shapes) == (2, 0)


def test_two_far_areas(tmp_path):
    shapes = merge(tie(-1, 0, 0, 2), {"Activ": [(25, 0, 26, 2), (40, 0, 41, 2), (10, 0, 11, 2)]})
    assert measure(tmp_path, shapes) == (2, 0)


def test_nplus_in_nwell_does_not_count(tmp_path):
    shapes = merge(tie(-1, 0, 0, 10), {"Activ": [(30, 4, 32, 6)], "NWell": [(28, 2, 34, 8)]})
    assert measure(tmp_path, shapes) == (0, 0)


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = {"Activ": [(-1, 0, 0, 10), (5, 4, 6, 6)], "pSD": [(-1.2, -0.2, 0.2, 10.2)]}
    assert measure(tmp_path, shapes) == (1, 0)


def test_tap_in_nwell_is_no_tie(tmp_path):
    shapes = merge(tie(-1, 0, 0, 10), {"NWell": [(-3, -2, 2, 12)], "Activ": [(5, 4, 6, 6)]})
    assert measure(tmp_path, shapes) == (1, 0)


def test_ring_tie_with_far_centre(tmp_path):
    ring = merge(tie(0, 0, 100, 2), tie(0, 98, 100, 100), tie(0, 0, 2, 100), tie(98, 0, 100, 100))
    shapes = merge(ring, {"Activ": [(49, 49, 51, 51), (10, 10, 12, 12)]})
    assert measure(tmp_path, shapes) == (1, 0)


def test_both_rules_in_one_cell(tmp_path):
    shapes = merge(tie(-1, 0, 0, 10), {"Activ": [(25, 0, 26, 2)]}, beside("Metal1", 0.31, 0.2, 5))
    assert measure(tmp_path, shapes) == (1, 1)


# ============================================================================
# Inputs that must fail
# ============================================================================
def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_missing_gds(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(run(path))


def test_truncated_gds(tmp_path):
    whole = draw(tmp_path / "whole.gds", beside("Metal1", 0.31, 0.2, 5)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(run(path))


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run(path))


def test_cell_without_shapes(tmp_path):
    assert_fails(run(draw(tmp_path / "blank.gds", {})))


def test_missing_top_cell(tmp_path):
    assert_fails(run(draw(tmp_path / "case.gds", beside("Metal1", 0.31, 0.2, 5)), "absent"))


def test_named_top_cell(tmp_path):
    path = draw(tmp_path / "case.gds", beside("Metal1", 0.31, 0.2, 5), cell="core")
    result = run(path, "core")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "lu_b_markers = 0\nwide_space_markers = 1\n"


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("core", "spare"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LAYER["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_fails(run(path))
