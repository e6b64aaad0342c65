#!/usr/bin/env python3
"""Latch-up and wide-metal rule measurement."""

import argparse
import math
import sys
import time

import klayout.db as db

# IHP SG13G2 drawing layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0

# wide-line spacing rules: name, layer, wider than, run above, space
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{letter}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

RULE_NAMES = ("LU.b", "wide-metal")

# circle and bisection accuracy for the largest N+ distance
DISTANCE_RESOLUTION = 0.005
DISTANCE_STEPS = 24
DISK_SIDES_MAX = 256
BOX_ANGLES = 4

# spaces up to this multiple of the rule are reported as the smallest space
SPACE_WINDOW = 2.0

PLACES_SHOWN = 10


class RuleError(Exception):
    """The layout or the arguments do not let a rule be decided."""


def say(text):
    print(text, flush=True)


def violations(count):
    return f"{count} violation" + ("" if count == 1 else "s")


def show_places(rule, layout, markers):
    for polygon in list(markers.each())[:PLACES_SHOWN]:
        center = polygon.bbox().center()
        say(f"{rule}: at x {center.x * layout.dbu:.2f} um, y {center.y * layout.dbu:.2f} um")
    if markers.count() > PLACES_SHOWN:
        say(f"{rule}: {markers.count() - PLACES_SHOWN} more places not shown")


# input

def read_layout(path, top_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")

    # Accept GDSII only. KLayout guesses the format from the content and
    # would take some stray text files for another format.
    if len(header) < 4 or header[2:4] != b"\x00\x02":
        raise RuleError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}")

    cell = layout.cell(top_name)
    if cell is None:
        names = sorted(top.name for top in layout.top_cells())
        raise RuleError(f"no cell {top_name} in {path} (top cells: {' '.join(names) or 'none'})")
    return layout, cell


def flat_region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    if index is None or index < 0:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def microns(layout, value):
    return int(round(value / layout.dbu))


# LU.b

def disk(radius, tolerance):
    # Put the vertices on the circle, so the reach falls short by at most the
    # tolerance and the check errs on the safe side. Few sides keep it fast.
    sides = 4
    if radius > tolerance:
        sides = min(DISK_SIDES_MAX, 4 * math.ceil(math.pi / math.acos(1 - tolerance / radius) / 4))
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                 round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])


def inner_reach(ties, radius):
    # Grow the ties by boxes whose corners lie on the circle. Their union sits
    # inside the circle and costs far less than a full polygon circle.
    reach = db.Region()
    for step in range(BOX_ANGLES + 1):
        angle = math.pi / 2 * step / BOX_ANGLES
        half_x = int(radius * math.cos(angle))
        half_y = int(radius * math.sin(angle))
        reach += ties.minkowski_sum(db.Box(-half_x, -half_y, half_x, half_y))
    return reach


def uncovered(area, ties, radius, tolerance):
    left = area - inner_reach(ties, radius)
    if left.is_empty():
        return left

    # pick the ties that can reach what is left
    near = ties.interacting(db.Region(left.bbox().enlarged(radius, radius)))
    if left.count() < near.count():
        boxes = left.extents(radius)
        boxes.merged_semantics = False
        near = near.interacting(boxes)

    return left - near.minkowski_sum(disk(radius, tolerance))


def largest_distance(layout, nplus, ties, limit, missed):
    # Bisect on the radius and keep only the N+ parts still out of reach,
    # so later steps work on few shapes.
    if missed.is_empty():
        lower, upper, far = 0, limit, nplus
    else:
        box = nplus.bbox() + ties.bbox()
        lower, upper, far = limit, int(math.ceil(math.hypot(box.width(), box.height()))) + 1, missed
    resolution = max(1, microns(layout, DISTANCE_RESOLUTION))
    for _ in range(DISTANCE_STEPS):
        if upper - lower <= resolution:
            break
        middle = (lower + upper) // 2
        left = uncovered(far, ties, middle, resolution)
        if left.is_empty():
            upper = middle
        else:
            lower, far = middle, left
    return upper * layout.dbu


def check_lu_b(layout, cell):
    regions = {name: flat_region(layout, cell, name)
               for name in ("Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub")}
    for name in ("Activ", "pSD"):
        if regions[name].is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"no {name} ({layer}/{datatype}) shapes, so N+ and ties cannot be told apart")

    # derive PWell, N+ and ties
    digisub = regions["DigiSub"]
    digisub_rim = digisub - digisub.sized(-1)
    pwell_outside = regions["NWell"] + regions["PWell.block"] + digisub_rim
    activ = regions["Activ"]
    nplus = (activ - (regions["pSD"] + regions["nSD.block"])) - pwell_outside
    ties = (activ & regions["pSD"]) - pwell_outside
    nplus.merge()
    ties.merge()
    say(f"LU.b: N+ areas outside wells {nplus.count()}, substrate ties {ties.count()}")

    if nplus.is_empty():
        return 0, "no N+ area outside a well"
    if ties.is_empty():
        return nplus.count(), "no substrate tie at all"

    # count N+ areas with any part out of reach
    limit = microns(layout, LU_B_DISTANCE)
    missed = uncovered(nplus, ties, limit, microns(layout, DISTANCE_RESOLUTION))
    count = nplus.interacting(missed).count()
    show_places("LU.b", layout, missed)
    distance = largest_distance(layout, nplus, ties, limit, missed)
    return count, f"largest distance of N+ from a tie {distance:.2f} um (limit {LU_B_DISTANCE:g} um)"


