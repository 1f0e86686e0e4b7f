#!/usr/bin/env python3
"""Maytrip model parameters"""
import argparse
import math
import re
import sys
from pathlib import Path

SETTINGS = ("1v10", "1v20")

# Lines are fitted over this half-width of rail about each setting's trip.
# A 1 mV error in either line moves the trip by about 1/S, some 6 to 8 mV,
# so the fit stays where the curvature is negligible.
FIT_HALF_WIDTH = 0.030
SOLVE_PASSES = 4
OFFSET_PROBES = 7

# The offset runs hold the compare's rail at the setting's nominal trip, a
# level that no corner's trip is tied to
HELD_RAIL = {"1v10": 1.10, "1v20": 1.20}

# The model's fixed points: the drain term's passes, and Newton steps from
# TRIP_START for the trip, each with a numeric slope over TRIP_STEP
BOLTZMANN_OVER_Q = 8.617333262e-5
DRAIN_PASSES = 8
TRIP_START = 1.15
TRIP_STEP = 1e-4
TRIP_PASSES = 12

# Corners the package can hold, as the model's CORNER parameter numbers them
CORNERS = ("tt", "ss_cold_rlow", "ss_cold_rhigh", "ff_hot_rlow", "ff_hot_rhigh")
REFERENCE_TEMP = 27.0
QUANTITIES = (("detect_intercept", "Detect node intercept, V"),
              ("detect_slope", "Detect node slope against VDD"),
              ("tap", "Tap fraction of VDD above the detect node at the compare input"),
              ("switch_intercept", "Switching point intercept, V"),
              ("switch_slope", "Switching point slope against VDD"),
              ("dynamic", "Dynamic offset at the compare input, V, measured nearest 27 C and held over temperature"),
              ("latch", "Latch offset at the compare input, V, measured nearest 27 C and held over temperature"))
FUNCTIONS = {"detect_intercept": "detect_intercept", "detect_slope": "detect_slope", "tap": "tap_fraction",
             "switch_intercept": "switch_intercept", "switch_slope": "switch_slope",
             "dynamic": "dynamic_offset", "latch": "latch_offset"}


class CharacterisationError(Exception):
    pass


def read_table(path, columns):
    """Numeric rows of a wrdata file, each with the given number of columns"""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not a number: {line.strip()}")
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{path}:{number}: expected {columns} finite values: {line.strip()}")
        rows.append(values)
    if len(rows) < 10:
        raise CharacterisationError(f"{path}: only {len(rows)} rows")
    return rows


def interpolate(xs, ys, x):
    """Linear interpolation on a rising grid; no extrapolation"""
    if not xs[0] <= x <= xs[-1]:
        raise CharacterisationError(f"{x:.4f} V lies outside the characterised {xs[0]:.3f} to {xs[-1]:.3f} V")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            span = xs[index] - xs[index - 1]
            share = (x - xs[index - 1]) / span
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def fit_line(xs, ys):
    """Least-squares intercept and slope"""
    if len(xs) < 3:
        raise CharacterisationError(f"{len(xs)} points are too few for a line")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def read_detect(folder, setting):
    """Rail, detect node and compare input of one setting"""
    rows = read_table(Path(folder) / f"detect_{setting}.txt", 4)
    rows.sort()
    rails = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(rails, rails[1:])):
        raise CharacterisationError(f"detect_{setting}.txt: rail not rising")
    return {"rail": rails, "vdet": [row[1] for row in rows], "vcmp": [row[3] for row in rows]}


def read_switching(folder):
    """Compare switching point at each rail level, from the input sweeps"""
    rows = read_table(Path(folder) / "compare.txt", 5)
    sweeps = {}
    for _, rail, vin, vout, cmp in rows:
        sweeps.setdefault(round(rail, 6), []).append((vin, vout - cmp))
    rails, points = [], []
    for rail in sorted(sweeps):
        sweep = sorted(sweeps[rail])
        crossing = None
        for (vin_a, diff_a), (vin_b, diff_b) in zip(sweep, sweep[1:]):
            if diff_a < 0 <= diff_b:
                crossing = vin_a + (vin_b - vin_a) * (-diff_a) / (diff_b - diff_a)
                break
        if crossing is None:
            raise CharacterisationError(f"compare.txt: no switching point at {rail:.3f} V")
        rails.append(rail)
        points.append(crossing)
    if len(rails) < 5:
        raise CharacterisationError(f"compare.txt: only {len(rails)} rail levels")
    return {"rail": rails, "switch": points}


