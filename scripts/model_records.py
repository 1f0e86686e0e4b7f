#!/usr/bin/env python3
"""Maytrip model records: trip over rail and temperature, and trip mismatch"""
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/model-records"
CORNERS = ("tt", "ss_cold_rlow", "ss_cold_rhigh", "ff_hot_rlow", "ff_hot_rhigh")
TEMPERATURES = (-40, 0, 27, 85, 125)
JOBS = 2

# Mismatch record: the transistor mismatch rows' samples, corner and
# temperature, which is the only one that its block runs characterise
SAMPLES = 30
MISMATCH_CORNER = "tt"
MISMATCH_TEMPERATURE = 27
BIN_MV = 2.0

# Transistor figures of the trip mismatch rows, for comparison: the
# values.csv of a sign-off run (TRANSISTOR_VALUES), named in the record
TRANSISTOR_VALUES = Path(os.environ.get("TRANSISTOR_VALUES", ROOT / "build/signoff/maytrip/spec/values.csv"))


def transistor_sigmas():
    """Sigma in mV of trip_sigma_1v10 and _1v20 from TRANSISTOR_VALUES, or none"""
    sigmas = {}
    if TRANSISTOR_VALUES.is_file():
        for fields in csv.reader(TRANSISTOR_VALUES.read_text().splitlines()[1:]):
            if len(fields) >= 3 and fields[0] in ("trip_sigma_1v10", "trip_sigma_1v20"):
                sigmas[fields[0][-4:]] = float(fields[2]) * 1000
    return sigmas

def package_boost_ratio(text, corner):
    """The corner's value in the package's boost_ratio function, or none; every other
    function of the package has a case of the same form"""
    body = re.search(r"function automatic real boost_ratio\(.*?endfunction", text, re.DOTALL)
    value = re.search(rf"^\s*{corner.upper()}: return (\S+);", body.group(0), re.MULTILINE) if body else None
    return float(value.group(1)) if value else None


# Rail record: the model's FLAG at every held level from 1.00 to 1.32 V
RAIL_BENCH = """`timescale 1ns / 1ps
module maytrip_detector_rail #(parameter int CORNER = 0);
  real vdd = 1.0, temp = 27.0;
  logic en = 1'b1, eval = 1'b0, rsel = 1'b0;
  logic flag;
  integer step, setting;
  maytrip_detector #(.CORNER(CORNER)) detector (.vdd(vdd), .temp(temp), .en(en), .eval(eval), .rsel(rsel), .flag(flag));
  initial begin
    if (!$value$plusargs("temp=%f", temp)) $fatal(1, "no +temp=T given");
    for (setting = 0; setting < 2; setting = setting + 1)
      for (step = 0; step <= 320; step = step + 1) begin
        rsel = setting;
        vdd = 1.0 + 0.001 * step;
        #50 eval = 1'b1;
        #50 eval = 1'b0;
        #12 $display("rail %0d %.4f %b", setting, vdd, flag);
      end
    $finish;
  end
endmodule
"""


