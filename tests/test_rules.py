# ==============================================================================
# test_rules.py    Tests of the LU.b and wide-line spacing script
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)


def metal(name):
    return (rules.METALS[name], 0)


# ------------------------------------------------------------------------------
# Layout builders
# ------------------------------------------------------------------------------

def write(path, boxes, cell="dahlo_core", child=None):
    """Boxes in um as (layer, (left, bottom, right, top)); child boxes go in a placed subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell(f"{cell}_part")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(0, 0)))
    layout.write(str(path))
    return path


def tie(left, bottom, size=1.0):
    """Substrate tie as the ptap1 PCell draws it: Activ in pSD, with its Metal1."""
    return [
        (ACTIV,  (left, bottom, left + size, bottom + size)),
        (PSD,    (left - 0.03, bottom - 0.03, left + size + 0.03, bottom + size + 0.03)),
        (METAL1, (left, bottom, left + size, bottom + size)),
    ]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# A far tie gives every metal case the Activ and Metal1 that the script needs.
BASE = tie(-100.0, -100.0)


def pair(layer, width, space, run, length=None, neighbour=0.2):
    """A wide line along x and a neighbour above it facing it over the run."""
    length = length or run + 4.0
    start = (length - run) / 2
    return [
        (layer, (0.0, 0.0, length, width)),
        (layer, (start, width + space, start + run, width + space + neighbour)),
    ]


def found(path, **options):
    return [(violation.rule, violation.layer) for violation in rules.check(path, **options)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_nplus_beside_a_tie_is_clean(tmp_path):
    path = write(tmp_path / "near.gds", tie(0, 0) + nplus(3, 0, 5, 1))
    assert found(path) == []


@pytest.mark.parametrize("reach, expected", [(19.9, []), (20.1, [("LU.b", "Activ")])])
def test_nplus_far_edge_against_the_reach(tmp_path, reach, expected):
    path = write(tmp_path / "reach.gds", tie(0, 0) + nplus(1 + reach - 1.0, 0, 1 + reach, 1))
    assert found(path) == expected


def test_violation_marks_the_part_beyond_reach(tmp_path):
    path = write(tmp_path / "long.gds", tie(0, 0) + nplus(6, 0, 31, 1))
    [violation] = rules.check(path)
    assert violation.rule == "LU.b"
    assert violation.box.left == pytest.approx(21.0, abs=0.005)
    assert violation.box.right == pytest.approx(31.0)


@pytest.mark.parametrize("corner, expected", [(14.0, []), (14.5, [("LU.b", "Activ")])])
def test_reach_is_measured_on_the_diagonal(tmp_path, corner, expected):
    """Corner at 14.0 um each way is 19.8 um from the tie; at 14.5 um it is 20.5 um."""
    far = 1 + corner
    path = write(tmp_path / "diagonal.gds", tie(0, 0) + nplus(far - 1, far - 1, far, far))
    assert found(path) == expected


def test_nplus_inside_nwell_is_exempt(tmp_path):
    path = write(tmp_path / "well.gds",
                 tie(0, 0) + nplus(50, 0, 51, 1) + [(NWELL, (49, -1, 52, 2))])
    assert found(path) == []


def test_part_inside_nwell_is_exempt(tmp_path):
    path = write(tmp_path / "half.gds",
                 tie(0, 0) + nplus(6, 0, 40, 1) + [(NWELL, (20, -1, 45, 2))])
    assert found(path) == []


def test_tie_inside_nwell_does_not_count(tmp_path):
    path = write(tmp_path / "welltie.gds",
                 tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(5, 0, 6, 1))
    assert found(path) == [("LU.b", "Activ")]


def test_tie_under_pwell_block_does_not_count(tmp_path):
    path = write(tmp_path / "block.gds",
                 tie(0, 0) + [(PWELL_BLOCK, (-1, -1, 2, 2))] + nplus(5, 0, 6, 1))
    assert found(path) == [("LU.b", "Activ")]


def test_activ_without_any_tie_fails(tmp_path):
    path = write(tmp_path / "untied.gds", nplus(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))])
    assert found(path) == [("LU.b", "Activ")]


def test_activ_under_nsd_block_is_not_nplus(tmp_path):
    path = write(tmp_path / "nsdblock.gds",
                 tie(0, 0) + nplus(50, 0, 51, 1) + [(NSD_BLOCK, (49.5, -0.5, 51.5, 1.5))])
    assert found(path) == []


def test_nplus_in_a_subcell_is_checked(tmp_path):
    path = write(tmp_path / "child.gds", tie(0, 0), child=nplus(40, 0, 41, 1))
    assert found(path) == [("LU.b", "Activ")]


# ------------------------------------------------------------------------------
# Wide-line spacing, Metal1
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("space, expected", [(0.22, []), (0.21, [("M1.e", "Metal1")])])
def test_metal1_space_beside_a_wide_line(tmp_path, space, expected):
    path = write(tmp_path / "m1.gds", BASE + pair(METAL1, 1.0, space, 5.0))
    assert found(path) == expected


@pytest.mark.parametrize("width, expected", [(0.30, []), (0.31, [("M1.e", "Metal1")])])
def test_metal1_width_bound(tmp_path, width, expected):
    path = write(tmp_path / "m1w.gds", BASE + pair(METAL1, width, 0.20, 5.0))
    assert found(path) == expected


@pytest.mark.parametrize("run_length, expected", [(1.0, []), (1.1, [("M1.e", "Metal1")])])
def test_metal1_run_bound(tmp_path, run_length, expected):
    path = write(tmp_path / "m1r.gds", BASE + pair(METAL1, 1.0, 0.20, run_length))
    assert found(path) == expected


@pytest.mark.parametrize("width, expected", [(10.0, []), (10.1, [("M1.f", "Metal1")])])
def test_metal1_very_wide_width_bound(tmp_path, width, expected):
    path = write(tmp_path / "m1fw.gds", BASE + pair(METAL1, width, 0.50, 20.0))
    assert found(path) == expected


@pytest.mark.parametrize("run_length, expected", [(10.0, []), (10.1, [("M1.f", "Metal1")])])
def test_metal1_very_wide_run_bound(tmp_path, run_length, expected):
    path = write(tmp_path / "m1fr.gds", BASE + pair(METAL1, 10.1, 0.50, run_length))
    assert found(path) == expected


def test_narrow_lines_keep_the_plain_space(tmp_path):
    path = write(tmp_path / "narrow.gds", BASE + pair(METAL1, 0.20, 0.20, 5.0))
    assert found(path) == []


def test_two_wide_lines_are_one_violation(tmp_path):
    path = write(tmp_path / "twowide.gds", BASE + pair(METAL1, 1.0, 0.20, 5.0, neighbour=1.0))
    assert found(path) == [("M1.e", "Metal1")]


def test_pin_purpose_counts_as_metal(tmp_path):
    boxes = [(METAL1, (0, 0, 9, 1)), (METAL1_PIN, (2, 1.2, 7, 1.4))]
    path = write(tmp_path / "pin.gds", BASE + boxes)
    assert found(path) == [("M1.e", "Metal1")]


def test_narrow_branch_of_a_wide_line_is_clean(tmp_path):
    boxes = [(METAL1, (0, 0, 9, 1)), (METAL1, (4, 1, 4.2, 5))]
    path = write(tmp_path / "branch.gds", BASE + boxes)
    assert found(path) == []


def test_line_end_facing_a_wide_line_is_clean(tmp_path):
    boxes = [(METAL1, (0, 0, 9, 1)), (METAL1, (4, 1.2, 4.2, 5))]
    path = write(tmp_path / "lineend.gds", BASE + boxes)
    assert found(path) == []


def test_run_counts_only_the_facing_overlap(tmp_path):
    """The neighbour is 5 um long but faces the wide line over 0.8 um only."""
    boxes = [(METAL1, (0, 0, 5, 1)), (METAL1, (4.2, 1.2, 9.2, 1.4))]
    path = write(tmp_path / "overlap.gds", BASE + boxes)
    assert found(path) == []


def test_violation_marks_the_space(tmp_path):
    path = write(tmp_path / "mark.gds", BASE + pair(METAL1, 1.0, 0.20, 5.0))
    [violation] = rules.check(path)
    assert (violation.box.left, violation.box.bottom) == pytest.approx((2.0, 1.0))
    assert (violation.box.right, violation.box.top) == pytest.approx((7.0, 1.2))


# ------------------------------------------------------------------------------
# Wide-line spacing, Metal2 to Metal5 and TopMetal2
# ------------------------------------------------------------------------------

UPPER = ["Metal2", "Metal3", "Metal4", "Metal5"]


@pytest.mark.parametrize("name", UPPER)
@pytest.mark.parametrize("width, hit", [(0.39, False), (0.40, True)])
def test_upper_metal_width_bound(tmp_path, name, width, hit):
    path = write(tmp_path / "mnw.gds", BASE + pair(metal(name), width, 0.22, 5.0))
    assert found(path) == ([("Mn.e", name)] if hit else [])


@pytest.mark.parametrize("run_length, expected", [(1.0, []), (1.1, [("Mn.e", "Metal2")])])
def test_upper_metal_run_bound(tmp_path, run_length, expected):
    path = write(tmp_path / "mnr.gds", BASE + pair(metal("Metal2"), 1.0, 0.22, run_length))
    assert found(path) == expected


@pytest.mark.parametrize("name", UPPER)
@pytest.mark.parametrize("run_length, hit", [(10.0, False), (10.1, True)])
def test_upper_metal_very_wide_run_bound(tmp_path, name, run_length, hit):
    path = write(tmp_path / "mnfr.gds", BASE + pair(metal(name), 10.1, 0.50, run_length))
    assert found(path) == ([("Mn.f", name)] if hit else [])


@pytest.mark.parametrize("width, expected", [(10.0, []), (10.1, [("Mn.f", "Metal4")])])
def test_upper_metal_very_wide_width_bound(tmp_path, width, expected):
    path = write(tmp_path / "mnfw.gds", BASE + pair(metal("Metal4"), width, 0.50, 20.0))
    assert found(path) == expected


def test_metal1_bound_does_not_apply_to_metal2(tmp_path):
    path = write(tmp_path / "m2.gds", BASE + pair(metal("Metal2"), 0.35, 0.22, 5.0))
    assert found(path) == []


@pytest.mark.parametrize("width, expected", [(5.0, []), (5.1, [("TM2.bR", "TopMetal2")])])
def test_topmetal2_width_bound(tmp_path, width, expected):
    path = write(tmp_path / "tm2w.gds",
                 BASE + pair(metal("TopMetal2"), width, 3.0, 60.0, neighbour=2.0))
    assert found(path) == expected


@pytest.mark.parametrize("run_length, expected", [(50.0, []), (51.0, [("TM2.bR", "TopMetal2")])])
def test_topmetal2_run_bound(tmp_path, run_length, expected):
    path = write(tmp_path / "tm2r.gds",
                 BASE + pair(metal("TopMetal2"), 5.1, 3.0, run_length, neighbour=2.0))
    assert found(path) == expected


def test_topmetal2_at_the_space_is_clean(tmp_path):
    path = write(tmp_path / "tm2s.gds",
                 BASE + pair(metal("TopMetal2"), 8.0, 5.0, 60.0, neighbour=2.0))
    assert found(path) == []


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_garbage_is_an_error(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_missing_activ_is_an_error(tmp_path):
    path = write(tmp_path / "noactiv.gds", [(METAL1, (0, 0, 1, 1))])
    with pytest.raises(rules.RuleError, match="Activ"):
        rules.check(path)


def test_missing_metal1_is_an_error(tmp_path):
    path = write(tmp_path / "nometal1.gds", [(ACTIV, (0, 0, 1, 1)), (PSD, (-1, -1, 2, 2))])
    with pytest.raises(rules.RuleError, match="Metal1"):
        rules.check(path)


def test_metal1_pin_alone_is_metal1(tmp_path):
    path = write(tmp_path / "pinonly.gds",
                 [(ACTIV, (0, 0, 1, 1)), (PSD, (-1, -1, 2, 2)), (METAL1_PIN, (0, 0, 1, 1))])
    assert found(path) == []


def test_missing_cell_is_an_error(tmp_path):
    path = write(tmp_path / "core.gds", BASE)
    with pytest.raises(rules.RuleError, match="nokit_core"):
        rules.check(path, cell_name="nokit_core")


def test_layer_only_outside_the_checked_cell_is_missing(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    checked = layout.create_cell("dahlo_core")
    other = layout.create_cell("other")
    checked.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    other.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="Activ"):
        rules.check(path, cell_name="dahlo_core")


def test_off_grid_database_unit_is_an_error(tmp_path):
    path = tmp_path / "coarse.gds"
    layout = db.Layout()
    layout.dbu = 0.01
    top = layout.create_cell("dahlo_core")
    for layer, box in BASE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="grid"):
        rules.check(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_clean(tmp_path):
    path = write(tmp_path / "clean.gds", BASE + pair(METAL1, 1.0, 0.22, 5.0))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "dahlo_core is clean" in result.stdout.splitlines()[-1]
    assert "note: dahlo_core has no TopMetal2" in result.stdout


def test_command_line_violations(tmp_path):
    boxes = tie(0, 0) + nplus(6, 0, 31, 1) + pair(metal("Metal3"), 1.0, 0.22, 5.0, length=9.0)
    path = write(tmp_path / "bad.gds", boxes)
    result = run(path)
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.startswith("LU.b") and "Activ" in line and "um" in line for line in lines)
    assert any(line.startswith("Mn.e") and "Metal3" in line for line in lines)
    assert "2 violations" in lines[-1]


def test_command_line_picks_the_named_cell(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    for name, space in (("dahlo_core", 0.22), ("scratch", 0.20)):
        cell = layout.create_cell(name)
        for layer, box in BASE + pair(METAL1, 1.0, space, 5.0):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    assert run(path).returncode == 2
    assert run(path, "--cell", "dahlo_core").returncode == 0
    assert run(path, "--cell", "scratch").returncode == 1


@pytest.mark.parametrize("case", ["garbage", "no_file", "no_activ", "no_metal1", "no_cell", "empty"])
def test_command_line_errors(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    arguments = [path]
    if case == "garbage":
        path.write_bytes(b"\x00\x06\x00\x02garbage" + bytes(range(256)) * 4)
    elif case == "no_activ":
        write(path, [(METAL1, (0, 0, 1, 1))])
    elif case == "no_metal1":
        write(path, [(ACTIV, (0, 0, 1, 1)), (PSD, (-1, -1, 2, 2))])
    elif case == "no_cell":
        write(path, BASE)
        arguments += ["--cell", "nokit_core"]
    elif case == "empty":
        path.write_bytes(b"")
    result = run(*arguments)
    assert result.returncode == 2
    assert "error" in result.stderr
    assert "clean" not in result.stdout
