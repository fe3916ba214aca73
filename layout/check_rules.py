#!/usr/bin/env python3
# ===========================================================================
# check_rules.py          Latch-up and wide-metal spacing on a GDS
# ===========================================================================

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"

# ---------------------------------------------------------------------------
# Kit sources
# ---------------------------------------------------------------------------

# Layer numbers come from the kit's KLayout layer properties. Rule values come
# from the two value tables that the kit's KLayout DRC deck reads, merged the
# way the deck merges them: a value in the default table wins.
LAYER_TABLE = Path("libs.tech/klayout/tech/sg13g2.lyp")
RULE_TABLES = [
    Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"),
    Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"),
]

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

# LU.b, SG13G2 layout rules 7.2 (Latch-up)
LU_B_KEY = "LU_b"

# Sides of the polygon inscribed in the LU.b circle. The measured reach is
# short of the rule by 0.025 um at most and is never long. The kit's deck grows
# ties in 0.5 um octagon steps instead, which reaches up to 8% too far between
# the axes and the diagonals.
REACH_SIDES = 64

# Wide-metal spacing, SG13G2 layout rules 5.16, 5.17 and 5.25. Each key names
# the space, and the same key with _w and _cr the width and the parallel run
# that must both be exceeded. TM2.bR is a recommended rule of the kit's deck.
#   rule      layer         key
WIDE_RULES = [
    ("M1.e",   "Metal1",     "M1_e"),
    ("M1.f",   "Metal1",     "M1_f"),
    ("M2.e",   "Metal2",     "Mn_e"),
    ("M2.f",   "Metal2",     "Mn_f"),
    ("M3.e",   "Metal3",     "Mn_e"),
    ("M3.f",   "Metal3",     "Mn_f"),
    ("M4.e",   "Metal4",     "Mn_e"),
    ("M4.f",   "Metal4",     "Mn_f"),
    ("M5.e",   "Metal5",     "Mn_e"),
    ("M5.f",   "Metal5",     "Mn_f"),
    ("TM2.bR", "TopMetal2",  "TM2_bR"),
]

LU_B_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
               "PWell.block", "DigiSub.drawing"]
WIDE_LAYERS = sorted({f"{layer}.drawing" for _, layer, _ in WIDE_RULES} | {"IND.drawing"})


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit tables
# ---------------------------------------------------------------------------

