#!/usr/bin/env python3

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LATCHUP_DISTANCE = 20.0

# (layers, width above which a line is wide, parallel run above which the rule applies, least space)
WIDE_SPACING = [
    (["Metal1"], 0.30, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
NAMES = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


def default_layer_file():
    root = os.environ.get("PDK_ROOT", "")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_numbers(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read layer map {path}: {error}") from None
    numbers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name", ""), entry.findtext("source", "")
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name[:-len(".drawing")]] = (int(layer), int(datatype))
    missing = [name for name in NAMES if name not in numbers]
    if missing:
        raise RuleError(f"layer map {path} lacks {', '.join(missing)}")
    return numbers


def read_top(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, one expected")
    return layout, tops[0]


def read_regions(path, numbers):
    layout, top = read_top(path)
    regions = {}
    for name in NAMES:
        index = layout.find_layer(*numbers[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{path} holds nothing on the checked layers")
    return layout.dbu, regions


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def latchup(regions, dbu):
    outside = regions["Activ"] - regions["NWell"]
    n_plus = outside - regions["pSD"]
    ties = outside & regions["pSD"]
    if n_plus.is_empty():
        return []

    # a polygon inscribed in the circle keeps the reach on the safe side, by 12 nm at 20 um
    radius = LATCHUP_DISTANCE / dbu
    sides = 128
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                  round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = (n_plus - reach).merged()
    return [f"LU.b: N+ area at {where(polygon.bbox(), dbu)} lies more than {LATCHUP_DISTANCE:g} um "
            f"from a substrate tie" for polygon in far.each()]


def parallel_run(first, second):
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.p1.x, first.p2.x), min(second.p1.x, second.p2.x))
        high = min(max(first.p1.x, first.p2.x), max(second.p1.x, second.p2.x))
        return max(0, high - low), (low, high)
    if first.dx() == 0 and second.dx() == 0:
        low = max(min(first.p1.y, first.p2.y), min(second.p1.y, second.p2.y))
        high = min(max(first.p1.y, first.p2.y), max(second.p1.y, second.p2.y))
        return max(0, high - low), (low, high)
    return 0, None


def probe(edge, other, span, depth):
    """Box reaching depth into the metal behind edge, over span, away from other."""
    low, high = span
    if edge.dy() == 0:
        y = edge.p1.y
        return db.Box(low, y, high, y - depth) if other.p1.y > y else db.Box(low, y, high, y + depth)
    x = edge.p1.x
    return db.Box(x, low, x - depth, high) if other.p1.x > x else db.Box(x, low, x + depth, high)


def wide_spacing(regions, dbu):
    found = []
    for layers, width, run, space in WIDE_SPACING:
        for name in layers:
            metal = regions[name]
            if metal.is_empty():
                continue
            pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection)
            for pair in pairs.each():
                first, second = pair.first, pair.second
                length, span = parallel_run(first, second)
                if span is None or length <= round(run / dbu):
                    continue
                depth = round(width / dbu) + 1
                beside = [edge for edge, other in ((first, second), (second, first))
                          if (db.Region(probe(edge, other, span, depth)) - metal).is_empty()]
                if beside:
                    found.append(f"{name} space: {pair.distance() * dbu:.3f} um at {where(pair.bbox(), dbu)} "
                                 f"beside a line wider than {width:g} um over {length * dbu:.2f} um, "
                                 f"least {space:g} um")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_rules.py",
                                     description="LU.b and wide-line spacing on an SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--layers", default=default_layer_file(), help="KLayout layer properties of the kit")
    arguments = parser.parse_args(argv)
    try:
        dbu, regions = read_regions(arguments.gds, read_layer_numbers(arguments.layers))
        violations = latchup(regions, dbu) + wide_spacing(regions, dbu)
    except RuleError as error:
        print(f"layout_rules.py: {error}", file=sys.stderr)
        return 2
    for line in violations:
        print(line)
    print(f"violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
