#!/usr/bin/env python3
"""Maytrip datasheet plots.

Usage: datasheet_plots.py SPEC BOOST_RUNS CURRENT_RUN OUT

SPEC is the spec folder of a `signoff run signoff/maytrip.toml` (its
values.csv and the trip bench's mismatch samples); BOOST_RUNS is a folder
holding one `signoff sim ... boost --at vdd=...` output folder a corner,
named ds_boost_CORNER; CURRENT_RUN is a `signoff sim ... current --at
vdd=...` output folder. Writes four PNGs to OUT. Every figure a plot
needs must be present: a missing file or an unparsed value stops it.
"""
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold_rlow", "ss_cold_rhigh", "ff_hot_rlow", "ff_hot_rhigh"]
WINDOWS = {0: (1.03, 1.17), 1: (1.13, 1.27)}


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        fail(f"unparsed {what}: {text!r}")


def figure_in(log, name):
    """Last value printed as 'name = value' in a run log."""
    path = pathlib.Path(log)
    if not path.is_file():
        fail(f"missing run log {path}")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.M)
    if not found:
        fail(f"{path} prints no {name}")
    return number(found[-1], f"{name} in {path}")


DRAWN = ("detector",)


def extracted(run):
    """Stop unless a run simulated the drawn core's extraction."""
    cells = pathlib.Path(run) / "cells.spice"
    if not cells.is_file():
        fail(f"missing {cells}")
    text = cells.read_text()
    for cell in DRAWN:
        if f"* {cell}, extracted by Magic" not in text:
            fail(f"{cells} does not hold the extraction of {cell}")


def trips_by_temperature(spec):
    """Trip against temperature for each corner and setting, from values.csv."""
    table = pathlib.Path(spec) / "values.csv"
    if not table.is_file():
        fail(f"missing {table}")
    trips = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ("trip_1v10", "trip_1v20"):
                continue
            m = re.fullmatch(r"(\S+) range_sel=(\d) temp=(-?\d+)", row["where"])
            if not m:
                fail(f"unparsed place {row['where']!r} in {table}")
            key = (m[1], int(m[2]))
            extracted(pathlib.Path(spec) / "trip" / f"{m[1]}_range_sel_{m[2]}_temp_{m[3]}")
            trips.setdefault(key, []).append((int(m[3]), number(row["value"], "trip")))
    for corner in CORNERS:
        for setting in (0, 1):
            if len(trips.get((corner, setting), [])) != 3:
                fail(f"{table} lacks the three temperatures of {corner}, setting {setting}")
    return trips


def plot_trip_temperature(trips, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=False)
    for setting, ax in zip((0, 1), axes):
        for corner in CORNERS:
            points = sorted(trips[(corner, setting)])
            ax.plot([t for t, _ in points], [v for _, v in points], marker="o", label=corner)
        low, high = WINDOWS[setting]
        ax.axhspan(low, high, color="0.9", zorder=0)
        ax.set_title(f"{'1.10' if setting == 0 else '1.20'} V setting")
        ax.set_xlabel("Temperature (°C)")
        ax.set_ylabel("Trip (V)")
        ax.grid(True, lw=0.3)
    axes[1].legend(fontsize=7)
    fig.suptitle("Trip against temperature, extracted core (grey: specified window)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "trip_temperature.png", dpi=90)


def plot_histogram(spec, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.0))
    for setting, ax in zip((0, 1), axes):
        runs = sorted((pathlib.Path(spec) / "trip").glob(f"tt_range_sel_{setting}_sample_*"))
        if len(runs) != 30:
            fail(f"expected 30 mismatch samples for setting {setting}, found {len(runs)}")
        for run in runs:
            extracted(run)
        trips = [figure_in(run / "run.log", "trip_v") for run in runs]
        mean = sum(trips) / len(trips)
        sigma = (sum((t - mean) ** 2 for t in trips) / (len(trips) - 1)) ** 0.5
        ax.hist([1000 * (t - mean) for t in trips], bins=10, color="C0")
        ax.set_title(f"{'1.10' if setting == 0 else '1.20'} V setting: mean {mean:.4f} V, sigma {1000 * sigma:.2f} mV",
                     fontsize=8)
        ax.set_xlabel("Trip less mean (mV)")
        ax.set_ylabel("Samples")
    fig.suptitle("Trip mismatch, 30 fixed-seed samples at tt, 27 °C, extracted core", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "trip_histogram.png", dpi=90)


def rail_points(folder, bench):
    """(vdd, run log) for each rail point of a signoff sim output folder."""
    runs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*_vdd_*"))
    if not runs:
        fail(f"no {bench} runs under {folder}")
    return sorted((number(run.name.rsplit("_vdd_", 1)[1], "rail"), run / "run.log") for run in runs)


def plot_boost(folder, out):
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for corner in ("tt", "ss_cold_rlow", "ff_hot_rhigh"):
        points = rail_points(pathlib.Path(folder) / f"ds_boost_{corner}", "boost")
        if [v for v, _ in points] != [1.00, 1.08, 1.16, 1.24, 1.32]:
            fail(f"ds_boost_{corner} lacks a rail point of make datasheet-runs")
        ax.plot([v for v, _ in points], [figure_in(log, "wl_high_v") for _, log in points], marker="o", label=corner)
    ax.axhline(1.6, color="r", lw=0.8)
    ax.text(1.0, 1.605, "sg13_lv 1.6 V limit", fontsize=7, color="r")
    ax.plot([1.08, 1.08], [1.30, 1.45], color="0.4", lw=4, alpha=0.4, label="specified window at 1.08 V")
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("Boosted WL level (V)")
    ax.set_title("Boosted wordline, 16-cell row, schematic boost stage", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "boost_rail.png", dpi=90)


def plot_current(folder, out):
    points = rail_points(folder, "current")
    for _, log in points:
        extracted(log.parent)
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for setting, label, style in (("1v10", "1.10 V setting", "-"), ("1v20", "1.20 V setting", "--")):
        ax.plot([v for v, _ in points], [figure_in(log, f"idd_idle_{setting}_ua") for _, log in points],
                marker="o", ls=style, label=f"{label}, WL_IN idle")
        ax.plot([v for v, _ in points], [figure_in(log, f"idd_pulsing_{setting}_ua") for _, log in points],
                marker="s", ls=style, label=f"{label}, WL_IN every strobe, BOOST_EN low")
    ax.axhline(10, color="r", lw=0.8)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("Average analog current (µA)")
    ax.set_title("Supply current at tt, 27 °C, both settings, extracted core", fontsize=9)
    ax.set_ylim(0, 11)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "supply_current.png", dpi=90)


def main():
    if len(sys.argv) != 5:
        fail(__doc__.strip().splitlines()[2])
    spec, boost, current, out = sys.argv[1:]
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plot_trip_temperature(trips_by_temperature(spec), out)
    plot_histogram(spec, out)
    plot_boost(boost, out)
    plot_current(current, out)


if __name__ == "__main__":
    main()
