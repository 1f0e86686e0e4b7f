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
    """Held rail, detect rail bracket and probes of the clocked run"""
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
    if len(probes) != 9:
        raise CharacterisationError(f"{path}: {len(probes)} probes, expected 9")
    return held, probes


def offsets(detect, switching, held, probes):
    """Dynamic and latch offsets at the compare input, V"""
    probes = sorted(probes)
    clear = [probe[0] for probe in probes if probe[1] == 0]
    sagged = [probe[0] for probe in probes if probe[1] == 1]
    if not clear or not sagged:
        raise CharacterisationError("the clocked run found no FLAG change in its bracket")
    if max(clear) > min(sagged):
        raise CharacterisationError("FLAG is not monotonic in the detect rail")
    flag_rail = (max(clear) + min(sagged)) / 2
    switch = interpolate(switching["rail"], switching["switch"], held)
    total = interpolate(detect["rail"], detect["vcmp"], flag_rail) - switch

    # Compare alone: VOUT at the EVAL fall meets its equalised level
    # The two probes nearest to that level span or extend to it.
    ranked = sorted(probes, key=lambda probe: abs(probe[2] - probe[3]))
    (rail_a, _, out_a, eq_a), (rail_b, _, out_b, eq_b) = ranked[0], ranked[1]
    if (out_a - eq_a) == (out_b - eq_b):
        raise CharacterisationError("the clocked run's VOUT does not move with the input")
    compare_rail = rail_a + (rail_b - rail_a) * (eq_a - out_a) / ((out_b - eq_b) - (out_a - eq_a))
    compare_rail = min(max(compare_rail, detect["rail"][0]), detect["rail"][-1])
    dynamic = interpolate(detect["rail"], detect["vcmp"], compare_rail) - switch
    return dynamic, total - dynamic


def solve(detect, switching, setting, offset, center):
    """Lines about the trip and the rail where they meet"""
    for _ in range(SOLVE_PASSES):
        window = [index for index, rail in enumerate(detect["rail"]) if abs(rail - center) <= FIT_HALF_WIDTH]
        rails = [detect["rail"][index] for index in window]
        vdet = [detect["vdet"][index] for index in window]
        vcmp = [detect["vcmp"][index] for index in window]
        detect_intercept, detect_slope = fit_line(rails, vdet)

        # Tap fraction: least squares of VCMP - Vdet against VDD - Vdet
        tap = 0.0
        if setting != "1v10":
            lines = [detect_intercept + detect_slope * rail for rail in rails]
            above = [rail - line for rail, line in zip(rails, lines)]
            lift = [value - line for value, line in zip(vcmp, lines)]
            tap = sum(a * b for a, b in zip(above, lift)) / sum(a * a for a in above)

        points = [index for index, rail in enumerate(switching["rail"]) if abs(rail - center) <= FIT_HALF_WIDTH + 1e-9]
        switch_intercept, switch_slope = fit_line([switching["rail"][index] for index in points],
                                                  [switching["switch"][index] for index in points])
        slope_difference = switch_slope - (1 - tap) * detect_slope - tap
        if slope_difference <= 0:
            raise CharacterisationError(f"{setting}: the switching point does not rise faster than the compare input")
        center = ((1 - tap) * detect_intercept - switch_intercept - offset) / slope_difference

    residual = max(abs((1 - tap) * (detect_intercept + detect_slope * rail) + tap * rail - value)
                   for rail, value in zip(rails, vcmp))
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
    """Static trip and the detect rail that meets the switching point there, per setting"""
    switching = read_switching(folder)
    estimates = {}
    for setting in SETTINGS:
        detect = read_detect(folder, setting)
        held = static_trip(detect, switching)
        switch = interpolate(switching["rail"], switching["switch"], held)
        center = interpolate(detect["vcmp"], detect["rail"], switch)
        estimates[setting] = (held, center)
    return estimates


