#!/usr/bin/env python3
"""Static sizing search for the trip window of the detector core

Each candidate sizing of the detect stage, range switch and compare pair
(with its gain inverter, EVAL held high) is written as a static deck, one
deck a corner of the locked limits file. Each deck sweeps the rail with .dc
at -40, 27 and 125 C and both settings and takes the static trip where the
gain inverter's input equals its output, as benches/trip.spice and
benches/core_static.spice do, read as the rail where CMP crosses VM, the
node of a copy of the gain inverter with its input tied to its output:
30 trips a candidate. The merit is the largest distance of any of them
from its setting's nominal (1.10 or 1.20 V).

At tt, 27 C the same deck also gives, with the rail held at each setting's
trip, the trip's weight on each matched group (delvto and factuo of every
finger of the group together, the kit's own draws, and one kit sigma of
each r3_cmc draw of each rppd instance), from the gain inverter's input
less output at small shifts each way over its slope against the rail. The
group weights times the kit's sigmas (as scripts/sigma_budget.py reads the
kit's mismatch formula, with the width and length slopes of each size from
copies 10 nm off) give the mismatch estimate, held at 8 mV or less. The
static current of the detect stage, range switch and compare at VDD 1.20 V
replaces the drawn sizing's share of the supply current rows, held under
10 uA. S, the slope of the switching point against the rail less that of
VCMP, is the inverse of the trip's weight on an offset in series with the
compare's input.

The search is a differential evolution with fixed seeds, limited by
candidate count; each worker runs one ngspice at a time in its own folder.
It ranks candidates by their centred merit: each setting's half spread, the
larger of the two, with the string and tap that would centre both settings,
to first order from the trip's weights on the two resistors at tt, 27 C,
carried into the population (a centring over 20 % costs extra). The last 30
candidates are the best centred ones, centred and run again (three rounds).
The best candidate is the one with the smallest merit as run, with the
mismatch and current limits as penalties. A SIGTERM or SIGINT ends the
search after the generation under way and writes the report.

  trip_sizing_search.py search [--candidates N] [--workers N] [--folder DIR]
  trip_sizing_search.py candidate-zero [--folder DIR]
"""
import argparse
import concurrent.futures
import json
import math
import os
import random
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sigma_budget  # noqa: E402  (kit mismatch parameters and width and length slopes)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "maytrip.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
TECH = KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"

NOMINAL = {0: 1.10, 1: 1.20}
SETTING = {0: "1.10 V", 1: "1.20 V"}
MARGIN = 0.005          # V to each window edge for adoption
SIGMA_LIMIT = 0.008     # V, mismatch estimate at each setting
CURRENT_LIMIT = 10.0    # uA, supply current rows
# Supply current rows today (tt, VDD 1.20 V, WL_IN pulsing, extracted core,
# datasheet "Supply current"), by setting
CURRENT_ROWS = {0: 7.458, 1: 8.828}
CURRENT_RAIL = 1.20
# Rail sweep, V: CMP less VM is smooth enough that a 10 mV step gave the
# drawn sizing's trips within 0.1 mV of a 1 mV step at ss_cold_rhigh
SWEEP = (0.90, 1.45, 0.01)
# Shifts of the held-trip sweep, each way: V of rail, input offset and
# threshold; relative beta and resistance
RAIL_SHIFT, INPUT_SHIFT, VTH_SHIFT, BETA_SHIFT, RES_SHIFT = 1e-4, 5e-5, 5e-5, 5e-3, 5e-3
OPTIONS = "method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8 gmin=1e-11"
RPPD_W = 1.0                     # um, the string's own width
# Crossings where the second cut's trips missed the windows (design notes,
# "Crossings and segment width")
CROSSING_POINTS = (("sf_hot", "sf", 125), ("fs_cold", "fs", -40))


def fail(message):
    raise SystemExit(f"trip sizing search: {message}")


# The kit's layout bounds

def kit_bounds():
    """Minimum and maximum W and L (um) of each device, and the rppd's most segments"""
    try:
        tech = json.loads(TECH.read_text())["techParams"]
    except (OSError, KeyError, ValueError) as problem:
        fail(f"cannot read the kit's technology parameters {TECH}: {problem}")

    def um(key):
        return sigma_budget.spice_number(tech[key]) * 1e6

    bounds = {}
    for model, prefix in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos"),
                          ("sg13_hv_nmos", "nmosHV"), ("sg13_hv_pmos", "pmosHV"), ("rppd", "rppd")):
        bounds[model] = {"w": (um(f"{prefix}_minW"), um(f"{prefix}_maxW")),
                         "l": (um(f"{prefix}_minL"), um(f"{prefix}_maxL"))}
    bounds["rppd"]["segments"] = int(tech["rppd_maxB"]) + 1
    return bounds


BOUNDS = kit_bounds()


# Candidates
#
# Sizes in um. Groups of matched fingers, each finger its own instance:
#   hv_*: sg13_hv PMOS half of the compare (source at PMID)
#   lv_*: sg13_lv PMOS half of the compare (source at VDD)
#   n_*: compare NMOS; deg: rppd segments of 1/deg_l um between the
#        compare NMOS sources and VSS (0: sources at VSS)
#   d_*: detect diode
#   string: segments from the enable switch to TAP_HI, seg: their length,
#   tap: the one segment from TAP_HI down to VDET