def static_trip(detect, switching):
    """Rail where the compare input meets the switching point, from the tables"""
    rails = switching["rail"]
    margin = [interpolate(detect["rail"], detect["vcmp"], rail) - point
              for rail, point in zip(rails, switching["switch"])]
    for index in range(1, len(rails)):
        # Below the trip the input lies above the switching point
        if margin[index - 1] > 0 >= margin[index]:
            share = margin[index - 1] / (margin[index - 1] - margin[index])
            return rails[index - 1] + share * (rails[index] - rails[index - 1])
    raise CharacterisationError("the compare input never crosses the switching point")


def read_offset(folder, setting):
    """Held rail and probes of the clocked run: static compare input, FLAG, VOUT at the decision and equalised"""
    path = Path(folder) / f"offset_{setting}.log"
    if not path.is_file():
        raise CharacterisationError(f"{path}: missing")
    held = None
    probes = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["held"] and len(fields) == 2:
            held = float(fields[1])
        if fields[:1] == ["probe"]:
            if len(fields) != 6:
                raise CharacterisationError(f"{path}: garbled probe: {line.strip()}")
            probes.append((float(fields[2]), int(float(fields[3])), float(fields[4]), float(fields[5])))
    if held is None:
        raise CharacterisationError(f"{path}: no held rail")
    if len(probes) < OFFSET_PROBES or len(probes) % OFFSET_PROBES:
        raise CharacterisationError(f"{path}: {len(probes)} probes, expected {OFFSET_PROBES} a bracket")
    return held, probes


def offsets(switching, held, probes):
    """Dynamic and latch offsets at the compare input, V, from probes placed by their static compare input"""
    probes = sorted(probes)
    clear = [probe[0] for probe in probes if probe[1] == 0]
    sagged = [probe[0] for probe in probes if probe[1] == 1]
    if not clear or not sagged:
        raise CharacterisationError("the clocked run found no FLAG change in its bracket")
    if max(clear) > min(sagged):
        raise CharacterisationError("FLAG is not monotonic in the compare input")
    switch = interpolate(switching["rail"], switching["switch"], held)
    total = (max(clear) + min(sagged)) / 2 - switch

    # Compare alone: VOUT at the EVAL fall meets its equalised level
    # The two probes nearest to that level span or extend to it.
    ranked = sorted(probes, key=lambda probe: abs(probe[2] - probe[3]))
    (input_a, _, out_a, eq_a), (input_b, _, out_b, eq_b) = ranked[0], ranked[1]
    if (out_a - eq_a) == (out_b - eq_b) or input_a == input_b:
        raise CharacterisationError("the clocked run's VOUT does not move with the input")
    compare_input = input_a + (input_b - input_a) * (eq_a - out_a) / ((out_b - eq_b) - (out_a - eq_a))
    compare_input = min(max(compare_input, probes[0][0]), probes[-1][0])
    dynamic = compare_input - switch
    return dynamic, total - dynamic


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


def drain_term(vdet, temperature, slope_factor):
    """Lift of the diode's node by its weak-inversion drain factor (1 - exp(-Vdet/UT)), V"""
    ut = thermal_voltage(temperature)
    return -slope_factor * ut * math.log1p(-math.exp(-vdet / ut))


def detect_node(values, rail, temperature, slope_factor):
    """The model's detect node: its line plus the drain term, by the package's fixed point"""
    line = values["detect_intercept"] + values["detect_slope"] * rail
    vdet = line
    for _ in range(DRAIN_PASSES):
        vdet = line + drain_term(vdet, temperature, slope_factor)
    return vdet


def model_margin(values, rail, temperature, slope_factor):
    """Compare input less the decision point, as the model takes them"""
    vdet = detect_node(values, rail, temperature, slope_factor)
    return (vdet + values["tap"] * (rail - vdet) - values["switch_intercept"] - values["switch_slope"] * rail
            - values["dynamic"] - values["latch"])


def model_trip(values, temperature, slope_factor):
    """Rail where the model's margin is zero, by the package's Newton steps"""
    rail = TRIP_START
    for _ in range(TRIP_PASSES):
        margin = model_margin(values, rail, temperature, slope_factor)
        slope = (model_margin(values, rail + TRIP_STEP, temperature, slope_factor) - margin) / TRIP_STEP
        if slope >= 0:
            raise CharacterisationError("the switching point does not rise faster than the compare input")
        rail -= margin / slope
    return rail


