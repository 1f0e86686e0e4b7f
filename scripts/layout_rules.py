#!/usr/bin/env python3
"""Layout rule measurement: latch-up tie distance and wide-metal spacing

Usage: $PYTHON_EXE scripts/layout_rules.py GDS [TOP]

Measures two groups of IHP SG13G2 rules on a drawn GDS, in every top cell
or in TOP alone, and prints one line per finding with its place in um.
Exit status: 0 clean, 1 on any finding, 2 when the check cannot run (missing,
unreadable or empty GDS, unknown top cell, no kit layer map).

Layer numbers come from the kit's layer map (sg13g2.lyp); the derivations
and limits follow the kit's KLayout DRC deck (rule decks 7_2_latchup,
5_16_metal1, 5_17_metaln, 5_25_topmetal2 and sg13g2_tech_default.json):

LU.b    "Max. space from any portion of N+Activ inside PWell to an pSD-PWell
        tie is 20.00 um". PWell is everything outside NWell, PWell.block and
        the DigiSub outline; N+Activ is Activ outside pSD and nSD.block; a tie
        is Activ under pSD in PWell. Every part of each N+ area is checked,
        as the wording says, by Euclidean distance. The kit's deck flags only
        an N+ area that no grown tie touches, so it passes a long N+ strip
        whose far end is out of reach; this script flags that end.
M1.e    0.22 um beside a Metal1 line wider than 0.3 um, parallel run > 1 um
M1.f    0.60 um beside a Metal1 line wider than 10 um, parallel run > 10 um
Mn.e    0.24 um beside a Metal2..5 line wider than 0.39 um, run > 1 um
Mn.f    0.60 um beside a Metal2..5 line wider than 10 um, run > 10 um
TM2.bR  5.0 um beside a TopMetal2 line wider than 5 um (outside IND), run
        > 50 um; a recommended rule, run by the deck only in its
        recommended mode.
A line is wider than W where it survives shrinking by W/2 and regrowing,
and a run is more than R where the facing edges project onto each other
over at least R + 1 nm, as in the deck.
"""
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LATCHUP_REACH_UM = 20.0
# Rule, layer, space, width, run (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
] + [
    (f"M{index}.{letter}", f"Metal{index}", space, width, run)
    for index in (2, 3, 4, 5)
    for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.60, 10.0, 10.0))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]
LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub", "IND",
          "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def fail(message):
    print(f"layout_rules: cannot check: {message}", flush=True)
    sys.exit(2)


def kit_layers():
    """Layer and datatype of each drawn layer, from the kit's layer map"""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_MAP
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"kit layer map {path}: {error}")
    sources = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))
    found = {}
    for layer in LAYERS:
        key = layer if "." in layer else f"{layer}.drawing"
        if key not in sources:
            fail(f"kit layer map {path} has no {key}")
        found[layer] = sources[key]
    return found


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(value, dbu):
    return value * dbu


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) .. ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def point_to_segment(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def distance_to(point, polygons):
    """Euclidean distance from a point to the nearest of the polygons, in dbu"""
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, point_to_segment(point, edge))
    return best


def check_latchup(layout, cell, layers):
    dbu = layout.dbu
    activ, psd = region(layout, cell, layers["Activ"]), region(layout, cell, layers["pSD"])
    nsd_block, nwell = region(layout, cell, layers["nSD.block"]), region(layout, cell, layers["NWell"])
    pwell_block, digisub = region(layout, cell, layers["PWell.block"]), region(layout, cell, layers["DigiSub"])
    extent = db.Region(cell.bbox())
    digisub_outline = digisub - digisub.sized(-1)
    pwell = extent - pwell_block - nwell - digisub_outline
    n_active = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    print(f"  LU.b: {n_active.count()} N+ areas in p-well, {ties.count()} substrate ties", flush=True)
    findings = []
    if n_active.is_empty():
        return findings
    # Circle drawn 1 dbu outside 20 um, so that no point within 20 um is
    # flagged after its vertices snap to the grid; lenient by 2 nm at most
    sides = 512
    radius = (LATCHUP_REACH_UM / dbu + 1) / math.cos(math.pi / sides)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * (k + 0.5) / sides)),
                                  round(radius * math.sin(2 * math.pi * (k + 0.5) / sides))) for k in range(sides)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    tie_polygons = list(ties.each())
    for area in n_active.each():
        beyond = db.Region(area) - reach
        if beyond.is_empty():
            continue
        far_point, far = None, -1.0
        for piece in beyond.each():
            # Corners, and the middle, where a ring's farthest point lies
            middle = piece.bbox().center()
            for point in list(piece.each_point_hull()) + ([middle] if piece.inside(middle) else []):
                distance = distance_to(point, tie_polygons) if tie_polygons else math.inf
                if distance > far:
                    far_point, far = point, distance
        where = "no substrate tie in the cell" if not tie_polygons else \
            f"its point ({far_point.x * dbu:.3f}, {far_point.y * dbu:.3f}) um is {far * dbu:.3f} um from the nearest tie"
        findings.append(f"LU.b: N+ area {place(area.bbox(), dbu)} has parts beyond {LATCHUP_REACH_UM:g} um of every "
                        f"substrate tie, {place(beyond.bbox(), dbu)}; {where}")
    return findings


def projection(first, second):
    """Length over which two edges face each other, in dbu"""
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    a = sorted(((first.p1.x * ux + first.p1.y * uy), (first.p2.x * ux + first.p2.y * uy)))
    b = sorted(((second.p1.x * ux + second.p1.y * uy), (second.p2.x * ux + second.p2.y * uy)))
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def check_spacing(layout, cell, layers):
    dbu = layout.dbu
    findings = []
    for rule, layer, space, width, run in SPACING_RULES:
        metal = region(layout, cell, layers[layer])
        if metal.is_empty():
            continue
        lines = metal - region(layout, cell, layers["IND"]) if rule == "TM2.bR" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen:
                continue
            seen.add(key)
            findings.append(f"{rule}: {layer} space {pair.distance() * dbu:.3f} um < {space:g} um beside a line wider than "
                            f"{width:g} um over a parallel run of {projection(pair.first, pair.second) * dbu:.3f} um, "
                            f"at {place(box, dbu)}")
    print(f"  spacing: {len(SPACING_RULES)} wide-line rules checked", flush=True)
    return findings


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__.split("\n\n")[1])
        sys.exit(2)
    path = Path(arguments[0])
    if not path.is_file():
        fail(f"{path}: no such file")
    if path.stat().st_size == 0:
        fail(f"{path}: empty file")
    layers = kit_layers()
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path}: unreadable: {str(error).splitlines()[0]}")
    tops = list(layout.top_cells())
    if not tops or all(cell.bbox().empty() for cell in tops):
        fail(f"{path}: no cell with shapes")
    if len(arguments) == 2:
        tops = [cell for cell in tops if cell.name == arguments[1]]
        if not tops:
            fail(f"{path}: no top cell named {arguments[1]}")
    findings = []
    for cell in tops:
        print(f"layout_rules: {path.name}: top cell {cell.name}, {place(cell.bbox(), layout.dbu)}", flush=True)
        if cell.bbox().empty():
            fail(f"{path}: top cell {cell.name} has no shapes")
        for finding in check_latchup(layout, cell, layers) + check_spacing(layout, cell, layers):
            print(f"{cell.name}: {finding}", flush=True)
            findings.append(finding)
    print(f"layout_rules: {len(findings)} finding{'' if len(findings) == 1 else 's'} in {len(tops)} top "
          f"cell{'' if len(tops) == 1 else 's'}", flush=True)
    sys.exit(1 if findings else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