# wide-metal spacing

def wide_part(layout, metal, width):
    # An opening by half the width keeps exactly the parts wider than the width.
    half = microns(layout, width / 2)
    return metal.sized(-half).sized(half)


def spaces_beside(layout, metal, wide, distance, run):
    # Leave shielding off. With it on, a wide neighbour's own edge lies on top
    # of its wide part and hides the gap between two wide lines. A shape in
    # between is narrower than any gap it could hide, so nothing is lost.
    pairs = metal.separation_check(
        wide, microns(layout, distance), False, db.Metrics.Euclidian, None,
        microns(layout, run) + 1, None, False,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.PropertyConstraint.IgnoreProperties, db.ZeroDistanceMode.NeverIncludeZeroDistance)
    return list(pairs.each())


def check_wide_metal(layout, cell):
    metals = {}
    for name in dict.fromkeys(layer for _, layer, _, _, _ in WIDE_RULES):
        metals[name] = flat_region(layout, cell, name)
    if all(region.is_empty() for region in metals.values()):
        raise RuleError("no shapes on Metal1 to Metal5 or TopMetal2")
    inductor = flat_region(layout, cell, "IND")

    total = 0
    worst = None
    for rule, layer, width, run, space in WIDE_RULES:
        metal = metals[layer]
        if metal.is_empty():
            say(f"{rule}: no {layer} shapes")
            continue
        lines = metal - inductor if layer == "TopMetal2" else metal
        wide = wide_part(layout, lines, width)
        if wide.is_empty():
            say(f"{rule}: no {layer} line wider than {width:g} um")
            continue

        # Both lines of a gap can be wide and report the same gap twice,
        # so the markers are merged before they are counted.
        pairs = spaces_beside(layout, metal, wide, space * SPACE_WINDOW, run)
        close = [pair for pair in pairs if pair.distance() < microns(layout, space)]
        markers = db.Region([pair.polygon(1) for pair in close])
        markers.merge()
        count = markers.count()
        total += count
        show_places(rule, layout, markers)

        if not pairs:
            say(f"{rule}: {violations(0)}, no {layer} space below {space * SPACE_WINDOW:g} um "
                f"beside a line wider than {width:g} um")
            continue
        smallest = min(pair.distance() for pair in pairs) * layout.dbu
        say(f"{rule}: {violations(count)}, smallest space {smallest:.3f} um beside a {layer} line "
            f"wider than {width:g} um (limit {space:g} um)")
        if worst is None or smallest / space < worst[0] / worst[2]:
            worst = (smallest, rule, space)

    if worst is None:
        return total, f"no space below {SPACE_WINDOW:g} times the limit beside a wide line"
    smallest, rule, space = worst
    return total, f"smallest space beside a wide line {smallest:.3f} um ({rule}, limit {space:g} um)"


CHECKS = {"LU.b": check_lu_b, "wide-metal": check_wide_metal}


# report

def parse(argv):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("top", help="top cell to check")
    parser.add_argument("--rule", action="append", choices=RULE_NAMES,
                        help="check only this rule (can be repeated)")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse(argv)
    rules = list(dict.fromkeys(arguments.rule or RULE_NAMES))
    start = time.monotonic()

    say(f"reading {arguments.gds}, top cell {arguments.top}")
    try:
        layout, cell = read_layout(arguments.gds, arguments.top)
    except RuleError as error:
        say(f"error: {error}")
        say(f"FAIL: {' and '.join(rules)} cannot run")
        return 2
    say(f"database unit {layout.dbu:g} um, bounding box "
        f"{cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")

    held, broken, failed = [], [], []
    for rule in rules:
        try:
            count, figure = CHECKS[rule](layout, cell)
        except RuleError as error:
            say(f"{rule}: cannot run, {error}")
            failed.append(rule)
            continue
        except Exception as error:
            say(f"{rule}: cannot run, {type(error).__name__}: {error}")
            failed.append(rule)
            continue
        say(f"{rule}: {violations(count)}, {figure}")
        (broken if count else held).append(rule)

    # A rule that could not run outranks a broken one in the exit code.
    elapsed = time.monotonic() - start
    if failed or broken:
        parts = [f"{' and '.join(failed)} cannot run"] if failed else []
        parts += [f"{' and '.join(broken)} broken"] if broken else []
        say(f"FAIL: {', '.join(parts)} ({elapsed:.1f} s)")
        return 2 if failed else 1
    verb = "holds" if len(held) == 1 else "hold"
    say(f"PASS: {' and '.join(held)} {verb} ({elapsed:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