def slope_factor(detect, center, temperature):
    """The diode's weak-inversion slope factor n, from dVdet/dln(I) about a rail

    The string carries I = (VDD - Vdet)/R, so dVdet/dln(I) = b (VDD - Vdet)/(1 - b)
    with b the detect node's slope against VDD; it is n UT where the drain term
    is negligible, as at 27 C."""
    window = [index for index, rail in enumerate(detect["rail"]) if abs(rail - center) <= FIT_HALF_WIDTH]
    rails = [detect["rail"][index] for index in window]
    vdet = [detect["vdet"][index] for index in window]
    intercept, slope = fit_line(rails, vdet)
    headroom = center - (intercept + slope * center)
    return slope * headroom / ((1 - slope) * thermal_voltage(temperature))


def solve(detect, switching, setting, offset, center, temperature, factor):
    """Lines about the trip and the rail where they meet

    The detect line is fitted to the diode's node less its drain term, which
    the model adds back."""
    for _ in range(SOLVE_PASSES):
        window = [index for index, rail in enumerate(detect["rail"]) if abs(rail - center) <= FIT_HALF_WIDTH]
        rails = [detect["rail"][index] for index in window]
        vdet = [detect["vdet"][index] for index in window]
        vcmp = [detect["vcmp"][index] for index in window]
        detect_intercept, detect_slope = fit_line(rails, [value - drain_term(value, temperature, factor)
                                                          for value in vdet])

        # Tap fraction: least squares of VCMP - Vdet against VDD - Vdet
        tap = 0.0
        if setting != "1v10":
            above = [rail - value for rail, value in zip(rails, vdet)]
            lift = [compare - value for compare, value in zip(vcmp, vdet)]
            tap = sum(a * b for a, b in zip(above, lift)) / sum(a * a for a in above)

        points = [index for index, rail in enumerate(switching["rail"]) if abs(rail - center) <= FIT_HALF_WIDTH + 1e-9]
        switch_intercept, switch_slope = fit_line([switching["rail"][index] for index in points],
                                                  [switching["switch"][index] for index in points])
        values = {"detect_intercept": detect_intercept, "detect_slope": detect_slope, "tap": tap,
                  "switch_intercept": switch_intercept, "switch_slope": switch_slope, "dynamic": offset, "latch": 0.0}
        center = model_trip(values, temperature, factor)

    slope_difference = switch_slope - (1 - tap) * detect_slope - tap
    residual = max(abs(model_margin(values, rail, temperature, factor) + switch_intercept + switch_slope * rail
                       + offset - value) for rail, value in zip(rails, vcmp))
    return {"detect_intercept": detect_intercept, "detect_slope": detect_slope, "tap": tap,
            "switch_intercept": switch_intercept, "switch_slope": switch_slope,
            "slope_difference": slope_difference, "trip": center, "residual": residual}


def read_boost(folder):
    """Wordline boost ratio: boosted level over the held rail"""
    path = Path(folder) / "boost.log"
    if not path.is_file():
        raise CharacterisationError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("rail", "level"):
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise CharacterisationError(f"{path}: not a number: {line.strip()}")
    if set(values) != {"rail", "level"} or not all(math.isfinite(value) for value in values.values()):
        raise CharacterisationError(f"{path}: expected a finite rail and level")
    if values["rail"] <= 0.5 or values["level"] <= 0:
        raise CharacterisationError(f"{path}: rail {values['rail']} V, level {values['level']} V")
    return {"boost_rail": values["rail"], "boost_level": values["level"],
            "boost_ratio": values["level"] / values["rail"]}


def static_estimates(folder):
    """Held rail of each setting's offset run and the compare's switching point there"""
    switching = read_switching(folder)
    return {setting: (HELD_RAIL[setting], interpolate(switching["rail"], switching["switch"], HELD_RAIL[setting]))
            for setting in SETTINGS}


def clocked_offsets(folder):
    """Dynamic and latch offsets and the held rail of each setting, from one temperature's runs"""
    switching = read_switching(folder)
    result = {}
    for setting in SETTINGS:
        held, probes = read_offset(folder, setting)
        result[setting] = offsets(switching, held, probes) + (held,)
    return result