def kit_root(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuleError(f"kit {path} not found")
    return path


def read_layer_table(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layer table {path} not found")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"layer table {path} unreadable: {error}") from None

    table = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"^(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if not name or not match:
            continue
        numbers = (int(match.group(1)), int(match.group(2)))
        if table.get(name, numbers) != numbers:
            raise RuleError(f"layer table {path} gives {name} two numbers")
        table[name] = numbers
    if not table:
        raise RuleError(f"layer table {path} names no layer")
    return table


def resolve_layers(table, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise RuleError(f"layer table does not name {', '.join(missing)}")
    return {name: table[name] for name in names}


def read_rule_tables(paths):
    merged = {}
    for path in paths:
        if not path.is_file():
            raise RuleError(f"rule table {path} not found")
        try:
            rules = json.loads(path.read_text())["drc_rules"]
        except (ValueError, KeyError, TypeError) as error:
            raise RuleError(f"rule table {path} unreadable: {error}") from None
        merged.update(rules)
    return merged


def rule_value(rules, key):
    try:
        value = float(rules[key])
    except KeyError:
        raise RuleError(f"the kit's rule tables hold no {key}") from None
    except (TypeError, ValueError):
        raise RuleError(f"the kit's rule value {key} = {rules[key]!r} is not a number") from None
    if not value > 0:
        raise RuleError(f"the kit's rule value {key} = {value:g} is not positive")
    return value


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def read_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"GDS {path} unreadable: {error}") from None

    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if ghosts:
        raise RuleError(f"GDS {path} places cells it does not hold: {', '.join(ghosts)}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"GDS {path} has no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"GDS {path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"GDS {path} is empty")
    return layout, top


def check_known_layers(layout, top, table):
    # A shape on a layer the kit does not name may be a misnumbered device
    # layer, so the layout cannot be judged
    known = set(table.values())
    unknown = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in known:
            continue
        if not top.begin_shapes_rec(index).at_end():
            unknown.append(f"{info.layer}/{info.datatype}")
    if unknown:
        raise RuleError(f"layers the kit does not name carry shapes: {', '.join(unknown)}")


def flat_region(layout, top, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{value:g} um is off the layout grid of {layout.dbu:g} um")
    return int(round(units))


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def reach_polygon(layout, radius):
    units = radius / layout.dbu
    points = [db.Point(round(units * math.cos(2 * math.pi * step / REACH_SIDES)),
                       round(units * math.sin(2 * math.pi * step / REACH_SIDES)))
              for step in range(REACH_SIDES)]
    return db.Polygon(points)


def check_lu_b(layout, top, layers, rules):
    region = {name: flat_region(layout, top, numbers) for name, numbers in layers.items()}
    reach_um = rule_value(rules, LU_B_KEY)

    # Common derivations of the kit's deck
    chip = db.Region(top.bbox())
    digisub = region["DigiSub.drawing"]
    digisub_gap = digisub - digisub.sized(-um(layout, 0.001))
    pwell = chip - region["PWell.block"] - region["NWell.drawing"] - digisub_gap
    activ = region["Activ.drawing"]
    nactiv = activ - (region["pSD.drawing"] + region["nSD.block"])
    ptap = (activ & region["pSD.drawing"]) & pwell
    nact_fet = nactiv & pwell

    if nact_fet.is_empty():
        raise RuleError("LU.b finds no N+ area outside a well, which points to a layer mix-up")

    reach = ptap.minkowski_sum(reach_polygon(layout, reach_um))
    reach.merge()

    # Every part of N+ beyond the reach is flagged. The kit's deck flags only
    # N+ areas with no part in reach, which passes a long strip tied at one end.
    beyond = nact_fet - reach
    lines = []
    for polygon in beyond.each():
        box = polygon.bbox()
        lines.append(f"  LU.b at {place(layout, box)}: N+ farther than {reach_um:g} um from a "
                     f"substrate tie over {box.width() * layout.dbu:.3f} x "
                     f"{box.height() * layout.dbu:.3f} um")
    summary = (f"LU.b    N+ within {reach_um:g} um of a substrate tie: {len(lines)} violations "
               f"in {nact_fet.count()} N+ areas, {ptap.count()} ties")
    return [summary] + lines, len(lines)


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def check_wide_space(layout, top, layers, rules):
    region = {name: flat_region(layout, top, numbers) for name, numbers in layers.items()}
    if all(region[f"{layer}.drawing"].is_empty() for _, layer, _ in WIDE_RULES):
        raise RuleError("wide-metal spacing finds no metal, which points to a layer mix-up")

    report = []
    total = 0
    for rule, layer, key in WIDE_RULES:
        space = rule_value(rules, key)
        width = rule_value(rules, f"{key}_w")
        run = rule_value(rules, f"{key}_cr")
        metal = region[f"{layer}.drawing"]
        source = metal - region["IND.drawing"] if rule == "TM2.bR" else metal

        # Parts wider than the limit survive an undersize and oversize by half of it
        half = um(layout, width / 2)
        wide = source.sized(-half).sized(half)

        # Measured without shielding. A shielded check, as the kit's deck runs
        # it, misses two wide lines that face each other, because each line's
        # own wide part shields it.
        pairs = metal.separation_check(wide, um(layout, space), False, db.Region.Euclidian,
                                       None, um(layout, run) + 1, None, False)

        # Two wide lines give the same pair twice
        seen = set()
        lines = []
        for pair in pairs.each():
            if pair.bbox() in seen:
                continue
            seen.add(pair.bbox())
            lines.append(f"  {rule} at {place(layout, pair.bbox())}: {layer} space "
                         f"{pair.distance() * layout.dbu:.3f} um beside a line wider than "
                         f"{width:g} um, needs {space:g} um")
        report.append(f"{rule:<7} {space:g} um beside {layer} wider than {width:g} um over a run "
                      f"above {run:g} um: {len(lines)} violations, {wide.count()} wide lines")
        report += lines
        total += len(lines)
    return report, total


CHECKS = {
    "lu_b":       (check_lu_b,       LU_B_LAYERS),
    "wide_space": (check_wide_space, WIDE_LAYERS),
}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--check", choices=sorted(CHECKS), action="append",
                        help="run only this check (repeatable), default all")
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    arguments = parser.parse_args(argv)

    violations = 0
    try:
        root = kit_root()
        table = read_layer_table(root / LAYER_TABLE)
        rules = read_rule_tables([root / path for path in RULE_TABLES])
        layout, top = read_layout(arguments.gds, arguments.top)
        check_known_layers(layout, top, table)
        for name in arguments.check or sorted(CHECKS):
            check, names = CHECKS[name]
            report, found = check(layout, top, resolve_layers(table, names), rules)
            print("\n".join(report))
            violations += found
    except RuleError as error:
        print(f"check_rules: cannot decide: {error}")
        return 2

    if violations:
        print(f"check_rules: {violations} violations in {arguments.gds}")
        return 1
    print(f"check_rules: no violations in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