INTEGER = ("hv_n", "lv_n", "n_n", "d_n", "string", "deg")
# Search ranges, inside the kit's bounds
RANGES = {
    "hv_n": (1, 8), "hv_w": (0.30, 1.0), "hv_l": (0.40, 10.0),
    "lv_n": (1, 8), "lv_w": (0.15, 1.0), "lv_l": (0.13, 10.0),
    "n_n": (4, 32), "n_w": (0.15, 2.0), "n_l": (0.30, 10.0),
    "d_n": (1, 8), "d_w": (1.0, 10.0), "d_l": (0.5, 10.0),
    "string": (20, 101), "seg": (2.0, 40.0), "tap": (0.5, 60.0),
    "deg": (0, 40), "deg_l": (0.5, 20.0),
}
KEYS = list(RANGES)


def check_size(label, model, width, length):
    """A device the kit cannot draw is refused (the models simulate it without a warning)"""
    limits = BOUNDS[model]
    for name, value in (("w", width), ("l", length)):
        low, high = limits[name]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"{label}: {model} {name.upper()} = {value:g} um outside the kit's {low:g} to {high:g} um")


def check_candidate(c):
    for key in INTEGER:
        if c[key] != int(c[key]):
            raise ValueError(f"{key} = {c[key]} is not a whole number")
    for key in ("hv_n", "lv_n", "n_n", "d_n", "string"):
        if c[key] < 1:
            raise ValueError(f"{key} = {c[key]}: at least one is needed")
    if c["deg"] < 0:
        raise ValueError(f"deg = {c['deg']} is negative")
    check_size("compare sg13_hv PMOS", "sg13_hv_pmos", c["hv_w"], c["hv_l"])
    check_size("compare sg13_lv PMOS", "sg13_lv_pmos", c["lv_w"], c["lv_l"])
    check_size("compare NMOS", "sg13_lv_nmos", c["n_w"], c["n_l"])
    check_size("detect diode", "sg13_lv_nmos", c["d_w"], c["d_l"])
    check_size("string segment", "rppd", RPPD_W, c["seg"])
    check_size("tap segment", "rppd", RPPD_W, c["tap"])
    check_size("degeneration segment", "rppd", RPPD_W, c["deg_l"])
    most = BOUNDS["rppd"]["segments"]
    for key in ("string", "deg"):
        if c[key] > most:
            raise ValueError(f"{key} = {c[key]} segments: one kit rppd holds at most {most}")


def drawn_sizing():
    """Candidate zero: the sizing of cells/detect.spice and cells/compare.spice"""
    cells = sigma_budget.read_subckts([ROOT / "cells" / "detect.spice", ROOT / "cells" / "compare.spice"])
    groups = {}
    for cell in ("detect", "compare"):
        for item in cells[cell]:
            base = f"{cell}.{item['name'].split('[')[0]}"
            groups.setdefault(base, []).append(item)

    def group(base, model):
        items = groups.get(base)
        if not items or any(item["model"] != model for item in items):
            fail(f"drawn sizing: no {model} group {base}")
        sizes = {sigma_budget.size({"path": [base], "parameters": item["parameters"]})[:2] for item in items}
        if len(sizes) != 1:
            fail(f"drawn sizing: {base} fingers differ in size")
        width, length = sizes.pop()
        return len(items), round(width, 4), round(length, 4)

    c = {}
    c["hv_n"], c["hv_w"], c["hv_l"] = group("compare.xm4", "sg13_hv_pmos")
    c["lv_n"], c["lv_w"], c["lv_l"] = group("compare.xm25", "sg13_lv_pmos")
    c["n_n"], c["n_w"], c["n_l"] = group("compare.xm5", "sg13_lv_nmos")
    c["d_n"], c["d_w"], c["d_l"] = group("detect.xm4", "sg13_lv_nmos")
    string = groups["detect.xr1"][0]
    tap = groups["detect.xr2"][0]
    _, seg, _, _, segments = sigma_budget.size({"path": ["xr1"], "parameters": string["parameters"]})
    _, tap_l, _, _, tap_segments = sigma_budget.size({"path": ["xr2"], "parameters": tap["parameters"]})
    c["string"], c["seg"], c["tap"] = segments, round(seg, 4), round(tap_l, 4)
    if tap_segments > 1:
        # a folded tap: the search's candidates have a one-segment tap
        c["tap_segments"] = tap_segments
    c["deg"], c["deg_l"] = 0, round(seg, 4)
    if "compare.xrs" in groups:
        # the compare NMOS's source degeneration
        _, deg_l, _, _, c["deg"] = sigma_budget.size({"path": ["xrs"], "parameters": groups["compare.xrs"][0]["parameters"]})
        c["deg_l"] = round(deg_l, 4)
    return c


# Decks