def characterise_temperature(folder, temperature, factor, measured):
    """Lines about each setting's trip at one temperature, with the offsets measured at another"""
    switching = read_switching(folder)
    result = {}
    for setting in SETTINGS:
        detect = read_detect(folder, setting)
        dynamic, latch, held = measured[setting]
        fitted = solve(detect, switching, setting, dynamic + latch, static_trip(detect, switching), temperature, factor)
        fitted.update(dynamic=dynamic, latch=latch, held=held)
        result[setting] = fitted
    return result


def temperature_terms(temperatures, values):
    """c0, c1 and c2 of c0 + c1 dT + c2 dT^2, dT from REFERENCE_TEMP, through every point"""
    if not 1 <= len(temperatures) <= 3 or len(set(temperatures)) != len(temperatures):
        raise CharacterisationError(f"temperatures {temperatures}: give one to three different ones")

    # Newton's divided differences, then the monomials about REFERENCE_TEMP
    deltas = [temperature - REFERENCE_TEMP for temperature in temperatures]
    table = list(values)
    divided = [table[0]]
    for order in range(1, len(deltas)):
        table = [(table[index + 1] - table[index]) / (deltas[index + order] - deltas[index])
                 for index in range(len(table) - 1)]
        divided.append(table[0])
    terms = [0.0, 0.0, 0.0]
    basis = [1.0]
    for order, coefficient in enumerate(divided):
        for power, factor in enumerate(basis):
            terms[power] += coefficient * factor
        if order < len(divided) - 1:
            shifted = [0.0] + basis
            basis = [shifted[power] - deltas[order] * (basis[power] if power < len(basis) else 0.0)
                     for power in range(len(shifted))]
    return terms


def temperature_value(terms, temperature):
    delta = temperature - REFERENCE_TEMP
    return terms[0] + (terms[1] + terms[2] * delta) * delta


def characterise_corner(folder):
    """Every temperature folder (temp_T) of one corner's run, its temperature terms and its boost"""
    folder = Path(folder)
    runs = {}
    for path in folder.glob("temp_*"):
        try:
            runs[float(path.name[5:])] = path
        except ValueError:
            raise CharacterisationError(f"{path}: not a temperature folder")
    if not runs:
        raise CharacterisationError(f"{folder}: no temperature folder")
    temperatures = sorted(runs)

    # The diode's slope factor where its drain term is negligible, and the
    # clocked offsets, a fraction of a millivolt at the compare input, held
    # over temperature
    nearest = min(temperatures, key=lambda temperature: abs(temperature - REFERENCE_TEMP))
    measured = clocked_offsets(runs[nearest])
    detect = read_detect(runs[nearest], "1v10")
    factor = slope_factor(detect, static_trip(detect, read_switching(runs[nearest])), nearest)
    if not 1.0 <= factor <= 2.5:
        raise CharacterisationError(f"{runs[nearest]}: diode slope factor {factor:.3f} is not a weak-inversion one")

    fits = {temperature: characterise_temperature(runs[temperature], temperature, factor, measured)
            for temperature in temperatures}
    result = {"temperatures": temperatures, "offset_temperature": nearest, "fits": fits,
              "boost": read_boost(folder), "slope_factor": factor}
    for setting in SETTINGS:
        result[setting] = {quantity: temperature_terms(temperatures, [fits[temperature][setting][quantity]
                                                                      for temperature in temperatures])
                           for quantity, _ in QUANTITIES}
    return result


def corner_trip(result, setting, temperature):
    """The model's trip of one corner and setting at a temperature, from its temperature terms"""
    values = {quantity: temperature_value(result[setting][quantity], temperature) for quantity, _ in QUANTITIES}
    return model_trip(values, temperature, result["slope_factor"])


def number(value):
    return f"{value:.9e}"


