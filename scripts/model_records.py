#!/usr/bin/env python3
"""Maytrip model records over rail and temperature"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/model-records"
CORNERS = ("tt", "ss_cold_rlow", "ss_cold_rhigh", "ff_hot_rlow", "ff_hot_rhigh")
TEMPERATURES = (-40, 27, 125)
JOBS = 3

# Rail record: the model's FLAG at every held level from 1.00 to 1.32 V
RAIL_BENCH = """`timescale 1ns / 1ps
module maytrip_detector_rail;
  real vdd = 1.0;
  logic en = 1'b1, eval = 1'b0, rsel = 1'b0;
  logic flag;
  integer step, setting;
  maytrip_detector detector (.vdd(vdd), .en(en), .eval(eval), .rsel(rsel), .flag(flag));
  initial begin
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


def characterise(corner, temperature):
    folder = OUT / f"{corner}_{temperature}"
    environment = dict(os.environ, MODEL_CHARACTERISE_ONLY="1")
    done = subprocess.run(["signoff", "sim", "signoff/maytrip.toml", "model", "--corner", corner,
                           "--at", f"temp={temperature}", "--samples", "0", "-j", "1", "--out", str(folder)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    (OUT / f"{corner}_{temperature}.log").write_text(done.stdout + done.stderr)
    packages = list(folder.glob("spec/model/*/maytrip_detector_params.sv"))
    if len(packages) != 1:
        return corner, temperature, None, "no package: " + (done.stdout + done.stderr).strip()[-300:]
    return corner, temperature, packages[0], ""


def rail_record(package):
    build = package.parent / "rail.vvp"
    bench = package.parent / "rail.sv"
    bench.write_text(RAIL_BENCH)
    done = subprocess.run(["iverilog", "-g2012", "-s", "maytrip_detector_rail", "-o", str(build), str(package),
                           str(ROOT / "model/maytrip_detector.sv"), str(bench)], capture_output=True, text=True)
    if done.returncode != 0:
        return None, done.stderr.strip()
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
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


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    cases = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda case: characterise(*case), cases))
    lines = ["| Corner | Temperature (°C) | 1.10 V setting trip (V) | 1.20 V setting trip (V) | Result |",
             "|---|---|---|---|---|"]
    failed = 0
    for corner, temperature, package, problem in results:
        trips = {}
        if package:
            trips, problem = rail_record(package)
            trips = trips or {}
        failed += bool(problem)
        cells = [f"{trips[key]:.4f}" if key in trips else "none" for key in ("0", "1")]
        lines.append(f"| {corner} | {temperature} | {cells[0]} | {cells[1]} | {problem or 'one flag change over 1.00 to 1.32 V'} |")
        print(lines[-1], flush=True)
    table = "\n".join(["Model trips from the rail record (model, characterised on the configured netlists "
                       "by `make model-records`)", ""] + lines) + "\n"
    (OUT / "table.md").write_text(table)
    print(f"records: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