def characterise(folder):
    switching = read_switching(folder)
    result = {}
    for setting in SETTINGS:
        detect = read_detect(folder, setting)
        held, probes = read_offset(folder, setting)
        dynamic, latch = offsets(detect, switching, held, probes)
        fitted = solve(detect, switching, setting, dynamic + latch, static_trip(detect, switching))
        fitted.update(dynamic=dynamic, latch=latch, held=held)
        result[setting] = fitted
    result["boost"] = read_boost(folder)
    return result


def package(result, run, corner):
    lines = [f"// Generated by scripts/model_params.py from run {run}, corner {corner}; do not edit",
             "package maytrip_detector_params;", ""]
    names = {"1v10": "1.10 V", "1v20": "1.20 V"}
    for setting in SETTINGS:
        tag = setting.upper()
        values = result[setting]
        lines += [f"  // {names[setting]} setting, lines fitted within {FIT_HALF_WIDTH * 1000:.0f} mV of its trip",
                  f"  localparam real DETECT_INTERCEPT_{tag} = {values['detect_intercept']:.9f};",
                  f"  localparam real DETECT_SLOPE_{tag} = {values['detect_slope']:.9f};",
                  f"  localparam real TAP_FRACTION_{tag} = {values['tap']:.9f};",
                  f"  localparam real SWITCH_INTERCEPT_{tag} = {values['switch_intercept']:.9f};",
                  f"  localparam real SWITCH_SLOPE_{tag} = {values['switch_slope']:.9f};",
                  f"  localparam real DYNAMIC_OFFSET_{tag} = {values['dynamic']:.9f};",
                  f"  localparam real LATCH_OFFSET_{tag} = {values['latch']:.9f};", ""]
    boost = result["boost"]
    lines += [f"  // Wordline boost, WL over VDD on a boosted pulse, 16-cell row, VDD {boost['boost_rail']:.3f} V",
              f"  localparam real BOOST_RATIO = {boost['boost_ratio']:.9f};", ""]
    lines += ["  // Solved trips, V"]
    for setting in SETTINGS:
        tag = setting.upper()
        lines.append(f"  localparam real TRIP_{tag} =\n"
                     f"    ((1.0 - TAP_FRACTION_{tag}) * DETECT_INTERCEPT_{tag} - SWITCH_INTERCEPT_{tag}\n"
                     f"     - DYNAMIC_OFFSET_{tag} - LATCH_OFFSET_{tag})\n"
                     f"    / (SWITCH_SLOPE_{tag} - (1.0 - TAP_FRACTION_{tag}) * DETECT_SLOPE_{tag} - TAP_FRACTION_{tag});")
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="characterisation run folder")
    parser.add_argument("--run", help="name of the run, for the package's first line")
    parser.add_argument("--corner", help="corner of the run")
    parser.add_argument("--output", help="package to write")
    parser.add_argument("--static", action="store_true", help="print the static trips and stop")
    arguments = parser.parse_args()
    try:
        if arguments.static:
            for setting, (held, center) in static_estimates(arguments.folder).items():
                print(f"static {setting} {held:.6f} {center:.6f}")
            return 0
        if not (arguments.run and arguments.corner and arguments.output):
            parser.error("--run, --corner and --output are needed")
        result = characterise(arguments.folder)
    except CharacterisationError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(package(result, arguments.run, arguments.corner))
    for setting in SETTINGS:
        values = result[setting]
        print(f"{setting}: held {values['held']:.4f} V, S {values['slope_difference']:.4f}, "
              f"tap {values['tap']:.5f}, dynamic {values['dynamic'] * 1e3:+.3f} mV, latch {values['latch'] * 1e3:+.3f} mV, "
              f"line residual {values['residual'] * 1e6:.1f} uV, trip {values['trip']:.4f} V")
    boost = result["boost"]
    print(f"boost: WL {boost['boost_level']:.4f} V at VDD {boost['boost_rail']:.4f} V, ratio {boost['boost_ratio']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