def characterise(corner):
    """The model bench's block runs at the corner, at the fit's temperatures; its package or a problem"""
    folder = OUT / corner
    environment = dict(os.environ, MODEL_CHARACTERISE_ONLY="1")
    done = subprocess.run(["signoff", "sim", "signoff/maytrip.toml", "model", "--corner", corner,
                           "--samples", "0", "-j", "1", "--out", str(folder)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(done.stdout + done.stderr)
    packages = list(folder.glob("spec/model/*/maytrip_detector_params.sv"))
    if len(packages) != 1:
        return corner, None, "no package: " + (done.stdout + done.stderr).strip()[-300:]
    return corner, packages[0], ""


def rail_record(package, corner, temperature):
    build = package.parent / "rail.vvp"
    bench = package.parent / "rail.sv"
    if not build.is_file():
        bench.write_text(RAIL_BENCH)
        done = subprocess.run(["iverilog", "-g2012", "-s", "maytrip_detector_rail",
                               f"-Pmaytrip_detector_rail.CORNER={CORNERS.index(corner)}", "-o", str(build), str(package),
                               str(ROOT / "model/maytrip_detector_equations.sv"), str(ROOT / "model/maytrip_detector.sv"),
                               str(bench)], capture_output=True, text=True)
        if done.returncode != 0:
            return None, done.stderr.strip()
    done = subprocess.run(["vvp", "-n", str(build), f"+temp={temperature}"], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        return None, (done.stdout + done.stderr).strip()[-200:]
    trips, failures = {}, []
    for setting in ("0", "1"):
        flags = [(float(rail), value) for tag, rail, value in
                 re.findall(r"^rail (\d) (\S+) (\S)$", done.stdout, re.MULTILINE) if tag == setting]
        changes = [rail for (_, before), (rail, after) in zip(flags, flags[1:]) if before != after]
        if len(flags) != 321 or any(value not in "01" for _, value in flags):
            failures.append(f"setting {setting}: {len(flags)} levels, or an unknown flag")
        elif len(changes) != 1 or flags[0][1] != "1":
            failures.append(f"setting {setting}: flag changes at {changes}")
        else:
            trips[setting] = changes[0] - 0.0005
    return trips, "; ".join(failures)


def search_record(package):
    """The model's own trip search (Icarus) on one package at the mismatch corner: trips by setting, or a problem"""
    try:
        trips = model_bench.model_trips(package.parent, package, MISMATCH_CORNER, MISMATCH_TEMPERATURE)
    except model_bench.BenchError as error:
        return None, f"model search: {str(error)[-200:]}"
    return {setting: trips[f"model_trip_{setting}"] for setting in ("1v10", "1v20")}, ""


def statistics(values):
    """Mean and sigma (n - 1) of a list"""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else float("nan")
    return mean, sigma


def histogram(values, mean):
    """Bins of BIN_MV about the mean, in mV from it, as table rows"""
    offsets = [(value - mean) * 1000 for value in values]
    low = math.floor(min(offsets) / BIN_MV) * BIN_MV
    rows = []
    while low <= max(offsets):
        count = sum(1 for offset in offsets if low <= offset < low + BIN_MV)
        rows.append(f"| {low:+.0f} to {low + BIN_MV:+.0f} | {count} | {'#' * count} |")
        low += BIN_MV
    return rows


def mismatch_record():
    """The model bench's characterisation on each mismatch sample, then the model's trip search"""
    folder = OUT / f"mismatch_{MISMATCH_CORNER}"
    command = ["signoff", "sim", "signoff/maytrip.toml", "model", "--corner", MISMATCH_CORNER,
               "--samples", str(SAMPLES), "-j", str(JOBS), "--out", str(folder.relative_to(ROOT))]
    environment = dict(os.environ, MODEL_CHARACTERISE_ONLY="1", MODEL_TEMPERATURES=str(MISMATCH_TEMPERATURE))
    shutil.rmtree(folder, ignore_errors=True)
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (OUT / f"mismatch_{MISMATCH_CORNER}.log").write_text(done.stdout + done.stderr)
    # signoff runs the corner's nominal once, then each sample in a folder of its own
    runs = sorted((path for path in folder.glob(f"spec/model/{MISMATCH_CORNER}_sample_*") if path.is_dir()),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]) if path.name.rsplit("_", 1)[1].isdigit() else 0)
    nominal = folder / f"spec/model/{MISMATCH_CORNER}/maytrip_detector_params.sv"
    nominal_trips, nominal_problem = search_record(nominal) if nominal.is_file() else (None, "no package")

    results, failures = [], []
    for run in runs:
        package = run / "maytrip_detector_params.sv"
        seed = re.search(r"mismatch seed (\d+)", package.read_text()) if package.is_file() else None
        name = f"{run.name}, seed {seed.group(1)}" if seed else run.name
        if not package.is_file():
            log = run / "command.log"
            tail = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else ["no log"]
            failures.append(f"{name}: characterisation wrote no package ({tail[0][:200] if tail else 'empty log'})")
            continue
        trips, problem = search_record(package)
        ratio = package_boost_ratio(package.read_text(), MISMATCH_CORNER)
        if problem:
            failures.append(f"{name}: {problem}")
        elif not ratio:
            failures.append(f"{name}: the package has no boost ratio")
        else:
            trips["boost"] = ratio
            results.append((name, trips))
    # Which netlist each cell was, from the first run's cells
    cells = runs[0] / "cells.spice" if runs else None
    netlists = [f"{found.group(1)}, {found.group(2) or 'schematic'}" for found in
                (re.match(r"^\* (\w+)(?:, (.+))?$", line) for line in cells.read_text().splitlines()[1:]) if found] \
        if cells and cells.is_file() else ["unknown: no run"]
    if nominal_problem:
        failures.append(f"{MISMATCH_CORNER} nominal: {nominal_problem}")
    if len(runs) != SAMPLES:
        failures.append(f"{len(runs)} sample runs found of {SAMPLES}; signoff exit {done.returncode}")

    # The characterisation prints no model rows' figures, so signoff finds them unmeasured and exits 1;
    # any other row line or exit is a failure
    rows = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("row ")]
    unmeasured = [line for line in rows if re.match(
        r"^row model_(1v[12]0|heldout), not measured: .*no line '(error_1v[12]0|heldout_error)_mv", line)]
    if done.returncode not in (0, 1) or len(unmeasured) != len(rows) or (done.returncode == 1 and not unmeasured):
        unexpected = [line for line in rows if line not in unmeasured]
        detail = "; ".join(unexpected) or (done.stdout + done.stderr).strip()[-200:] or "no output"
        failures.append(f"signoff exit {done.returncode}: {detail[:300]}")

    lines = [f"Model trip mismatch at {MISMATCH_CORNER} and {MISMATCH_TEMPERATURE} C, {SAMPLES} samples (model, "
             "characterised on the configured netlists by `make model-records`)", "",
             f"Run: `MODEL_CHARACTERISE_ONLY=1 MODEL_TEMPERATURES={MISMATCH_TEMPERATURE} {' '.join(command)}`, "
             "with the mismatch seeds that signoff sets, then the model's trip search "
             f"(model/maytrip_detector_search.sv, Icarus, +temp={MISMATCH_TEMPERATURE}) on each sample's package. "
             f"The block runs are made at {MISMATCH_TEMPERATURE} C alone, so each sample's package has no "
             "temperature term. "
             "Each sample's block benches are separate decks with the sample's seed, and each deck draws its own "
             "devices. The offsets are taken against the detect and compare decks' lines, so the model's trip is "
             "that of the offset runs' devices wherever the decks' line slopes agree: their intercepts cancel. "
             "Trips are resolved to 0.9 mV by the search's bisection.", "",
             f"Cells: {'; '.join(netlists)}.", "",
             "signoff's own verdict on the model rows is left out: the characterisation prints no model less "
             "transistor figure, so it finds them unmeasured.", "",
             f"Samples: {len(runs)} run, {len(results)} with both trips, {len(failures)} failures.", "",
             "Nominal run without mismatch: " + (f"{nominal_trips['1v10']:.4f} V and {nominal_trips['1v20']:.4f} V"
                                                 if nominal_trips else f"failed ({nominal_problem})") + ".", "",
             "| Setting | Model mean (V) | Model sigma (mV) | Model min to max (V) | Transistor sigma (mV) |",
             "|---|---|---|---|---|"]
    summary = {}
    transistor = transistor_sigmas()
    for setting, title in (("1v10", "1.10 V"), ("1v20", "1.20 V")):
        values = [trips[setting] for _, trips in results]
        if len(values) < 2:
            lines.append(f"| {title} | none | none | none | {transistor.get(setting, math.nan):.2f} |")
            continue
        mean, sigma = statistics(values)
        summary[setting] = (mean, sigma, values)
        lines.append(f"| {title} | {mean:.4f} | {sigma * 1000:.2f} | {min(values):.4f} to {max(values):.4f} | "
                     f"{transistor.get(setting, math.nan):.2f} |")
    if len(results) > 1:
        mean, sigma = statistics([trips["boost"] for _, trips in results])
        lines += ["", f"Boost ratio over the same samples (VDD 1.08 V, 16-cell row): mean {mean:.4f}, sigma {sigma:.4f}."]
    source = (f"the rows trip_sigma_1v10 and trip_sigma_1v20 in {TRANSISTOR_VALUES} (a sign-off run's values; "
              "TRANSISTOR_VALUES names another)" if len(transistor) == 2 else
              f"not given (nan): {TRANSISTOR_VALUES} holds no trip_sigma_1v10 and trip_sigma_1v20")
    lines += ["", f"Sigma is taken with n - 1. Transistor sigma: {source}; its samples are other decks' draws, "
              "so only the statistics compare."]
    for setting, (mean, sigma, values) in summary.items():
        lines += ["", f"Histogram, {setting[0]}.{setting[2:]} V setting, {BIN_MV:.0f} mV bins about the mean "
                  f"{mean:.4f} V:", "", "| mV from the mean | Samples | |", "|---|---|---|"]
        lines += histogram(values, mean)
    lines += ["", "| Sample | 1.10 V setting trip (V) | 1.20 V setting trip (V) | Boost ratio |", "|---|---|---|---|"]
    lines += [f"| {name} | {trips['1v10']:.4f} | {trips['1v20']:.4f} | {trips['boost']:.4f} |" for name, trips in results]
    lines += ["", "Failures:" if failures else "Failures: none"] + [f"- {failure}" for failure in failures]
    (OUT / "mismatch.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return len(failures)


def rail_records():
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(characterise, CORNERS))
    lines = ["| Corner | Temperature (°C) | 1.10 V setting trip (V) | 1.20 V setting trip (V) | Result |",
             "|---|---|---|---|---|"]
    failed = 0
    for corner, package, problem in results:
        for temperature in TEMPERATURES:
            trips, found = {}, problem
            if package:
                trips, found = rail_record(package, corner, temperature)
                trips = trips or {}
            failed += bool(found)
            cells = [f"{trips[key]:.4f}" if key in trips else "none" for key in ("0", "1")]
            lines.append(f"| {corner} | {temperature} | {cells[0]} | {cells[1]} | "
                         f"{found or 'one flag change over 1.00 to 1.32 V'} |")
            print(lines[-1], flush=True)
    table = "\n".join(["Model trips from the rail record (model, characterised on the configured netlists "
                       "at -40, 27 and 125 C by `make model-records`; 0 and 85 C lie between the fit's points)",
                       ""] + lines) + "\n"
    (OUT / "table.md").write_text(table)
    print(f"rail records: {len(results) * len(TEMPERATURES) - failed} passed, {failed} failed")
    return failed


def main():
    records = sys.argv[1:] or ["rail", "mismatch"]
    unknown = [name for name in records if name not in ("rail", "mismatch")]
    if unknown:
        print(f"model_records: unknown record {unknown[0]}; give rail, mismatch or none for both", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    failed = 0
    if "rail" in records:
        failed += rail_records()
    if "mismatch" in records:
        failed += mismatch_record()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
