#!/usr/bin/env python3
"""Crossings of process, supply and temperature

Runs each block's shortest bench once at every crossing of
benches/crossings.toml through signoff sim, two simulations at a time, and
writes build/crossings/results.md: each bench's figures and each row's
verdict per crossing. A run that fails, a missed row or a wrong capture is
recorded there and makes the exit status non-zero; the other crossings
still run.

At each crossing the boost bench then fires once more with the rail at
that crossing's own 1.20 V trip, the highest rail at which SAG can stay
high there, and WL and the boosted node must stay below 1.6 V.

Usage: python3 scripts/crossings.py [CROSSING ...]   (default: all)
"""
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "benches/crossings.toml"
LIMITS = "signoff/maytrip.limits.toml"
OUT = Path("build/crossings")
# Crossing, its temperature (the trip rows sweep temperature unless told)
CROSSINGS = [
    ("ss_hot", 125), ("ff_cold", -40), ("ff_hot_1v00", 125),
    ("sf_cold", -40), ("sf_hot", 125), ("fs_cold", -40), ("fs_hot", 125),
]
# Shortest bench of each block: detector core, wordline boost, latch, range switch
BENCHES = ["trip", "boost", "cell_latch", "cell_rangesw"]
# The boost stage's limit on WL and on its boosted node (wl_peak_gate_limit
# and boosted_node_junction_limit in signoff/maytrip.toml)
BOOST_LIMIT = 1.6
TRIP_1V20 = re.compile(r"^trip (\S+) range_sel=1(?:\.0)? temp=\S+: .*\btrip_v=([0-9.]+)")
PEAKS = re.compile(r"\bwl_peak_v=([0-9.]+).*\bboosted_peak_v=([0-9.]+)")
# The cell benches print dotted names that signoff leaves unread
CELL_FIGURE = re.compile(r"^((?:latch|rangesw)\.\w+) = (\S+)\s*$")
SUMMARY = re.compile(r"^(\w+) (\w+)( [^:]*)?: (.*)$")
# Stretch rows are printed and gate nothing
STRETCH = {row["name"] for row in tomllib.loads(Path(LIMITS).read_text()).get("spec", []) if row.get("stretch")}


def cell_figures(folder, bench):
    figures = []
    for log in sorted((folder / "spec" / bench).glob("*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = CELL_FIGURE.match(line)
            if match:
                figures.append((match.group(1), match.group(2)))
    return figures


def run_crossing(name, temp):
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", name, "--at", f"temp={temp}",
               "--samples", "0", "-j", "2", "--out", str(folder)]
    start = time.time()
    print(f"crossings: {name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.time() - start
    lines = (done.stdout + done.stderr).splitlines()
    failures = []
    section = [f"## {name} ({seconds:.0f} s, signoff sim exit {done.returncode})", "", f"`{' '.join(command)}`", ""]
    for bench in BENCHES:
        summaries = [line for line in lines if line.startswith(f"{bench} {name}")]
        if not summaries:
            failures.append(f"{bench}: no figures printed")
        section += [f"- {line}" for line in summaries]
        if bench.startswith("cell_"):
            figures = cell_figures(folder, bench)
            if not figures:
                failures.append(f"{bench}: no figures in its log")
            values = dict(figures)
            section.append(f"- {bench} figures: " + ", ".join(f"{key} = {value}" for key, value in figures))
            if bench == "cell_latch" and "latch.captures" in values and values.get("latch.captures_correct") != values["latch.captures"]:
                failures.append(f"cell_latch: {values.get('latch.captures_correct')} of {values['latch.captures']} captures correct")
    missed = 0
    for line in lines:
        if line.startswith("row "):
            row = line.split()[1].rstrip(",")
            stretch = row in STRETCH
            section.append(f"- {line}{' (stretch, gates nothing)' if stretch else ''}")
            if not stretch and (", missed" in line or " failed" in line):
                failures.append(line)
                missed += 1
        elif not SUMMARY.match(line) and line.strip() and not line.startswith("Not a sign-off"):
            section.append(f"- signoff: {line}")
    if done.returncode != 0 and not missed:
        failures.append(f"signoff sim exited {done.returncode} with no missed row")
    seconds += boost_at_trip(name, temp, lines, folder, section, failures)
    section += ["", f"Failures at {name}: {len(failures)}"] + [f"- FAIL {failure}" for failure in failures] + [""]
    for line in section:
        print(line, flush=True)
    return section, failures, seconds


def boost_at_trip(name, temp, lines, folder, section, failures):
    """The boost bench with the rail held at this crossing's 1.20 V trip"""
    trips = [float(m.group(2)) for m in (TRIP_1V20.match(line) for line in lines) if m and m.group(1) == name]
    if len(trips) != 1:
        failures.append(f"boost at the 1.20 V trip: {len(trips)} trips of the 1.20 V setting printed, not one")
        return 0.0
    rail = f"{trips[0]:.4f}"
    command = ["signoff", "sim", CONFIG, "boost", "--corner", name, "--at", f"temp={temp}", "--at", f"vdd={rail}",
               "--samples", "0", "-j", "1", "--out", str(folder / "boost_at_trip")]
    start = time.time()
    print(f"crossings: {name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.time() - start
    summaries = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith(f"boost {name}")]
    section += [f"Boost with the rail at this crossing's 1.20 V trip, {rail} V ({seconds:.0f} s, signoff sim exit {done.returncode}):", "",
                f"`{' '.join(command)}`", ""] + [f"- {line}" for line in summaries] + [""]
    peaks = [PEAKS.search(line) for line in summaries]
    if len(peaks) != 1 or peaks[0] is None:
        failures.append(f"boost at {rail} V: no wl_peak_v and boosted_peak_v printed")
        return seconds
    wl, boosted = (float(value) for value in peaks[0].groups())
    for label, value in (("WL peak", wl), ("boosted node peak", boosted)):
        verdict = "below" if value < BOOST_LIMIT else "NOT below"
        section.append(f"- {label} at the 1.20 V trip ({rail} V): {value:.4f} V, {verdict} {BOOST_LIMIT} V")
        if value >= BOOST_LIMIT:
            failures.append(f"boost at {rail} V: {label} {value:.4f} V, not below {BOOST_LIMIT} V")
    section.append("")
    return seconds


def main(names):
    known = dict(CROSSINGS)
    for name in names:
        if name not in known:
            raise SystemExit(f"crossings: no crossing named {name}; known: {', '.join(known)}")
    chosen = [(name, temp) for name, temp in CROSSINGS if not names or name in names]
    OUT.mkdir(parents=True, exist_ok=True)
    report = ["# Maytrip crossings (generated by scripts/crossings.py; the configuration's netlists: capacitance-only extraction of each cell with a layout key, the schematic of the others)", "",
              f"Run {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}, configuration {CONFIG}, "
              f"benches {', '.join(BENCHES)}.", ""]
    total, seconds = [], 0.0
    for name, temp in chosen:
        section, failures, took = run_crossing(name, temp)
        report += section
        total += [f"{name}: {failure}" for failure in failures]
        seconds += took
    report += [f"Crossings run: {len(chosen)} in {seconds:.0f} s; failures: {len(total)}"] + [f"- {line}" for line in total]
    (OUT / "results.md").write_text("\n".join(report) + "\n")
    print(f"crossings: {len(chosen)} crossings in {seconds:.0f} s, {len(total)} failures; results in {OUT / 'results.md'}", flush=True)
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
