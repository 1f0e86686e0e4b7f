#!/usr/bin/env python3
"""Layout rule cases

Run with $PYTHON_EXE (klayout module): layout_rules_cases.py FOLDER
Writes small GDS files into FOLDER, each with one known violation of
LU.b or a wide-metal spacing rule or its clean twin just inside the limit,
plus unreadable and empty files, and FOLDER/manifest.tsv with one line per
case: file, top cell (- for all), expected result (clean, cannot, or the rule
name) and a fragment that the finding must print (- for none).
Layer numbers are the kit's drawn layers (sg13g2.lyp), typed here so that
the script's own reading of the layer map is tested too.
"""
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
STEP = 0.01
folder = Path(sys.argv[1])
folder.mkdir(parents=True, exist_ok=True)
manifest = []


def write(name, shapes, expect, fragment="-", tops=None, top="-"):
    """shapes: list of (layer, x1, y1, x2, y2) in um, in the order drawn"""
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, cell_shapes in (tops or {"TOP": shapes}).items():
        cell = layout.create_cell(cell_name)
        for layer, x1, y1, x2, y2 in cell_shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(folder / f"{name}.gds"))
    manifest.append(f"{name}.gds\t{top}\t{expect}\t{fragment}")


def tie(x, y, size=2.0):
    return [(ACTIV, x, y, x + size, y + size), (PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def n_area(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b: N+ right and left of the tie, its far corner 20 um +- 10 nm away
write("lub_right_violation", tie(0, 0) + n_area(10, 0, 22 + STEP, 2), "LU.b", "20.010 um from the nearest tie")
write("lub_right_clean", tie(0, 0) + n_area(10, 0, 22 - STEP, 2), "clean")
write("lub_left_violation", n_area(-20 - STEP, 0, -10, 2) + tie(0, 0), "LU.b", "20.010 um from the nearest tie")
write("lub_left_clean", n_area(-20 + STEP, 0, -10, 2) + tie(0, 0), "clean")
# Diagonal: Euclidean distance, not square or Manhattan
write("lub_diagonal_violation", tie(0, 0) + n_area(15.15, 15.15, 16.15, 16.15), "LU.b", "20.011 um from the nearest tie")
write("lub_diagonal_clean", tie(0, 0) + n_area(15.13, 15.13, 16.13, 16.13), "clean")
# Two ties, the far one (25 um) drawn first or second; the near one just in or out
for order in ("far_first", "far_second"):
    for case, gap in (("violation", 20 + STEP), ("clean", 20 - STEP)):
        far, near = tie(-27, 0), tie(gap, 0)
        shapes = n_area(0, 0, 1, 2) + (far + near if order == "far_first" else near + far)
        write(f"lub_two_ties_{order}_{case}", shapes, "LU.b" if case == "violation" else "clean",
              "20.010 um from the nearest tie" if case == "violation" else "-")
# A guard ring 20 um from the centre of its opening, and 20.02 um:
# the point farthest from the ring lies inside the N+ area, at no corner
for case, inner in (("clean", 40.0), ("violation", 40.04)):
    outer = inner + 4
    sides = [(0, 0, outer, 2), (0, outer - 2, outer, outer), (0, 0, 2, outer), (outer - 2, 0, outer, outer)]
    ring = [(ACTIV,) + side for side in sides] + [(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2) for x1, y1, x2, y2 in sides]
    centre = outer / 2
    write(f"lub_guard_ring_{case}", ring + n_area(centre - 0.1, centre - 0.1, centre + 0.1, centre + 0.1),
          "LU.b" if case == "violation" else "clean", "20.020 um from the nearest tie" if case == "violation" else "-")
# p+ inside the n-well is no substrate tie
write("lub_tie_in_nwell_violation", tie(0, 0) + [(NWELL, -1, -1, 3, 3)] + n_area(5, 0, 6, 2), "LU.b", "no substrate tie")
# N+ inside the n-well is not checked
write("lub_nplus_in_nwell_clean", [(NWELL, -1, -1, 40, 3)] + n_area(30, 0, 31, 2), "clean")
# A strip that reaches the tie zone but ends 28 um away
write("lub_long_strip_violation", tie(0, 0) + n_area(4, 0, 30, 0.5), "LU.b", "28.000 um from the nearest tie")


# Wide-metal spacing: rule, layer, space, width, run, narrow line width
def lines(layer, wide_width, space, run, narrow, wide_left):
    length = run + 2
    wide = (0.0, 0.0, wide_width, length)
    narrow_box = (wide_width + space, 1.0, wide_width + space + narrow, 1.0 + run)
    if not wide_left:
        wide = (narrow + space, 0.0, narrow + space + wide_width, length)
        narrow_box = (0.0, 1.0, narrow, 1.0 + run)
    return [(METAL[layer],) + wide, (METAL[layer],) + narrow_box]


RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0, 0.16),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0, 0.16),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0, 0.2),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0, 0.2),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0, 0.2),
    ("M4.f", "Metal4", 0.60, 10.0, 10.0, 0.2),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0, 0.2),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]
for rule, layer, space, width, run, narrow in RULES:
    stem = rule.replace(".", "").lower()
    over = f"space {space - STEP:.3f} um"
    for side in ("left", "right"):
        wide_left = side == "left"
        write(f"{stem}_wide_{side}_violation", lines(layer, width + STEP, space - STEP, run + STEP, narrow, wide_left), rule, over)
        write(f"{stem}_wide_{side}_clean_space", lines(layer, width + STEP, space, run + STEP, narrow, wide_left), "clean")
    write(f"{stem}_clean_width", lines(layer, width, space - STEP, run + STEP, narrow, True), "clean")
    write(f"{stem}_clean_run", lines(layer, width + STEP, space - STEP, run, narrow, False), "clean")
# The kit leaves TopMetal2 under IND out of TM2.bR
write("tm2br_inductor_clean", lines("TopMetal2", 5 + STEP, 5 - STEP, 50 + STEP, 2.0, True) + [(IND, -1, -1, 6, 53)], "clean")
# A narrow stub joined to a wide line is no neighbour
write("m1_stub_clean", [(METAL["Metal1"], 0, 0, 1, 5), (METAL["Metal1"], 1, 2, 4, 2.16)], "clean")

# Two top cells, the violation in the second
two = {"CLEAN": tie(0, 0) + n_area(4, 0, 6, 2), "FAULTY": lines("Metal1", 0.31, 0.21, 1.01, 0.16, True)}
write("two_tops_all", None, "M1.e", "space 0.210 um", tops=two)
write("two_tops_clean_one", None, "clean", tops=two, top="CLEAN")
write("two_tops_absent_cell", None, "cannot", tops=two, top="ABSENT")

# Files that cannot be checked
(folder / "garbled_text.gds").write_text("This is not a GDS stream.\n")
manifest.append("garbled_text.gds\t-\tcannot\t-")
whole = (folder / "lub_right_clean.gds").read_bytes()
(folder / "garbled_truncated.gds").write_bytes(whole[: len(whole) // 2])
manifest.append("garbled_truncated.gds\t-\tcannot\t-")
(folder / "empty_file.gds").write_bytes(b"")
manifest.append("empty_file.gds\t-\tcannot\t-")
write("empty_cell", [], "cannot")
manifest.append("missing.gds\t-\tcannot\t-")

(folder / "manifest.tsv").write_text("\n".join(manifest) + "\n")
print(f"layout_rules_cases: {len(manifest)} cases in {folder}")