def corners():
    limits = tomllib.loads(LIMITS.read_text())
    found = [corner for corner in limits.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", [])}
    windows, temperatures = {}, None
    for range_sel, name in ((0, "trip_1v10"), (1, "trip_1v20")):
        row = rows.get(name)
        if not row or row.get("at", {}).get("range_sel") != range_sel:
            fail(f"{LIMITS}: no row {name} at range_sel = {range_sel}")
        windows[range_sel] = (row["min"], row["max"])
        temps = row["at"].get("temp")
        if temperatures is not None and temps != temperatures:
            fail(f"{LIMITS}: the trip rows run at different temperatures")
        temperatures = temps
    if len(found) != 5 or not temperatures:
        fail(f"{LIMITS}: expected five corners and the trip rows' temperatures")
    return found, windows, temperatures


def crossing_corner(name):
    text = tomllib.loads(CROSSINGS.read_text())
    for corner in text.get("corner", []):
        if corner["name"] == name:
            return corner
    fail(f"{CROSSINGS}: no crossing {name}")


def header(corner):
    """Model sections as signoff sim writes them for a corner"""
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {MODELS / library} {section}" for library, section in sections]
    return lines + [f".include {MODELS / 'sg13g2_bondpad.lib'}"]


# Perturbations of the held-trip sweep: each is a step of the selector
# source vsel, which switches on one shift at a time (two steps: + and -)
def perturbations(c):
    """Label, kind and size of each shift, in the order of the selector's steps"""
    found = [("rail", "rail", RAIL_SHIFT), ("input", "input", INPUT_SHIFT)]
    for label, *_ in groups(c):
        found.append((f"{label}:vth", "vth", VTH_SHIFT))
        found.append((f"{label}:beta", "beta", BETA_SHIFT))
    for label, *_ in resistors(c):
        found.append((f"{label}:r", "r", RES_SHIFT))
    return found


def switch(c, label):
    """B-source factor that is +1 at this shift's first step, -1 at its second, else 0"""
    index = [item[0] for item in perturbations(c)].index(label)
    plus, minus = 2 * index + 1, 2 * index + 2
    return f"((abs(v(sel)-{plus})<0.5 ? 1 : 0)-(abs(v(sel)-{minus})<0.5 ? 1 : 0))"


def netlist(c):
    """Static circuit of one candidate, with the held-trip sweep's shift sources (zero unless selected)

    Threshold shifts are gate offsets of a whole group, beta shifts a current of
    the group's own scaled by the shift in parallel with it, resistor shifts a
    series voltage of the resistor's own scaled by the shift."""
    check_candidate(c)

    def on(label, size):
        return f"{size:g}*{switch(c, label)}"

    lines = [
        "* Rail through the trip bench's source resistance; vsel selects one shift",
        "vrail rail 0 dc 1.2",
        f"brail vdd1 rail v={on('rail', RAIL_SHIFT)}",
        "rrail vdd1 vdd 2",
        "vsel sel 0 dc 0",
        "* EN high; RSEL at 0 or the rail (gain 0 or 1); EVAL high, so EQ low and EQ_B high",
        "ersel rsel 0 vdd 0 0",
        "* Detect stage (cells/detect.spice)",
        "xm1 en_b vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xm2 en_b vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
        "xm3 top en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        f"bxr1 top top1 v={on('string XR1:r', RES_SHIFT)}*(v(top1)-v(tap_hi))",
        f"xr1 top1 tap_hi 0 rppd w={RPPD_W:g}u l={c['seg']:.4g}u m=1 b={c['string'] - 1}",
        f"bxr2 tap_hi tap1 v={on('tap XR2:r', RES_SHIFT)}*(v(tap1)-v(vdet))",
        f"xr2 tap1 vdet 0 rppd w={RPPD_W:g}u l={c['tap']:.4g}u m=1 b={c.get('tap_segments', 1) - 1}",
        "vsd vdet vdetd 0",
        f"bbd vdetd 0 i={on('detect diode:beta', BETA_SHIFT)}*i(vsd)",
        f"bgd vdg vdet v={on('detect diode:vth', VTH_SHIFT)}",
    ]
    lines += [f"xd_{i} vdetd vdg 0 0 sg13_lv_nmos w={c['d_w']:.4g}u l={c['d_l']:.4g}u ng=1 m=1" for i in range(c["d_n"])]
    lines += [
        "* Range switch (cells/rangesw.spice)",
        "xmp1 rsel_n rsel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
        "xmn1 rsel_n rsel 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
        "xmp2 vcmp rsel vdet vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "xmn2 vdet rsel_n vcmp 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "xmp3 vcmp rsel_n tap_hi vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "xmn3 tap_hi rsel vcmp 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "* Compare pair (cells/compare.spice); bin, an offset in series with its input, gives S",
        f"bin vg vcmp v={on('input', INPUT_SHIFT)}",
        f"bgh vgh vg v={on('compare sg13_hv PMOS:vth', VTH_SHIFT)}",
        f"bgl vgl vg v={on('compare sg13_lv PMOS:vth', VTH_SHIFT)}",
        f"bgn vgn vg v={on('compare NMOS:vth', VTH_SHIFT)}",
        "vsl vdd vddl 0",
        f"bbl vddl pmid i={on('compare sg13_lv PMOS:beta', BETA_SHIFT)}*i(vsl)",
        "vsh pmid pmidh 0",
        f"bbh pmidh cmp i={on('compare sg13_hv PMOS:beta', BETA_SHIFT)}*i(vsh)",
        "vsn cmp cmpn 0",
    ]
    source = "nsrc" if c["deg"] else "0"
    lines.append(f"bbn cmpn {source} i={on('compare NMOS:beta', BETA_SHIFT)}*i(vsn)")
    lines += [f"xhv_{i} cmp vgh pmidh vdd sg13_hv_pmos w={c['hv_w']:.4g}u l={c['hv_l']:.4g}u ng=1 m=1" for i in range(c["hv_n"])]
    lines += [f"xlv_{i} pmid vgl vddl vdd sg13_lv_pmos w={c['lv_w']:.4g}u l={c['lv_l']:.4g}u ng=1 m=1" for i in range(c["lv_n"])]
    lines += [f"xn_{i} cmpn vgn {source} 0 sg13_lv_nmos w={c['n_w']:.4g}u l={c['n_l']:.4g}u ng=1 m=1" for i in range(c["n_n"])]
    if c["deg"]:
        lines += [f"bxrd nsrc nsrc1 v={on('degeneration:r', RES_SHIFT)}*(v(nsrc1))",
                  f"xrd nsrc1 0 0 rppd w={RPPD_W:g}u l={c['deg_l']:.4g}u m=1 b={c['deg'] - 1}"]
    lines += [
        "* Gain inverter and the equaliser, off",
        "xm7 vout cmp vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1",
        "xm8 vout cmp 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1",
        "xm9 cmp 0 vout 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1",
        "xm10 vout vdd cmp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1",
        "* The gain inverter's switching point: a copy with input tied to output, on a",
        "* copy of the rail, so the trip (its input equal to its output) is where CMP",
        "* equals VM, a crossing smooth enough to interpolate on a coarse sweep",
        "erep vddr 0 vdd 0 1",
        "vsp vddr vddrp 0",
        f"bbp vddrp vm i={on('gain PMOS:beta', BETA_SHIFT)}*i(vsp)",
        "vsm vm vmd 0",
        f"bbm vmd 0 i={on('gain NMOS:beta', BETA_SHIFT)}*i(vsm)",
        f"bgp vmp vm v={on('gain PMOS:vth', VTH_SHIFT)}",
        f"bgm vmn vm v={on('gain NMOS:vth', VTH_SHIFT)}",
        "xm7r vm vmp vddrp vddr sg13_lv_pmos w=0.15u l=4u ng=1 m=1",
        "xm8r vmd vmn 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1",
    ]
    return lines


# Matched groups for the mismatch estimate: label, finger count, model, W and L (um)
def groups(c):
    return [("compare NMOS", c["n_n"], "sg13_lv_nmos", c["n_w"], c["n_l"]),
            ("detect diode", c["d_n"], "sg13_lv_nmos", c["d_w"], c["d_l"]),
            ("compare sg13_hv PMOS", c["hv_n"], "sg13_hv_pmos", c["hv_w"], c["hv_l"]),
            ("compare sg13_lv PMOS", c["lv_n"], "sg13_lv_pmos", c["lv_w"], c["lv_l"]),
            ("gain NMOS", 1, "sg13_lv_nmos", 0.15, 4.0),
            ("gain PMOS", 1, "sg13_lv_pmos", 0.15, 4.0)]


# Resistor instances (one kit mismatch draw each): label, segment length key, segments
def resistors(c):
    found = [("string XR1", c["seg"], c["string"]), ("tap XR2", c["tap"], c.get("tap_segments", 1))]
    if c["deg"]:
        found.append(("degeneration", c["deg_l"], c["deg"]))
    return found


def control(c, temperatures, weights):
    """Trips at each temperature and setting; at tt, 27 C also the held-trip sweep and the current"""
    start, stop, step = SWEEP
    count = 2 * len(perturbations(c))
    lines = [".control", "set num_threads=1", "save v(cmp) v(vm) i(vrail)"]
    for temp in temperatures:
        for range_sel in NOMINAL:
            lines += [f"option temp={temp}", f"alter ersel gain={range_sel}", "set held = 0",
                      f"dc vrail {start} {stop} {step}", "let gap = v(cmp) - v(vm)", "let trip = 0",
                      "meas dc trip when gap=0 cross=1",
                      "if trip > 0",
                      '  set held = "$&trip"',
                      f'  echo "result trip {temp} {range_sel} $held"',
                      "else",
                      f'  echo "result notrip {temp} {range_sel}"',
                      "end"]
            if weights and temp == 27:
                lines += ["let current = 0", f"meas dc current find i(vrail) at={CURRENT_RAIL}",
                          f'echo "result current {range_sel} $&current"', "destroy all",
                          "if $held > 0",
                          "  alter vrail dc=$held",
                          f"  dc vsel 0 {count} 1",
                          "  let gap = v(cmp) - v(vm)",
                          f'  echo "result gaps {range_sel} $&gap"',
                          "  alter vrail dc=1.2",
                          "end"]
            lines.append("destroy all")
    lines += ["quit 0", ".endc", ".end"]
    return lines


def deck(c, corner, temperatures, weights=False, title=""):
    lines = [f"* Static trip sizing candidate, {title or corner['name']}",
             "* Generated by scripts/trip_sizing_search.py (make sizing-search); do not edit"]
    lines += header(corner)
    lines += [f".option {OPTIONS}", f".temp {temperatures[0]}"]
    lines += netlist(c)
    lines += control(c, temperatures, weights)
    return "\n".join(lines) + "\n"


def resistor_deck(c):
    """Relative change of each rppd instance for one kit sigma of each r3_cmc draw, at res_typ, 27 C"""
    lines = ["* rppd mismatch draws of one candidate",
             "* Generated by scripts/trip_sizing_search.py (make sizing-search); do not edit",
             f".lib {MODELS / 'cornerRES.lib'} res_typ", ".temp 27"]
    control = [".control", "set num_threads=1", "op", 'echo "result rnominal ' +
               " ".join(f"$&v(r{index})" for index in range(len(resistors(c)))) + '"', "destroy all"]
    for index, (label, length, segments) in enumerate(resistors(c)):
        lines += [f"i{index} 0 r{index} 1u", f"x{index} r{index} 0 0 rppd w={RPPD_W:g}u l={length:.4g}u m=1 b={segments - 1}"]
    inner = sigma_budget.wrapper_instance(MODELS, "rppd")
    for draw in sigma_budget.RESISTOR_DRAWS:
        for index in range(len(resistors(c))):
            path = f"@n.x{index}.{inner}"
            control += [f"alter {path}[sw_mman]=1"] + [f"alter {path}[nsmm_{other}]={1 if other == draw else 0}"
                                                      for other in sigma_budget.RESISTOR_DRAWS]
        control += ["op", f'echo "result r{draw} ' + " ".join(f"$&v(r{index})" for index in range(len(resistors(c)))) + '"',
                    "destroy all"]
    return "\n".join(lines + control + ["quit 0", ".endc", ".end"]) + "\n"


# Running and reading

def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text((MODELS.parent / ".spiceinit").read_text())
    (folder / f"{name}.spice").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower() and "result " not in line
              and "meas" not in line.lower()]
    if status != 0 or errors:
        raise RuntimeError(f"{folder / name}.log: status {status}; {errors[0].strip() if errors else ''}")
    # echo quotes a line that holds a whole vector
    lines = [line.strip().strip('"') for line in text.splitlines()]
    return [line.split()[1:] for line in lines if line.startswith("result ")]