def package(results, runs):
    """The parameter package of the characterised corners, in the order of CORNERS"""
    corners = [corner for corner in CORNERS if corner in results]
    lines = ["// Generated by scripts/model_params.py; do not edit", "// Characterised by"]
    lines += [f"//   {corner}: {runs[corner]}" for corner in corners]
    lines += ["package maytrip_detector_params;", "",
             "  // Corners, as the models' CORNER parameter takes them"]
    lines += [f"  localparam int {corner.upper()} = {index};" for index, corner in enumerate(CORNERS)]
    lines += ["", "  function automatic bit characterised(input int corner);",
              "    return " + " || ".join(f"corner == {corner.upper()}" for corner in corners) + ";",
              "  endfunction", "",
              "  // Temperature terms about 27 C: c0 + c1 (T - 27) + c2 (T - 27)^2",
              f"  localparam real REFERENCE_TEMP = {REFERENCE_TEMP:.1f};", "",
              "  function automatic real temperature_term(input real temp, input real c0, input real c1, input real c2);",
              "    real delta;",
              "    delta = temp - REFERENCE_TEMP;",
              "    return c0 + (c1 + c2 * delta) * delta;",
              "  endfunction"]

    # Each line's coefficients, by corner; the 1.20 V setting first
    for quantity, title in QUANTITIES:
        name = FUNCTIONS[quantity]
        lines += ["", f"  // {title}",
                  f"  function automatic real {name}(input int corner, input logic range_select, input real temp);",
                  "    case (corner)"]
        for corner in corners:
            high, low = (", ".join(number(value) for value in results[corner][setting][quantity])
                         for setting in ("1v20", "1v10"))
            lines += [f"      {corner.upper()}: return range_select ? temperature_term(temp, {high})",
                      f"                     {' ' * len(corner)}: temperature_term(temp, {low});"]
        lines += ["      default: return 0.0;", "    endcase", "  endfunction"]

    # Diode slope factor, boost ratio
    lines += ["", "  // Weak-inversion slope factor of the detect diode, from its sweep nearest 27 C",
              "  function automatic real diode_slope_factor(input int corner);", "    case (corner)"]
    lines += [f"      {corner.upper()}: return {results[corner]['slope_factor']:.6f};" for corner in corners]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    lines += ["", "  // Wordline boost, WL over VDD on a boosted pulse, 16-cell row, at the corner's temperature",
              "  function automatic real boost_ratio(input int corner);", "    case (corner)"]
    for corner in corners:
        boost = results[corner]["boost"]
        lines.append(f"      {corner.upper()}: return {boost['boost_ratio']:.9f};  "
                     f"// {boost['boost_level']:.4f} V at VDD {boost['boost_rail']:.3f} V")
    lines += ["      default: return 0.0;", "    endcase", "  endfunction", "", "endpackage", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=FOLDER",
                        help="a corner's characterisation run folder, holding temp_T folders and boost.log")
    parser.add_argument("--run", action="append", default=[], metavar="NAME=TEXT",
                        help="name of a corner's run, for the package's header")
    parser.add_argument("--output", help="package to write")
    parser.add_argument("--static", metavar="FOLDER", help="print one temperature's offset-run rails and stop")
    arguments = parser.parse_args()
    try:
        if arguments.static:
            for setting, (held, switch) in static_estimates(arguments.static).items():
                print(f"static {setting} {held:.6f} {switch:.6f}")
            return 0
        if not (arguments.corner and arguments.output):
            parser.error("--corner and --output are needed")
        folders = dict(item.split("=", 1) for item in arguments.corner if "=" in item)
        runs = dict(item.split("=", 1) for item in arguments.run if "=" in item)
        unknown = [name for name in folders if name not in CORNERS]
        if unknown or len(folders) != len(arguments.corner):
            raise CharacterisationError(f"corners must be NAME=FOLDER with NAME one of {', '.join(CORNERS)}")
        results = {corner: characterise_corner(folder) for corner, folder in folders.items()}
    except CharacterisationError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(package(results, {corner: runs.get(corner, folders[corner]) for corner in folders}))

    # Report each fit
    for corner, result in results.items():
        for temperature in result["temperatures"]:
            for setting in SETTINGS:
                values = result["fits"][temperature][setting]
                print(f"{corner} {temperature:+.0f} C {setting}: held {values['held']:.4f} V, "
                      f"S {values['slope_difference']:.4f}, tap {values['tap']:.5f}, "
                      f"dynamic {values['dynamic'] * 1e3:+.3f} mV, latch {values['latch'] * 1e3:+.3f} mV, "
                      f"line residual {values['residual'] * 1e6:.1f} uV, trip {values['trip']:.4f} V")
        print(f"{corner} diode slope factor {result['slope_factor']:.4f}; model trips "
              + ", ".join(f"{temperature:+.0f} C {corner_trip(result, '1v10', temperature):.4f} / "
                          f"{corner_trip(result, '1v20', temperature):.4f} V" for temperature in (-40, 0, 27, 85, 125)))
        boost = result["boost"]
        print(f"{corner} boost: WL {boost['boost_level']:.4f} V at VDD {boost['boost_rail']:.4f} V, "
              f"ratio {boost['boost_ratio']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
