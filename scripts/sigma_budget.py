#!/usr/bin/env python3
"""Trip mismatch budget of the detector core"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import device_mismatch  # noqa: E402  (threshold and beta extraction)

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trip.spice"
TOP = "detector"
SETTINGS = {0: "1.10 V", 1: "1.20 V"}
TEMPERATURE = 27
VTH_STEP = 0.001      # V of delvto, each way
BETA_STEP = 0.01      # relative factuo, each way
WINDOW = 0.015        # V each side of the coarse trip
FINE_STEP = 50e-6     # V; interpolation error under 1 uV
SIZE_STEP_UM = 0.01   # copies for the width and length slopes
FOLD = 0.01           # V/V and V per unit of beta
TOLERANCES = "reltol=1e-6 vntol=1e-8"
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
RESISTORS = ("rppd", "rsil", "rhigh")
CAPACITORS = ("cparasitic", "cap_cmim", "cap_rfcmim")
RESISTOR_DRAWS = ("rsh", "w", "l")
SECTIONS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]


def fail(message):
    raise SystemExit(f"sigma budget: {message}")


# Netlist walking

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                fail(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    words = line.split()
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if end < 3:
        fail(f"unreadable element: {line!r}")
    parameters = {}
    for word in words[end:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return {"name": words[0].lower(), "model": words[end - 1].lower(), "parameters": parameters}


def read_subckts(paths):
    subckts, current = {}, None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            key = line.split()[0].lower()
            if key == ".subckt":
                name = line.split()[1].lower()
                if name in subckts:
                    fail(f"subcircuit {name} defined twice")
                current = subckts[name] = []
            elif key == ".ends":
                current = None
            elif current is not None and not key.startswith("."):
                current.append(element(line))
    return subckts


def walk(subckts, path, cell, devices):
    """Leaf devices below one subcircuit, depth first"""
    for item in subckts[cell]:
        if not item["name"].startswith("x"):
            fail(f"{cell}: {item['name']} is not a subcircuit instance")
        model = item["model"]
        if model in subckts:
            walk(subckts, path + [item["name"]], model, devices)
        elif MOS.match(model) or model in RESISTORS:
            devices.append({"path": path + [item["name"]], "cell": cell, "model": model,
                            "parameters": item["parameters"]})
        elif model not in CAPACITORS:
            fail(f"{cell}: {item['name']} is an unknown device {model}")
    return devices


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\S*", text.strip().lower())
    if not match:
        fail(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def size(device):
    parameters = device["parameters"]
    try:
        width = spice_number(parameters["w"]) * 1e6
        length = spice_number(parameters["l"]) * 1e6
    except KeyError as missing:
        fail(f"{'.'.join(device['path'])}: no {missing}")
    fingers = int(spice_number(parameters.get("ng", "1")))
    multiplier = int(spice_number(parameters.get("m", "1")))
    segments = int(spice_number(parameters.get("b", "0"))) + 1
    return width, length, fingers, multiplier, segments


# The kit

def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def wrapper_instance(models, model):
    """Name of the compact-model instance inside the kit's wrapper subcircuit"""
    library = "resistors_mod.lib" if model in RESISTORS else f"sg13g2_mos{MOS.match(model).group(1)}_mod.lib"
    names, inside = set(), False
    for line in logical_lines((models / library).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == model
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("n"):
            names.add(words[0].lower())
    if len(names) != 1:
        fail(f"{library}: expected one compact-model instance in {model}, found {sorted(names) or 'none'}")
    return names.pop()


def mismatch_parameters(models, model):
    flavour = MOS.match(model)
    values = device_mismatch.kit_parameters(models / f"sg13g2_mos{flavour.group(1)}_mismatch.lib")
    prefix = f"sg13g2_{flavour.group(1)}_{flavour.group(2)}"
    try:
        return {"a_vt": values[f"{prefix}_delvto_mm"], "a_beta": values[f"{prefix}_factuo_mm"],
                "sigma_w": values[f"{prefix}_dw_mm"] * 1e6, "sigma_l": values[f"{prefix}_dl_mm"] * 1e6}
    except KeyError as missing:
        fail(f"sg13g2_mos{flavour.group(1)}_mismatch.lib: no parameter {missing}")


# The formulas

def mismatch_sigma(area_coefficient, width, length, multiplier, slope_w, slope_l, sigma_w, sigma_l):
    """Kit draw of one device: area term over sqrt(m W L), and one W and one L draw for all m copies
    (W, L and the draws in um; slopes per um)"""
    return math.sqrt(area_coefficient ** 2 / (multiplier * width * length)
                     + (slope_w * sigma_w) ** 2 + (slope_l * sigma_l) ** 2)


def correlated_contribution(weights, kit, width, length, multiplier, slopes):
    """Trip sigma with each width and length draw moving threshold and beta together"""
    vth, beta = weights
    area = multiplier * width * length
    return root_sum_square([vth * kit["a_vt"] / math.sqrt(area), beta * kit["a_beta"] / math.sqrt(area),
                            (vth * slopes["vth_w"] + beta * slopes["beta_w"]) * kit["sigma_w"],
                            (vth * slopes["vth_l"] + beta * slopes["beta_l"]) * kit["sigma_l"]])


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def ranked(rows, key):
    """Largest first; ties keep the netlist order"""
    return sorted(rows, key=lambda row: -key(row))


def folded(rows, weights, limit=FOLD):
    """Rows whose every weight is below the limit go into one group"""
    kept = [row for row in rows if any(abs(weight) >= limit for weight in weights(row))]
    others = [row for row in rows if all(abs(weight) < limit for weight in weights(row))]
    return kept, others


# Decks

ARRAY_NAME = re.compile(r"^(x\S*?)\[(\d+)\]", re.IGNORECASE | re.MULTILINE)


def plain(name):
    """An xschem array instance such as XM5[3] as a name that alter can reach"""
    return ARRAY_NAME.sub(lambda match: f"{match[1]}_{match[2]}", name)


def bench_parts(copies=None):
    """Circuit lines, sweep and crossing of the trip bench's static bracket"""
    text = BENCH.read_text()
    head, _, control = text.partition("\n.control")
    if not control:
        fail(f"{BENCH}: no control section")
    circuit, includes = [], []
    for line in head.splitlines()[1:]:
        words = line.split()
        if words[:1] and words[0].lower() == ".lib":
            continue
        if words[:1] and words[0].lower() == ".include":
            path = Path(os.path.expandvars(words[1]))
            path = path if path.is_absolute() else (BENCH.parent / path).resolve()
            if not path.exists():
                fail(f"{BENCH}: missing include {path}")
            includes.append(path)
            if copies is not None and ROOT in path.parents:
                # Rename array instances in a copy, since @dev[param] cannot hold brackets
                copies.mkdir(parents=True, exist_ok=True)
                copy = copies / path.name
                copy.write_text(plain(path.read_text()))
                path = copy
            line = f".include {path}"
        circuit.append(line)
    sweep = re.search(r"^dc\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", control, re.MULTILINE)
    crossing = re.search(r"^meas\s+dc\s+\S+\s+when\s+(.+?)\s+cross=1\s*$", control, re.MULTILINE)
    if not sweep or not crossing:
        fail(f"{BENCH}: no static sweep and crossing")
    return circuit, includes, sweep.groups(), crossing.group(1)


def header(title, models):
    lines = [f"* {title}", "* Generated by scripts/sigma_budget.py (make sigma-budget); do not edit"]
    lines += [f".lib {models / library} {section}" for library, section in SECTIONS]
    return lines


def alter(device, parameter, value):
    return f"alter @{device['instance']}[{parameter}]={value:.6g}"


def trip_deck(range_sel, devices, circuit, sweep, crossing, models):
    source, start, stop, step = sweep
    nodes = " ".join(sorted(set(re.findall(r"v\([^)]*\)", crossing))))
    lines = header(f"Trip sensitivity at range_sel = {range_sel}, tt, {TEMPERATURE} C", models) + circuit
    # Tolerances tighter than the bench's: a weight is a difference of microvolts
    lines += [f".temp {TEMPERATURE}", ".control", "set num_threads=1", "set numdgt=10",
              f"alterparam range_sel = {range_sel}", "reset", f"option {TOLERANCES}", f"save {nodes}",
              f"dc {source} {start} {stop} {step}",
              f"meas dc coarse when {crossing} cross=1",
              f"let bound = coarse - {WINDOW}", 'set low = "$&bound"',
              f"let bound = coarse + {WINDOW}", 'set high = "$&bound"',
              'set reference = "$&coarse"', 'echo "result reference $reference"', "destroy all"]

    # echo keeps six digits, so each trip is printed in uV from the reference
    def probe(label, parameter, value):
        lines.extend([f"dc {source} $low $high {FINE_STEP:g}", f"meas dc trip when {crossing} cross=1",
                      "let offset = (trip - $reference) * 1e6",
                      f'echo "result trip {label} {parameter} {value:+.6g} $&offset"', "destroy all"])

    probe("nominal", "none", 0)
    for device in devices:
        label = ".".join(device["path"])
        if device["kind"] == "mos":
            for parameter, rest, change in (("delvto", 0, VTH_STEP), ("factuo", 1, BETA_STEP)):
                for sign in (1, -1):
                    lines.append(alter(device, parameter, rest + sign * change))
                    probe(label, parameter, sign * change)
                lines.append(alter(device, parameter, rest))
        else:
            # One kit sigma of each draw of the r3_cmc mismatch model alone
            lines.append(alter(device, "sw_mman", 1))
            for draw in RESISTOR_DRAWS:
                for other in RESISTOR_DRAWS:
                    lines.append(alter(device, f"nsmm_{other}", 0))
                for sign in (1, -1):
                    lines.append(alter(device, f"nsmm_{draw}", sign))
                    probe(label, f"nsmm_{draw}", sign)
            lines.append(alter(device, "sw_mman", 0))
    probe("nominal", "end", 0)
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_deck(devices, models):
    """Known answers: a delvto shift is undone by the same gate step at fixed drain voltage,
    factuo scales a weak-inversion current, an r3_cmc draw moves the resistance and returns.
    Altered and untouched copies share one operating point, since echo keeps six digits."""
    lines = header("Known answers for the device shifts", models)
    control = []
    for model in sorted({device["model"] for device in devices}):
        device = next(item for item in devices if item["model"] == model)
        name = model.replace("sg13_", "")
        width, length, fingers, _, _ = size(device)
        shape = f"{model} w={width:g}u l={length:g}u" + (f" ng={fingers}" if device["kind"] == "mos" else "")
        if device["kind"] == "mos":
            sign = -1 if model.endswith("pmos") else 1
            lines += [f"vd_{name} d_{name} 0 {sign * 0.6:g}", f"vdw_{name} dw_{name} 0 {sign * 0.05:g}",
                      f"vgw_{name} gw_{name} 0 {sign * 0.2:g}"]
            for copy, gate in (("ref", 0.8), ("step", 0.8 + VTH_STEP), ("shift", 0.8 + VTH_STEP)):
                lines += [f"vg_{name}_{copy} g_{name}_{copy} 0 {sign * gate:.6g}",
                          f"v_{name}_{copy} d_{name} d_{name}_{copy} 0",
                          f"x{name}_{copy} d_{name}_{copy} g_{name}_{copy} 0 0 {shape}"]
            for copy in ("weakref", "weak"):
                lines += [f"v_{name}_{copy} dw_{name} dw_{name}_{copy} 0",
                          f"x{name}_{copy} dw_{name}_{copy} gw_{name} 0 0 {shape}"]
            current = {copy: f"abs(i(v_{name}_{copy}))" for copy in ("ref", "step", "shift", "weakref", "weak")}
            shifted, weak = f"n.x{name}_shift.{device['inner']}", f"n.x{name}_weak.{device['inner']}"
            control += [f"alter @{shifted}[delvto]={VTH_STEP:g}", f"alter @{weak}[factuo]={1 + BETA_STEP:g}", "op",
                        f"let moved = {VTH_STEP:g} * (1 - ln({current['shift']} / {current['ref']}) "
                        f"/ ln({current['step']} / {current['ref']}))",
                        f"let scaled = ({current['weak']} / {current['weakref']} - 1) / {BETA_STEP:g}",
                        f'echo "result check {model} delvto $&moved"', f'echo "result check {model} factuo $&scaled"',
                        f"alter @{shifted}[delvto]=0", f"alter @{weak}[factuo]=1", "op",
                        f"let back = abs({current['shift']} / {current['step']} - 1) + abs({current['weak']} / {current['weakref']} - 1)",
                        f'echo "result check {model} restored $&back"', "destroy all"]
        else:
            altered = f"n.x{name}_shift.{device['inner']}"
            for copy in ("ref", "shift"):
                lines += [f"i_{name}_{copy} 0 r_{name}_{copy} 1u", f"x{name}_{copy} r_{name}_{copy} 0 0 {shape}"]
            control += [f"alter @{altered}[sw_mman]=1", f"alter @{altered}[nsmm_rsh]=1",
                        f"alter @{altered}[nsmm_w]=0", f"alter @{altered}[nsmm_l]=0", "op",
                        f"let moved = v(r_{name}_shift) / v(r_{name}_ref) - 1", f'echo "result check {model} rsh $&moved"',
                        f"alter @{altered}[sw_mman]=0", "op", f"let back = abs(v(r_{name}_shift) / v(r_{name}_ref) - 1)",
                        f'echo "result check {model} restored $&back"', "destroy all"]
    lines += [f".temp {TEMPERATURE}", ".control", "set num_threads=1"] + control
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slopes_deck(devices, models):
    """Each MOS size with copies one step wider, narrower, longer and shorter"""
    lines = header("Width and length slopes of threshold and beta", models)
    sizes = sorted({(device["model"],) + size(device)[:3] for device in devices if device["kind"] == "mos"})
    columns = {"n": [], "p": []}
    lines += ["vg_n g_n 0 0", f"vd_n d_n 0 {device_mismatch.VDS}",
              "vg_p g_p 0 0", f"vd_p d_p 0 {-device_mismatch.VDS}"]
    for index, (model, width, length, fingers) in enumerate(sizes):
        polarity = "p" if model.endswith("pmos") else "n"
        for copy, (dw, dl) in enumerate(((0, 0), (1, 0), (-1, 0), (0, 1), (0, -1))):
            node = f"d{index}_{copy}"
            lines += [f"v{index}_{copy} d_{polarity} {node} 0",
                      f"x{index}_{copy} {node} g_{polarity} 0 0 {model} w={width + dw * SIZE_STEP_UM:.6g}u "
                      f"l={length + dl * SIZE_STEP_UM:.6g}u ng={fingers}"]
            columns[polarity].append(f"i(v{index}_{copy})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option temp={TEMPERATURE}"]
    if columns["n"]:
        lines += ["dc vg_n 0 1.6 0.002", f"wrdata slopes_n.data v(g_n) {' '.join(columns['n'])}"]
    if columns["p"]:
        lines += ["dc vg_p 0 -1.6 -0.002", f"wrdata slopes_p.data v(g_p) {' '.join(columns['p'])}"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", sizes


# Results

RESULT = re.compile(r"^result\s")


def read_log(path):
    """Result lines of one ngspice log; any error or unreadable result fails"""
    if not Path(path).exists():
        fail(f"{path}: missing")
    text = Path(path).read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if errors:
        fail(f"{path}: {errors[0].strip()}")
    results = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        words = line.split()[1:]
        try:
            value = float(words[-1])
        except ValueError:
            fail(f"{path}: unreadable result {line.strip()!r}")
        if not math.isfinite(value):
            fail(f"{path}: non-finite result {line.strip()!r}")
        results.append((words[:-1], value))
    return results


def trip_shifts(path, devices):
    """Trip weights per device from one setting's log"""
    trips, coarse = {}, None
    for words, value in read_log(path):
        if words[0] == "reference" and len(words) == 1 and coarse is None:
            coarse = value
        elif words[0] == "trip" and len(words) == 4 and coarse is not None:
            key = (words[1], words[2], float(words[3]))
            if key in trips:
                fail(f"{path}: {' '.join(words)} twice")
            trips[key] = coarse + value * 1e-6
        else:
            fail(f"{path}: unreadable result {' '.join(words)}")
    if coarse is None or ("nominal", "none", 0.0) not in trips or ("nominal", "end", 0.0) not in trips:
        fail(f"{path}: no nominal trip at the start and the end")
    nominal = trips[("nominal", "none", 0.0)]
    if abs(trips[("nominal", "end", 0.0)] - nominal) > 2e-6:
        fail(f"{path}: the trip did not return to nominal after the shifts")
    if abs(nominal - coarse) > 0.001:
        fail(f"{path}: fine trip {nominal:.6f} V is not near the coarse {coarse:.6f} V")
    low, high = coarse - WINDOW, coarse + WINDOW
    weights = {}
    for device in devices:
        label = ".".join(device["path"])
        if device["kind"] == "mos":
            steps = [("delvto", VTH_STEP), ("factuo", BETA_STEP)]
        else:
            steps = [(f"nsmm_{draw}", 1.0) for draw in RESISTOR_DRAWS]
        found = []
        for parameter, change in steps:
            pair = []
            for sign in (1, -1):
                key = (label, parameter, sign * change)
                if key not in trips:
                    fail(f"{path}: no trip for {label} {parameter} {sign * change:+g}")
                if not low < trips[key] < high:
                    fail(f"{path}: trip for {label} {parameter} {sign * change:+g} outside the window")
                pair.append(trips[key])
            found.append((pair[0] - pair[1]) / (2 * change))
        weights[label] = found
    extra = {key[0] for key in trips} - {".".join(device["path"]) for device in devices} - {"nominal"}
    if extra:
        fail(f"{path}: trips for devices not in the netlists: {sorted(extra)}")
    return nominal, weights


def device_slopes(folder, sizes):
    slopes = {}
    for polarity in ("n", "p"):
        chosen = [item for item in sizes if (item[0].endswith("pmos")) == (polarity == "p")]
        if not chosen:
            continue
        gate, currents = device_mismatch.read_sweep(Path(folder) / f"slopes_{polarity}.data")
        if len(currents) != 5 * len(chosen):
            fail(f"slopes_{polarity}.data: {len(currents)} sweeps for {len(chosen)} sizes")
        for index, item in enumerate(chosen):
            nominal = [device_mismatch.extract(gate, current) for current in currents[5 * index:5 * index + 5]]
            slopes[item] = {
                "vth_w": (nominal[1][0] - nominal[2][0]) / (2 * SIZE_STEP_UM),
                "vth_l": (nominal[3][0] - nominal[4][0]) / (2 * SIZE_STEP_UM),
                "beta_w": math.log(nominal[1][1] / nominal[2][1]) / (2 * SIZE_STEP_UM),
                "beta_l": math.log(nominal[3][1] / nominal[4][1]) / (2 * SIZE_STEP_UM)}
    return slopes


def known_answers(path, devices):
    """Each shift moves its device as intended"""
    found = {}
    for words, value in read_log(path):
        if words[0] != "check" or len(words) != 3:
            fail(f"{path}: unreadable result {' '.join(words)}")
        found[(words[1], words[2])] = value
    lines = []
    for model in sorted({device["model"] for device in devices}):
        tests = [("restored", 0, 1e-9)]
        if MOS.match(model):
            tests += [("delvto", 0.99 * VTH_STEP, 1.02 * VTH_STEP), ("factuo", 0.99, 1.01)]
        else:
            tests += [("rsh", 1e-3, 0.1)]
        for test, low, high in tests:
            if (model, test) not in found:
                fail(f"{path}: no known-answer result for {model} {test}")
            value = found[(model, test)]
            if not low <= value <= high:
                fail(f"known answer: {model} {test} gave {value:.6g}, expected {low:.6g} to {high:.6g}")
            lines.append(f"{model} {test} {value:.6g}")
    return lines


# Table

def budget(folder, devices, sizes, models):
    slopes = device_slopes(folder, sizes)
    checks = known_answers(Path(folder) / "check.log", devices)
    nominal, weights = {}, {}
    for range_sel in SETTINGS:
        nominal[range_sel], weights[range_sel] = trip_shifts(Path(folder) / f"trip_rsel{range_sel}.log", devices)
    kit = {}
    transistors, resistors = [], []
    for device in devices:
        label = ".".join(device["path"])
        width, length, fingers, multiplier, segments = size(device)
        row = {"device": f"{device['cell']} {device['path'][-1].upper()}", "path": label, "model": device["model"],
               "w": width, "l": length, "ng": fingers, "m": multiplier, "segments": segments}
        if device["kind"] == "mos":
            if device["model"] not in kit:
                kit[device["model"]] = mismatch_parameters(models, device["model"])
            parameters = kit[device["model"]]
            slope = slopes[(device["model"], width, length, fingers)]
            row["sigma_vth"] = mismatch_sigma(parameters["a_vt"], width, length, multiplier,
                                              slope["vth_w"], slope["vth_l"], parameters["sigma_w"], parameters["sigma_l"])
            row["sigma_beta"] = mismatch_sigma(parameters["a_beta"], width, length, multiplier,
                                               slope["beta_w"], slope["beta_l"], parameters["sigma_w"], parameters["sigma_l"])
            for range_sel in SETTINGS:
                vth, beta = weights[range_sel][label]
                row[range_sel] = (vth, beta, root_sum_square([vth * row["sigma_vth"], beta * row["sigma_beta"]]),
                                  correlated_contribution((vth, beta), parameters, width, length, multiplier, slope))
            transistors.append(row)
        else:
            for range_sel in SETTINGS:
                shifts = weights[range_sel][label]
                row[range_sel] = (shifts, root_sum_square(shifts))
            resistors.append(row)
    return nominal, transistors, resistors, checks


def table(nominal, transistors, resistors, checks):
    settings = list(SETTINGS)
    out = [f"Static trip sensitivity of the detector core, tt ({', '.join(library.split('.')[0][6:] + ' ' + section for library, section in SECTIONS)}), "
           f"{TEMPERATURE} C, from the schematic netlists (make sigma-budget). Trip: the rail where the compare output equals "
           f"the gain inverter's output on the trip bench's .dc sweep with EVAL high; each weight is a central difference "
           f"of +-{VTH_STEP * 1e3:g} mV of delvto or +-{BETA_STEP * 100:g} % of factuo on that device alone.",
           "", "Nominal static trip: " + ", ".join(f"{SETTINGS[s]} setting {nominal[s]:.4f} V" for s in settings), "",
           "| Device | Flavour | W (um) | L (um) | ng | sigma Vth (mV) | sigma beta/beta (%) | "
           + " | ".join(f"{SETTINGS[s]}: dtrip/dVth (mV/mV) | {SETTINGS[s]}: dtrip/d(beta/beta) (mV/%) | {SETTINGS[s]}: contribution (mV)"
                        for s in settings) + " |",
           "|---|---|---|---|---|---|---|" + "---|---|---|" * len(settings)]
    kept, others = folded(transistors, lambda row: [value for s in settings for value in row[s][:2]])
    for row in ranked(kept, lambda row: max(row[s][2] for s in settings)):
        multiplier = f" (m={row['m']})" if row["m"] != 1 else ""
        out.append(f"| {row['device']}{multiplier} | {row['model']} | {row['w']:g} | {row['l']:g} | {row['ng']} "
                   f"| {row['sigma_vth'] * 1e3:.1f} | {row['sigma_beta'] * 100:.2f} | "
                   + " | ".join(f"{row[s][0]:+.3f} | {row[s][1] * 10:+.3f} | {row[s][2] * 1e3:.2f}" for s in settings) + " |")
    if others:
        cells = [f"others ({len(others)} devices, every weight below {FOLD:g})"] + [""] * 6
        for s in settings:
            cells += ["", "", f"{root_sum_square([row[s][2] for row in others]) * 1e3:.2f}"]
        out.append("| " + " | ".join(cells) + " |")
    if resistors:
        out += ["", "Resistors: trip shift for one kit sigma of each r3_cmc mismatch draw (sheet resistance, width, length), "
                "from +-1 of nsmm_rsh, nsmm_w and nsmm_l with sw_mman = 1 on that resistor alone.", "",
                "| Device | Flavour | W (um) | L (um) | segments | "
                + " | ".join(f"{SETTINGS[s]}: rsh, w, l (mV) | {SETTINGS[s]}: contribution (mV)" for s in settings) + " |",
                "|---|---|---|---|---|" + "---|---|" * len(settings)]
        for row in ranked(resistors, lambda row: max(row[s][1] for s in settings)):
            out.append(f"| {row['device']} | {row['model']} | {row['w']:g} | {row['l']:g} | {row['segments']} | "
                       + " | ".join(f"{', '.join(f'{value * 1e3:+.2f}' for value in row[s][0])} | {row[s][1] * 1e3:.2f}"
                                    for s in settings) + " |")
    out += ["", "| Setting | Transistors RSS (mV) | Resistors RSS (mV) | Total RSS (mV) | Total with each W and L draw moving threshold and beta together (mV) |",
            "|---|---|---|---|---|"]
    for s in settings:
        mos = root_sum_square([row[s][2] for row in transistors])
        passive = root_sum_square([row[s][1] for row in resistors])
        together = root_sum_square([row[s][3] for row in transistors] + [passive])
        out.append(f"| {SETTINGS[s]} | {mos * 1e3:.1f} | {passive * 1e3:.1f} | {root_sum_square([mos, passive]) * 1e3:.1f} | {together * 1e3:.1f} |")
    out += ["", f"Known answers (check.spice): delvto, the gate step in V that undoes a {VTH_STEP * 1e3:g} mV delvto at fixed "
            "current and drain voltage; factuo, the relative change of a weak-inversion current per unit of factuo; rsh, "
            "the relative change of a resistance for one kit sigma of its sheet resistance; restored, the relative "
            "difference from the untouched copy once the shift is undone:", ""]
    out += [f"- {line}" for line in checks]
    return "\n".join(out) + "\n"


# Running

def find_devices(copies=None):
    circuit, includes, sweep, crossing = bench_parts(copies)
    subckts = read_subckts([path for path in includes if ROOT in path.parents])
    if TOP not in subckts:
        fail(f"no subcircuit {TOP} in the trip bench's netlists")
    tops = [element(line) for line in logical_lines("\n".join(circuit)) if line.lower().startswith("x")]
    tops = [item for item in tops if item["model"] == TOP]
    if len(tops) != 1:
        fail(f"expected one {TOP} instance in {BENCH}, found {len(tops)}")
    devices = walk(subckts, [tops[0]["name"]], TOP, [])
    if not devices:
        fail("no devices under the detector core")
    models = kit_models()
    inner = {}
    for device in devices:
        device["kind"] = "mos" if MOS.match(device["model"]) else "resistor"
        if device["model"] not in inner:
            inner[device["model"]] = wrapper_instance(models, device["model"])
        device["inner"] = inner[device["model"]]
        device["instance"] = f"n.{'.'.join(plain(part) for part in device['path'])}.{device['inner']}"
    return devices, circuit, sweep, crossing, models


def simulate(folder, decks):
    """ngspice on each deck, two at a time"""
    spiceinit = (kit_models().parent / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    pending, running = list(decks), []
    while pending or running:
        while pending and len(running) < 2:
            name = pending.pop(0)
            log = open(folder / f"{name}.log", "w")
            running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                                                        stdout=log, stderr=subprocess.STDOUT, env=environment)))
        name, log, process = running.pop(0)
        status = process.wait()
        log.close()
        if status != 0:
            fail(f"ngspice stopped on {name}.spice with status {status}")


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("run", "table"):
        raise SystemExit("usage: sigma_budget.py run|table FOLDER")
    folder = Path(arguments[1])
    devices, circuit, sweep, crossing, models = find_devices((folder / "netlists").resolve())
    slopes_text, sizes = slopes_deck(devices, models)
    if arguments[0] == "run":
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "slopes.spice").write_text(slopes_text)
        (folder / "check.spice").write_text(check_deck(devices, models))
        for range_sel in SETTINGS:
            (folder / f"trip_rsel{range_sel}.spice").write_text(trip_deck(range_sel, devices, circuit, sweep, crossing, models))
        simulate(folder, ["check", "slopes"] + [f"trip_rsel{range_sel}" for range_sel in SETTINGS])
    text = table(*budget(folder, devices, sizes, models))
    (folder / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