def read_trips(results, name):
    trips = {}
    for words in results:
        if words[0] == "trip":
            trips[(name, float(words[1]), int(words[2]))] = float(words[3])
        elif words[0] == "notrip":
            trips[(name, float(words[1]), int(words[2]))] = None
    return trips


def read_weights(results, c):
    """Trip weights from the held-trip sweep: each shift's change of CMP less VM over the rail's"""
    shifts = perturbations(c)
    weights = {}
    for words in results:
        if words[0] != "gaps":
            continue
        range_sel, gaps = int(words[1]), [float(word) for word in words[2:]]
        if len(gaps) != 2 * len(shifts) + 1:
            raise RuntimeError(f"held-trip sweep: {len(gaps)} points for {len(shifts)} shifts")
        change = {label: (gaps[2 * index + 1] - gaps[2 * index + 2]) / (2 * size)
                  for index, (label, _, size) in enumerate(shifts)}
        rail = change["rail"]
        if rail == 0:
            raise RuntimeError("held-trip sweep: the rail does not move the crossing")
        weights[range_sel] = {label: -value / rail for label, value in change.items()}
    if set(weights) != set(NOMINAL):
        raise RuntimeError("held-trip sweep missing")
    return weights


def read_resistors(results, c):
    """Relative change of each resistor for one kit sigma of all three draws, root-sum-square"""
    found = {words[0]: [float(word) for word in words[1:]] for words in results}
    if "rnominal" not in found or any(f"r{draw}" not in found for draw in sigma_budget.RESISTOR_DRAWS):
        raise RuntimeError("resistor draws missing")
    sigma = {}
    for index, (label, _, _) in enumerate(resistors(c)):
        nominal = found["rnominal"][index]
        sigma[label] = sigma_budget.root_sum_square([found[f"r{draw}"][index] / nominal - 1
                                                     for draw in sigma_budget.RESISTOR_DRAWS])
    return sigma


