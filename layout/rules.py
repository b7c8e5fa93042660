# ==============================================================================
# rules.py    Latch-up tie reach and wide-line spacing checks
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers of IHP SG13G2
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

DRAWING = 0
PIN     = 2
METALS  = {
    "Metal1":      8,
    "Metal2":     10,
    "Metal3":     30,
    "Metal4":     50,
    "Metal5":     67,
    "TopMetal2": 134,
}

# Upper metals may be missing from a small core, but a core without Metal1 was
# drawn on another layer map, so its absence stops the run.
REQUIRED_METALS = {"Metal1"}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

TIE_REACH     = 20.0
CIRCLE_POINTS = 360


@dataclass(frozen=True)
class WideRule:
    name:  str
    layer: str
    width: float
    run:   float
    space: float


WIDE_RULES = (
    WideRule("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    WideRule("M1.f",   "Metal1",    10.00, 10.0, 0.60),
    WideRule("Mn.e",   "Metal2",     0.39,  1.0, 0.24),
    WideRule("Mn.f",   "Metal2",    10.00, 10.0, 0.60),
    WideRule("Mn.e",   "Metal3",     0.39,  1.0, 0.24),
    WideRule("Mn.f",   "Metal3",    10.00, 10.0, 0.60),
    WideRule("Mn.e",   "Metal4",     0.39,  1.0, 0.24),
    WideRule("Mn.f",   "Metal4",    10.00, 10.0, 0.60),
    WideRule("Mn.e",   "Metal5",     0.39,  1.0, 0.24),
    WideRule("Mn.f",   "Metal5",    10.00, 10.0, 0.60),
    WideRule("TM2.bR", "TopMetal2",  5.00, 50.0, 5.00),
)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule:  str
    layer: str
    box:   db.DBox

    def __str__(self) -> str:
        box = self.box
        return (f"{self.rule:<7} {self.layer:<10} "
                f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, cell_name=None) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}): name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layers) -> db.Region:
    region = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value: float) -> int:
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{value} um is off the database unit grid of {layout.dbu} um")
    return round(units)


def markers(rule, layer, region, layout) -> list[Violation]:
    boxes = sorted((polygon.bbox() for polygon in region.each_merged()),
                   key=lambda box: (box.bottom, box.left))
    return [Violation(rule, layer, box.to_dtype(layout.dbu)) for box in boxes]


# ------------------------------------------------------------------------------
# LU.b substrate tie reach
# ------------------------------------------------------------------------------

def circle(radius: int) -> db.Polygon:
    # Keep every vertex inside the true circle so that the reach errs short, never long.
    inner = radius - 1
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(inner * math.cos(step * index)),
                                round(inner * math.sin(step * index)))
                       for index in range(CIRCLE_POINTS)])


def check_latchup(layout, cell) -> list[Violation]:
    activ = shapes(layout, cell, [ACTIV])
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ shapes: LU.b cannot run")
    psd         = shapes(layout, cell, [PSD])
    nsd_block   = shapes(layout, cell, [NSD_BLOCK])
    nwell       = shapes(layout, cell, [NWELL])
    pwell_block = shapes(layout, cell, [PWELL_BLOCK])

    nplus = activ - psd - nsd_block - nwell
    ties = (activ & psd) - nwell - pwell_block
    # Grow the ties by a circle: sized() keeps square corners that reach 28 um on the diagonal.
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH)))
    return markers("LU.b", "Activ", nplus - reach, layout)


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def metal(layout, cell, name) -> db.Region:
    number = METALS[name]
    return shapes(layout, cell, [(number, DRAWING), (number, PIN)])


def check_wide_line(layout, rule, region) -> list[Violation]:
    half = to_dbu(layout, rule.width / 2)
    wide = region.sized(-half).sized(half) & region
    # Parallel run: the length over which a facing edge of the neighbour and an
    # edge of the wide line project onto each other, judged per edge pair.
    # Shielding stays off, since the wide line's own edges in the metal would
    # hide every space between two wide lines.
    pairs = region.separation_check(other=wide, d=to_dbu(layout, rule.space),
                                    metrics=db.Region.Projection,
                                    min_projection=to_dbu(layout, rule.run) + 1,
                                    shielded=False)
    boxes = db.Region([pair.bbox() for pair in pairs.each()])
    return markers(rule.name, rule.layer, boxes, layout)


def check_wide_lines(layout, cell) -> list[Violation]:
    violations = []
    for name in METALS:
        region = metal(layout, cell, name)
        if region.is_empty() and name in REQUIRED_METALS:
            raise RuleError(f"cell {cell.name} has no {name} shapes: its spacing cannot be checked")
        for rule in WIDE_RULES:
            if rule.layer == name:
                violations += check_wide_line(layout, rule, region)
    return violations


def absent_metals(layout, cell) -> list[str]:
    return [name for name in METALS if metal(layout, cell, name).is_empty()]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check_cell(layout, cell) -> list[Violation]:
    return check_latchup(layout, cell) + check_wide_lines(layout, cell)


def check(path, cell_name=None) -> list[Violation]:
    layout, cell = load(path, cell_name)
    return check_cell(layout, cell)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS top cell")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        violations = check_cell(layout, cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for name in absent_metals(layout, cell):
        print(f"note: {cell.name} has no {name}, so its spacing rules found nothing to check")
    for violation in violations:
        print(violation)
    names = ", ".join(dict.fromkeys(["LU.b"] + [rule.name for rule in WIDE_RULES]))
    if violations:
        count = f"{len(violations)} violation" + ("s" if len(violations) > 1 else "")
        print(f"rules: {cell.name} has {count} of {names}")
        return 1
    print(f"rules: {cell.name} is clean of {names}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