KIT_MISMATCH = {}


def kit_mismatch(model):
    if model not in KIT_MISMATCH:
        KIT_MISMATCH[model] = sigma_budget.mismatch_parameters(MODELS, model)
    return KIT_MISMATCH[model]


SLOPES = {}


def slopes(folder, c):
    """Width and length slopes of threshold and beta for each size, from copies 10 nm off at mos_tt"""
    wanted = {(model, round(w, 4), round(l, 4)) for _, _, model, w, l in groups(c)}
    missing = sorted(wanted - set(SLOPES))
    if missing:
        SLOPES.update(run_slopes(folder, missing))
    return {key: SLOPES[key] for key in wanted}


def run_slopes(folder, missing):
    devices = [{"model": model, "kind": "mos", "parameters": {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": "1"}}
               for model, w, l in missing]
    text, sizes = sigma_budget.slopes_deck(devices, MODELS)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("slopes_*.data"):
        stale.unlink()
    run_deck(folder, "slopes", text)
    try:
        found = sigma_budget.device_slopes(folder, sizes)
    except SystemExit as problem:
        raise RuntimeError(str(problem))
    return {(model, round(w, 4), round(l, 4)): value for (model, w, l, _), value in found.items()}


def mismatch(c, weights, slope, resistor_sigma):
    """Trip sigma at each setting: group weights times the kit's sigmas, root-sum-square"""
    sigma, parts = {}, {}
    for range_sel in NOMINAL:
        terms = {}
        for label, count, model, w, l in groups(c):
            kit = kit_mismatch(model)
            s = slope[(model, round(w, 4), round(l, 4))]
            sigma_vth = sigma_budget.mismatch_sigma(kit["a_vt"], w, l, 1, s["vth_w"], s["vth_l"], kit["sigma_w"], kit["sigma_l"])
            sigma_beta = sigma_budget.mismatch_sigma(kit["a_beta"], w, l, 1, s["beta_w"], s["beta_l"], kit["sigma_w"], kit["sigma_l"])
            vth, beta = weights[range_sel][f"{label}:vth"], weights[range_sel][f"{label}:beta"]
            # A group's weight spreads evenly over its fingers, each with its own draws
            terms[label] = math.sqrt((vth * sigma_vth) ** 2 + (beta * sigma_beta) ** 2) / math.sqrt(count)
        for label, _, _ in resistors(c):
            terms[label] = abs(weights[range_sel][f"{label}:r"]) * resistor_sigma[label]
        sigma[range_sel] = sigma_budget.root_sum_square(list(terms.values()))
        parts[range_sel] = terms
    return sigma, parts


def evaluate(c, folder, limits):
    """Every figure of one candidate; a failed run or a missing trip scores as a failure"""
    corner_list, windows, temperatures = limits
    result = {"candidate": dict(c), "trips": {}, "error": None}
    try:
        check_candidate(c)
        for corner in corner_list:
            results = run_deck(folder, corner["name"], deck(c, corner, temperatures, weights=corner["name"] == "tt"))
            result["trips"].update(read_trips(results, corner["name"]))
            if corner["name"] == "tt":
                result["weights"] = read_weights(results, c)
                result["share"] = {int(words[1]): -float(words[2]) * 1e6 for words in results if words[0] == "current"}
        if len(result.get("share", {})) != 2 or any(value <= 0 for value in result["share"].values()):
            raise RuntimeError("no current at tt")
        resistor_sigma = read_resistors(run_deck(folder, "resistors", resistor_deck(c)), c)
        result["sigma"], result["sigma_parts"] = mismatch(c, result["weights"], slopes(folder, c), resistor_sigma)
    except (RuntimeError, ValueError, KeyError) as problem:
        result["error"] = str(problem)
    return score(result, windows)


def score(result, windows):
    trips = result["trips"]
    if result["error"] or len(trips) != 30 or any(value is None for value in trips.values()):
        result["merit"] = None
        result["cost"] = 1.0 + sum(value is None for value in trips.values()) * 0.01
        return result
    result["merit"] = max(abs(value - NOMINAL[key[2]]) for key, value in trips.items())
    result["edge"] = min(min(value - windows[key[2]][0], windows[key[2]][1] - value) for key, value in trips.items())
    result["S"] = {s: 1 / abs(result["weights"][s]["input"]) for s in NOMINAL}
    result["cost"] = result["merit"]
    centre(result)
    return result


def centre(result):
    """The string and tap that would centre each setting's 15 trips, to first order

    Each setting's trips would move together by the shift that centres their
    spread; the string and tap changes that give those shifts at tt, 27 C come
    from the trip's weights on the two resistors there. The centred merit is
    each setting's half spread, the larger of the two."""
    trips = result["trips"]
    shift = {}
    for s in NOMINAL:
        values = [value for key, value in trips.items() if key[2] == s]
        shift[s] = NOMINAL[s] - (max(values) + min(values)) / 2
    result["centred_merit"] = max((max(v for k, v in trips.items() if k[2] == s)
                                   - min(v for k, v in trips.items() if k[2] == s)) / 2 for s in NOMINAL)
    w = result["weights"]
    a11, a12 = w[0]["string XR1:r"], w[0]["tap XR2:r"]
    a21, a22 = w[1]["string XR1:r"], w[1]["tap XR2:r"]
    det = a11 * a22 - a12 * a21
    if det == 0:
        result["centring"] = None
        return
    string = (shift[0] * a22 - shift[1] * a12) / det
    tap = (a11 * shift[1] - a21 * shift[0]) / det
    c = result["candidate"]
    result["centring"] = (string, tap)
    # Relative resistance changes applied to the segment lengths, kept in range
    centred = dict(c)
    centred["seg"] = round(min(max(c["seg"] * (1 + string), RANGES["seg"][0]), RANGES["seg"][1]), 2)
    total = c["string"] * c["seg"] * (1 + string)
    if not RANGES["seg"][0] <= total / c["string"] <= RANGES["seg"][1]:
        segments = int(round(total / min(max(total / c["string"], RANGES["seg"][0]), RANGES["seg"][1])))
        centred["string"] = min(max(segments, RANGES["string"][0]), RANGES["string"][1])
        centred["seg"] = round(min(max(total / centred["string"], RANGES["seg"][0]), RANGES["seg"][1]), 2)
    # The tap's own change adds to the string's, which moves VDET as well
    centred["tap"] = round(min(max(c["tap"] * (1 + tap), RANGES["tap"][0]), RANGES["tap"][1]), 2)
    result["centred"] = centred


def penalised(result, zero, centred=False):
    """Merit with the mismatch and current limits as penalties; with centred,
    the centred merit, and a penalty on a centring too large to trust"""
    if result["merit"] is None:
        return result["cost"]
    cost = result["merit"]
    if centred:
        if result.get("centring") is None:
            return 1.0
        cost = result["centred_merit"] + 0.05 * max(0.0, max(abs(value) for value in result["centring"]) - 0.2)
    worst_sigma = max(result["sigma"].values())
    cost += 2.0 * max(0.0, worst_sigma - SIGMA_LIMIT)
    current = supply_current(result, zero)
    cost += 0.01 * max(0.0, current - CURRENT_LIMIT)
    return cost


def supply_current(result, zero):
    """Worse supply current row with this candidate's detect and compare share in place of today's"""
    return max(CURRENT_ROWS[s] - zero["share"][s] + result["share"][s] for s in NOMINAL)


def adopted(result, zero):
    return (result["merit"] is not None and result["edge"] >= MARGIN
            and max(result["sigma"].values()) <= SIGMA_LIMIT and supply_current(result, zero) < CURRENT_LIMIT)


def crossings(c, folder):
    trips = {}
    for name, process, temperature in CROSSING_POINTS:
        corner = crossing_corner(name)
        if corner["process"] != process or float(corner["temp"]) != temperature:
            fail(f"{CROSSINGS}: {name} is not {process} at {temperature} C")
        results = run_deck(folder, name, deck(c, corner, [temperature], title=name))
        trips.update(read_trips(results, name))
    return trips


# Search

def quantise(vector):
    c = {}
    for key, value in zip(KEYS, vector):
        low, high = RANGES[key]
        value = min(max(value, low), high)
        c[key] = int(round(value)) if key in INTEGER else round(value, 2)
    return c


def vector_of(c):
    return [float(c[key]) for key in KEYS]


def differential_evolution(evaluate_batch, seeds, candidates, population, rng, log):
    """DE/rand/1/bin; the population's first members are the given seeds"""
    members = [vector_of(seed) for seed in seeds]
    while len(members) < population:
        members.append([rng.uniform(*RANGES[key]) for key in KEYS])
    members = members[:population]
    costs, replaced = evaluate_batch([quantise(member) for member in members])
    members = [vector_of(new) if new else member for member, new in zip(members, replaced)]
    count = len(members)
    generation = 0
    while count < candidates and not STOP:
        generation += 1
        trials = []
        for index in range(population):
            if count + len(trials) >= candidates:
                break
            others = rng.sample([i for i in range(population) if i != index], 3)
            scale = rng.uniform(0.5, 0.9)
            forced = rng.randrange(len(KEYS))
            trial = []
            for k, key in enumerate(KEYS):
                if k == forced or rng.random() < 0.8:
                    a, b, d = (members[o][k] for o in others)
                    value = a + scale * (b - d)
                    low, high = RANGES[key]
                    if value < low:
                        value = low + rng.random() * (members[index][k] - low)
                    if value > high:
                        value = high - rng.random() * (high - members[index][k])
                    trial.append(value)
                else:
                    trial.append(members[index][k])
            trials.append((index, trial))
        trial_costs, replaced = evaluate_batch([quantise(trial) for _, trial in trials])
        count += len(trials)
        for (index, trial), cost, new in zip(trials, trial_costs, replaced):
            if cost <= costs[index]:
                # The member carries its centred string and tap (first order)
                members[index], costs[index] = (vector_of(new) if new else trial), cost
        best = min(range(population), key=costs.__getitem__)
        log(f"generation {generation}: {count} candidates, best centred cost {costs[best] * 1e3:.1f} mV")
    return count


STOP = False
POLISH_ROUNDS, POLISH_COUNT = 3, 10


def stop(number, frame):
    """Finish the generation under way, then report (a search cut short says at how many candidates)"""
    global STOP
    STOP = True


def describe(c):
    deg = (f"{c['deg']} rppd segments of 1/{c['deg_l']:g} um (about {c['deg'] * c['deg_l'] * 0.26:.3g} kOhm at 260 Ohm/sq)"
           if c["deg"] else "none")
    return [f"- compare sg13_hv PMOS: {c['hv_n']} fingers of {c['hv_w']:g}/{c['hv_l']:g} um (W/L)",
            f"- compare sg13_lv PMOS: {c['lv_n']} fingers of {c['lv_w']:g}/{c['lv_l']:g} um, in series above",
            f"- compare NMOS: {c['n_n']} fingers of {c['n_w']:g}/{c['n_l']:g} um; source degeneration: {deg}",
            f"- detect diode: {c['d_n']} fingers of {c['d_w']:g}/{c['d_l']:g} um",
            f"- string: {c['string']} rppd segments of 1/{c['seg']:g} um above TAP_HI, {c.get('tap_segments', 1)} of 1/{c['tap']:g} um from TAP_HI to VDET "
            f"(about {(c['string'] * c['seg'] + c.get('tap_segments', 1) * c['tap']) * 0.26:.0f} kOhm at 260 Ohm/sq)"]


def threshold_weight(result, range_sel, name, model):
    """Trip per unit of |Vth|: a gate raised by dV is an NMOS threshold lowered by dV, a PMOS one raised"""
    weight = result["weights"][range_sel][f"{name}:vth"]
    return -weight if model.endswith("nmos") else weight


def report(label, result, zero, limits, crossing_trips):
    corner_list, windows, temperatures = limits
    lines = [f"### {label}", ""] + describe(result["candidate"]) + [""]
    if result["merit"] is None:
        return lines + [f"No figures: {result['error'] or 'a trip outside the sweep'}", ""]
    lines += ["| Corner | " + " | ".join(f"{SETTING[s]} setting, {t} C" for s in NOMINAL for t in temperatures) + " |",
              "|---|" + "---|" * (2 * len(temperatures))]
    for corner in corner_list:
        lines.append(f"| {corner['name']} | " + " | ".join(
            f"{result['trips'][(corner['name'], float(t), s)]:.4f}" for s in NOMINAL for t in temperatures) + " |")
    worst = max(result["trips"].items(), key=lambda item: abs(item[1] - NOMINAL[item[0][2]]))
    lines += ["", f"- Merit (largest distance from nominal): {result['merit'] * 1e3:.1f} mV "
              f"({worst[0][0]}, {worst[0][1]:g} C, {SETTING[worst[0][2]]} setting, {worst[1]:.4f} V); "
              f"nearest window edge {result['edge'] * 1e3:+.1f} mV",
              "- S at tt, 27 C: " + ", ".join(f"{SETTING[s]} setting {result['S'][s]:.3f}" for s in NOMINAL),
              "- Mismatch estimate at tt, 27 C: " + ", ".join(f"{SETTING[s]} setting {result['sigma'][s] * 1e3:.2f} mV" for s in NOMINAL)]
    for s in NOMINAL:
        parts = ", ".join(f"{name} {value * 1e3:.2f}" for name, value in
                          sorted(result["sigma_parts"][s].items(), key=lambda item: -item[1]))
        weights = ", ".join(f"{name} {threshold_weight(result, s, name, model):+.2f}"
                            for name, _, model, _, _ in groups(result["candidate"]))
        lines.append(f"  - {SETTING[s]} setting, contributions (mV): {parts}; weights on |Vth| (mV/mV): {weights}")
    lines += ["- Detect, range switch and compare static current at tt, 27 C, VDD 1.20 V: "
              + ", ".join(f"{SETTING[s]} setting {result['share'][s]:.3f} uA" for s in NOMINAL),
              f"- Supply current row with this share (worse setting, WL_IN pulsing): {supply_current(result, zero):.2f} uA"]
    if crossing_trips:
        lines.append("- Crossings (typical passives): " + "; ".join(
            f"{name} ({process}, {temperature} C): {SETTING[s]} setting "
            + (f"{crossing_trips[(name, float(temperature), s)]:.4f} V" if crossing_trips.get((name, float(temperature), s)) else "no trip")
            for name, process, temperature in CROSSING_POINTS for s in NOMINAL))
    lines.append(f"- Adoption rule: {'passes' if adopted(result, zero) else 'fails'}")
    return lines + [""]


def main(arguments):
    parser = argparse.ArgumentParser(description="Static sizing search for the trip window")
    parser.add_argument("mode", choices=("search", "candidate-zero"))
    parser.add_argument("--candidates", type=int, default=1500)
    parser.add_argument("--population", type=int, default=25)
    parser.add_argument("--workers", type=int, default=5)
    parser.add_argument("--seed", type=int, default=20240604)
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing-search"))
    options = parser.parse_args(arguments)
    if options.candidates > 1500:
        fail("at most 1,500 candidates")
    if not 1 <= options.workers <= 5:
        fail("one to five workers")
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    limits = corners()
    started = time.time()
    log_file = open(folder / "search.log", "a")

    def log(text):
        print(text, flush=True)
        log_file.write(text + "\n")
        log_file.flush()

    zero_candidate = drawn_sizing()
    zero = evaluate(zero_candidate, folder / "candidate_zero", limits)
    if zero["merit"] is None:
        fail(f"candidate zero has no figures: {zero['error']}")
    log(f"candidate zero: merit {zero['merit'] * 1e3:.1f} mV, sigma "
        f"{max(zero['sigma'].values()) * 1e3:.2f} mV, share {zero['share'][1]:.3f} uA")
    if options.mode == "candidate-zero":
        print("\n".join(report("Candidate zero: the drawn sizing", zero, zero, limits, None)))
        return

    rng = random.Random(options.seed)
    history = []
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=options.workers)

    def evaluate_batch(batch):
        slots = [folder / f"worker_{index}" for index in range(options.workers)]
        results = [None] * len(batch)
        for start in range(0, len(batch), options.workers):
            chunk = batch[start:start + options.workers]
            futures = [pool.submit(evaluate, candidate, slots[index], limits) for index, candidate in enumerate(chunk)]
            for index, future in enumerate(futures):
                results[start + index] = future.result()
        costs, replaced = [], []
        for result in results:
            history.append((penalised(result, zero), result))
            costs.append(penalised(result, zero, centred=True))
            replaced.append(result.get("centred"))
        return costs, replaced

    # The population starts from the drawn sizing and from the best sizing of
    # the design review's exploratory search ("Review of the drawn core, the
    # model and the logic"), with its sg13_hv PMOS held to the kit's 0.30 um
    # at the same W/L and its diode to the kit's 10 um at the same W/L
    review = {"hv_n": 6, "hv_w": 0.30, "hv_l": 6.35, "lv_n": 2, "lv_w": 0.17, "lv_l": 2.16,
              "n_n": 20, "n_w": 0.32, "n_l": 5.85, "d_n": 2, "d_w": 10.0, "d_l": 3.46,
              "string": 79, "seg": 17.25, "tap": 17.25, "deg": 3, "deg_l": 17.25}
    seeds = [zero_candidate, review]
    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    polish = min(POLISH_ROUNDS * POLISH_COUNT, options.candidates // 10)
    count = differential_evolution(evaluate_batch, seeds, options.candidates - polish, options.population, rng, log)
    # Polish: the best centred candidates, centred and run again, twice
    for round_index in range(POLISH_ROUNDS):
        if STOP or count + POLISH_COUNT > options.candidates:
            break
        chosen, seen = [], set()
        for cost, result in sorted(history, key=lambda item: penalised(item[1], zero, centred=True)):
            new = result.get("centred")
            key = json.dumps(new, sort_keys=True) if new else None
            if new and key not in seen and not any(json.dumps(r["candidate"], sort_keys=True) == key for _, r in history):
                seen.add(key)
                chosen.append(new)
            if len(chosen) == POLISH_COUNT:
                break
        if not chosen:
            break
        evaluate_batch(chosen)
        count += len(chosen)
        log(f"polish {round_index + 1}: {count} candidates, best merit "
            f"{min(cost for cost, _ in history) * 1e3:.1f} mV")
    pool.shutdown()
    ranked = sorted(history, key=lambda item: item[0])
    best = ranked[0][1]
    passing = [result for _, result in ranked if adopted(result, zero)]
    best_crossings = crossings(best["candidate"], folder / "best_crossings")
    zero_crossings = crossings(zero_candidate, folder / "zero_crossings")
    cpu = sum(os.times()[2:4])
    lines = ["# Static trip sizing search", "",
             f"{count} candidates{' (cut short)' if STOP else ''} plus candidate zero, differential evolution (population {options.population}, seed {options.seed}), "
             f"{options.workers} workers, schematic static decks (scripts/trip_sizing_search.py, make sizing-search); "
             f"{time.time() - started:.0f} s wall, {cpu:.0f} s of ngspice CPU.",
             "Static predictions on the schematic; the trip rows of sign-off are the figures that count.",
             f"Adoption rule: all 30 points inside both windows with at least {MARGIN * 1e3:.0f} mV to each edge, "
             f"the mismatch estimate at {SIGMA_LIMIT * 1e3:.0f} mV or less and the supply current row under {CURRENT_LIMIT:g} uA.",
             f"Candidates that pass: {len(passing)}.", ""]
    lines += report("Candidate zero: the drawn sizing", zero, zero, limits, zero_crossings)
    lines += report("Best candidate", best, zero, limits, best_crossings)
    verdict = ("The best candidate passes the adoption rule; it is a proposal, and cells/ is unchanged."
               if adopted(best, zero) else "No candidate passes the adoption rule: the drawn sizing stays.")
    lines += [verdict, ""]
    text = "\n".join(lines)
    (folder / "results.md").write_text(text)
    with open(folder / "history.json", "w") as out:
        json.dump([{"cost": cost, "candidate": result["candidate"], "merit": result["merit"],
                    "error": result["error"]} for cost, result in history], out)
    print(text)


if __name__ == "__main__":
    main(sys.argv[1:])
