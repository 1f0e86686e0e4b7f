#!/usr/bin/env python3
"""Project tests"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
results = []


def check(name, condition, detail=""):
    results.append(condition)
    print(f"test {name}: {'pass' if condition else 'FAIL'} {detail}".rstrip(), flush=True)


def table(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "devices_table.py"), str(folder)],
                          capture_output=True, text=True)


def device_rows(folder, corners=("tt", "ss", "ff")):
    for corner in corners:
        shutil.copy(CASES / f"devices_rows_{corner}.txt", Path(folder) / f"{corner}.rows")


# Known shifts: +50 mV at ss, -40 mV at ff, -700 uV/K, beta ratios 0.9 and 1.1
with tempfile.TemporaryDirectory() as folder:
    device_rows(folder)
    done = table(folder)
    row = next((line for line in done.stdout.splitlines() if line.startswith("| lv_nmos")), "")
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    check("devices_table_known_answer", done.returncode == 0 and cells == ["lv_nmos", "1", "250", "+50", "-40", "0.900", "1.100", "-697", "0.400"], row)

# A garbled row must fail
with tempfile.TemporaryDirectory() as folder:
    device_rows(folder)
    with open(Path(folder) / "ss.rows", "a") as rows:
        rows.write("row lv_nmos 1 27 0.3\n")
    done = table(folder)
    check("devices_table_garbled_row_fails", done.returncode != 0, done.stderr.strip())

# A row whose threshold was not found must fail
with tempfile.TemporaryDirectory() as folder:
    device_rows(folder)
    text = (Path(folder) / "tt.rows").read_text().replace("row lv_nmos 1 27 0.250", "row lv_nmos 1 27 99")
    (Path(folder) / "tt.rows").write_text(text)
    done = table(folder)
    check("devices_table_no_threshold_fails", "99" in text and done.returncode != 0, done.stderr.strip())

# A missing corner must fail
with tempfile.TemporaryDirectory() as folder:
    device_rows(folder, ("tt", "ss"))
    done = table(folder)
    check("devices_table_missing_corner_fails", done.returncode != 0)

# A corner without a temperature must fail
with tempfile.TemporaryDirectory() as folder:
    device_rows(folder)
    lines = (Path(folder) / "ff.rows").read_text().splitlines()
    (Path(folder) / "ff.rows").write_text("\n".join(lines[:2]) + "\n")
    done = table(folder)
    check("devices_table_missing_temperature_fails", done.returncode != 0)

# Device mismatch on sweeps with known spreads: 2.582 mV and 2.582 %
def mismatch(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "device_mismatch.py"), str(folder)],
                          capture_output=True, text=True)


with tempfile.TemporaryDirectory() as folder:
    subprocess.run([sys.executable, str(CASES / "device_mismatch_cases.py"), folder], check=True)
    done = mismatch(folder)
    row = next((line for line in done.stdout.splitlines() if line.startswith("| lv_pmos")), "")
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    check("device_mismatch_known_answer", done.returncode == 0 and len(cells) == 11
          and cells[5] == "+0.10, +0.00" and cells[8] == "2.6" and cells[10] == "2.58", row)
    (Path(folder) / "seed_3" / "hv_pmos.data").unlink()
    done = mismatch(folder)
    check("device_mismatch_missing_sweep_fails", done.returncode != 0, done.stderr.strip().splitlines()[-1:])

with tempfile.TemporaryDirectory() as folder:
    subprocess.run([sys.executable, str(CASES / "device_mismatch_cases.py"), folder], check=True)
    for index in (2, 3, 4):
        shutil.rmtree(Path(folder) / f"seed_{index}")
    done = mismatch(folder)
    check("device_mismatch_one_seed_fails", done.returncode != 0, done.stderr.strip())

# Layout rules on small GDS files with known violations and clean twins
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")
FINDING = re.compile(r"^\S+: (LU\.b|M\d\.[ef]|TM2\.bR): ")
EXIT = {"clean": 0, "cannot": 2}
with tempfile.TemporaryDirectory() as folder:
    made = None
    if KLAYOUT_PYTHON:
        made = subprocess.run([KLAYOUT_PYTHON, str(CASES / "layout_rules_cases.py"), folder], capture_output=True, text=True)
    check("layout_rules_cases_written", made is not None and made.returncode == 0,
          made.stdout.strip() if made else "PYTHON_EXE is not set")
    cases = (Path(folder) / "manifest.tsv").read_text().splitlines() if made and made.returncode == 0 else []
    for case in cases:
        name, top, expect, fragment = case.split("\t")
        command = [KLAYOUT_PYTHON, str(ROOT / "scripts" / "layout_rules.py"), str(Path(folder) / name)] + ([] if top == "-" else [top])
        done = subprocess.run(command, capture_output=True, text=True)
        rules = sorted({match.group(1) for match in map(FINDING.match, done.stdout.splitlines()) if match})
        if expect in EXIT:
            good = done.returncode == EXIT[expect] and not rules
        else:
            good = done.returncode == 1 and rules == [expect] and (fragment == "-" or fragment in done.stdout)
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or [""]
        check(f"layout_rules_{Path(name).stem}{'' if top == '-' else '_' + top}", good,
              f"expected {expect}, exit {done.returncode}, rules {','.join(rules) or 'none'}: {last[0]}")

# System bench counting on waveforms with known counts
def counting(mode):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        deck = subprocess.run([sys.executable, str(CASES / "system_counting.py"), mode, "synth.raw"],
                              capture_output=True, text=True, check=True).stdout
        (folder / "synth.cir").write_text(deck)
        subprocess.run(["ngspice", "-b", "synth.cir"], cwd=folder, capture_output=True, text=True, check=True)
        bench = (ROOT / "benches" / "system.spice").read_text().splitlines()
        start = next(index for index, line in enumerate(bench) if line.startswith("* Find the 1.10 V trip"))
        end = next(index for index in range(start, len(bench)) if bench[index].startswith(".endc"))
        body = [line for line in bench[start:end + 1] if not line.split()[:1] or line.split()[0] not in ("alter", "resume") and not line.startswith("delete all")]
        # The counting ends by quitting, so that ngspice's own exit status is the verdict
        body.insert(len(body) - 1, "quit 0")
        (folder / "post.cir").write_text("* System bench counting\n.control\nload synth.raw\n" + "\n".join(body) + "\n.end\n")
        done = subprocess.run(["ngspice", "-b", "post.cir"], cwd=folder, capture_output=True, text=True)
        figures = {}
        for line in done.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                try:
                    figures[words[0]] = float(words[2])
                except ValueError:
                    pass
        return done.returncode, figures, done.stdout


status, figures, _ = counting("clean")
check("system_counting_clean", status == 0 and [figures.get(name) for name in ("errors", "pulses", "pulses_judged", "range_pulses", "bits_read")] == [0, 35, 17, 6, 256],
      " ".join(f"{name}={figures.get(name)}" for name in ("errors", "pulses", "pulses_judged", "range_pulses", "bits_read")))
# The highest wordline is the highest level that the stand-in drives
deck = subprocess.run([sys.executable, str(CASES / "system_counting.py"), "clean", "synth.raw"],
                      capture_output=True, text=True, check=True).stdout
wordline = next(line for line in deck.splitlines() if line.startswith("vwl "))
levels = [float(value) for value in wordline.split("(")[1].rstrip(")").split()[1::2]]
check("system_counting_wl_max", abs(figures.get("wl_max_v", 0) - max(levels)) < 1e-3,
      f"wl_max_v={figures.get('wl_max_v')} driven {max(levels)}")
status, figures, _ = counting("faults")
check("system_counting_planted", status == 0 and [figures.get(name) for name in ("boost_errors", "range_errors", "bit_errors", "errors")] == [4, 1, 3, 8],
      " ".join(f"{name}={figures.get(name)}" for name in ("boost_errors", "range_errors", "bit_errors", "errors")))
# A boost of 1.15 x VDD falls short of the 1.20 ratio; 1.21 x VDD counts
status, figures, _ = counting("weak_boost")
check("system_counting_weak_boost", status == 0 and [figures.get(name) for name in ("boost_errors", "range_errors", "bit_errors", "errors", "pulses_judged")] == [2, 1, 0, 3, 17],
      " ".join(f"{name}={figures.get(name)}" for name in ("boost_errors", "range_errors", "bit_errors", "errors", "pulses_judged")))
status, figures, output = counting("no_q7")
check("system_counting_missing_output_fails", status != 0 and "errors" not in figures and "q7 missing" in output, f"exit {status}")
status, figures, output = counting("lost_write")
check("system_counting_read_without_write_fails", status != 0 and "errors" not in figures and "without its write" in output, f"exit {status}")

# Kit SOA warnings counted after each marker of a run log
def soa(log_text):
    with tempfile.TemporaryDirectory() as folder:
        if log_text is not None:
            (Path(folder) / "run.log").write_text(log_text)
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "soa_count.py"), folder],
                              capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        return done.returncode, {name: int(value) for name, value in figures.items()}


log = (CASES / "soa_run.txt").read_text()
status, figures = soa(log)
check("soa_count_known_answer", status == 0 and figures == {"soa_warnings": 3, "soa_devices": 2,
                                                            "soa_stress_warnings": 2, "soa_stress_devices": 1}, str(figures))
status, figures = soa(log.replace("soa count: soa_warnings\n", ""))
check("soa_count_operating_point_skipped", status == 0 and figures == {"soa_stress_warnings": 2, "soa_stress_devices": 1}, str(figures))
status, figures = soa(log.replace("soa count: ", "soa count "))
check("soa_count_missing_marker_fails", status != 0 and not figures, f"exit {status}")
status, figures = soa(log.replace("Vgs=1.63 has", "Vgs=1.63 V has"))
check("soa_count_garbled_warning_fails", status != 0 and not figures, f"exit {status}")
status, figures = soa(None)
check("soa_count_missing_log_fails", status != 0 and not figures, f"exit {status}")

# SOA peaks of a hand-made stage: an inverter cell whose NMOS drain is kicked
# to 1.7 V, its PMOS at 1.2 V at most, and an sg13_hv PMOS whose drain sits
# 1.65 V below its bulk in the stress window; a buffer outside the stage at 3 V
SOA_PEAKS_CASE = {"run.sp": "soa_peaks_run.sp", "cells.spice": "soa_peaks_cells.spice", "soa_nodes.txt": "soa_peaks_nodes.txt",
                  "soa_windows.txt": "soa_peaks_windows.txt", "run.log": "soa_run.txt"}


def soa_peaks(change=None):
    with tempfile.TemporaryDirectory() as folder:
        for name, case in SOA_PEAKS_CASE.items():
            shutil.copy(CASES / case, Path(folder) / name)
        if change:
            change(Path(folder))
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "soa_peaks.py"), folder], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    setters = dict(re.findall(r"^(\w+): (\S+ \S+) ", done.stdout, re.M))
    return done.returncode, figures, setters, done.stderr.strip()


status, figures, setters, _ = soa_peaks()
peak_figures = {name: value for name, value in figures.items() if not name.startswith("soa_") or name.endswith("_over")}
check("soa_peaks_known_answer", status == 0 and peak_figures == {
    "lv_pair_peak_v": "1.7000", "hv_junction_peak_v": "1.2000", "hv_gate_peak_v": "1.2000", "hv_vds_peak_v": "1.2000",
    "soa_peak_over": "2", "lv_pair_stress_peak_v": "1.3000", "hv_junction_stress_peak_v": "1.6500",
    "hv_gate_stress_peak_v": "1.3000", "hv_vds_stress_peak_v": "1.6500", "soa_stress_peak_over": "1"}
      and setters.get("lv_pair_peak") == "xdut.xu1.xn0 Vds" and setters.get("hv_junction_stress_peak") == "xdut.xm1 Vdb"
      and figures.get("soa_stress_warnings") == "2", str(peak_figures))


def rewrite(name, old, new):
    def change(folder):
        text = (folder / name).read_text()
        if old not in text:
            raise ValueError(f"{old!r} not in {name}")
        (folder / name).write_text(text.replace(old, new))
    return change


soa_peaks_failing = {
    "missing_nodes": lambda folder: (folder / "soa_nodes.txt").unlink(),
    "missing_windows": lambda folder: (folder / "soa_windows.txt").unlink(),
    "missing_netlist": lambda folder: (folder / "cells.spice").unlink(),
    "binary_nodes": lambda folder: (folder / "soa_nodes.txt").write_bytes(bytes(range(256))),
    "garbled_voltage": rewrite("soa_nodes.txt", "1.70000000e+00", "1.7O000000e+00"),
    "missing_node": rewrite("soa_nodes.txt", "v(xdut.hi)", "v(xdut.lo)"),
    "window_past_the_end": rewrite("soa_windows.txt", "stress_peak 4", "stress_peak 6"),
    "rounded_window": rewrite("soa_windows.txt", "stress_peak 4", "stress_peak 4.00000E+00"),
    "no_stage": rewrite("run.sp", "xdut vdd", "xother vdd"),
    "missing_log": lambda folder: (folder / "run.log").unlink(),
}
for case, change in soa_peaks_failing.items():
    status, figures, _, error = soa_peaks(change)
    check(f"soa_peaks_{case}_fails", status != 0 and not any(name.endswith("_v") for name in figures), error.splitlines()[-1:])

# The peaks' limits are the kit's: every VGS_MAX to VSB_MAX of its PSP cards
sys.path.insert(0, str(ROOT / "scripts"))
import soa_peaks as soa_peaks_script  # noqa: E402

kit_models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
kit_limits = {}
for kind in ("lv", "hv"):
    path = kit_models / f"sg13g2_mos{kind}_parm.lib"
    text = path.read_text() if path.is_file() else ""
    kit_limits[kind] = {(pair, float(value)) for pair, value in re.findall(r"\b(V[GDS][SDB])_MAX\s*=\s*(\S+)", text)}
ours = {kind: {(pair.upper(), limit) for pair, _, _, _, limit in pairs} for kind, pairs in soa_peaks_script.PAIRS.items()}
check("soa_peaks_limits_from_kit", all(len(kit_limits[kind]) == 6 and kit_limits[kind] == ours[kind] for kind in ours),
      str(kit_limits))

# Trip mismatch budget: formulas, ordering and the reading of ngspice results
sys.path.insert(0, str(ROOT / "scripts"))
import sigma_budget  # noqa: E402


def fails(action):
    try:
        action()
    except SystemExit as stop:
        return str(stop)
    return ""


# Area 3 mV, width 4 mV, length 12 mV: 13 mV; four copies halve the area term only
sigma = sigma_budget.mismatch_sigma(0.003, 4.0, 0.25, 1, 1.0, 6.0, 0.004, 0.002)
sigma_m = sigma_budget.mismatch_sigma(0.003, 4.0, 0.25, 4, 1.0, 6.0, 0.004, 0.002)
area = sigma_budget.mismatch_sigma(0.0039, 0.15, 0.5, 1, 0.0, 0.0, 0.004, 0.002)
check("sigma_budget_sigma_known_answer", abs(sigma - 0.013) < 1e-12 and abs(sigma_m - (1.5e-3 ** 2 + 0.004 ** 2 + 0.012 ** 2) ** 0.5) < 1e-12
      and abs(area - 0.0142408) < 1e-7, f"{sigma * 1e3:.4f} mV, m=4 {sigma_m * 1e3:.4f} mV, area only {area * 1e3:.4f} mV")
check("sigma_budget_rss_known_answer", abs(sigma_budget.root_sum_square([0.003, 0.004, 0.012]) - 0.013) < 1e-12)

rows = [{"name": name, "value": value} for name, value in (("small", 1.0), ("large", 3.0), ("middle", 2.0))]
orders = [[row["name"] for row in sigma_budget.ranked(order, lambda row: row["value"])] for order in (rows, rows[::-1])]
check("sigma_budget_ranked_both_orders", orders == [["large", "middle", "small"]] * 2, str(orders))
weights = [{"name": "kept", "weights": [0.0, -0.02]}, {"name": "folded", "weights": [0.009, -0.009]}]
splits = [sigma_budget.folded(order, lambda row: row["weights"]) for order in (weights, weights[::-1])]
check("sigma_budget_folded_both_orders", all([row["name"] for row in kept] == ["kept"] and [row["name"] for row in others] == ["folded"]
                                              for kept, others in splits))

# Known shifts: -3 mV/mV and +0.1 V per unit beta on XM5, 200 uV per sigma of rsh on XR2
BUDGET_DEVICES = [{"path": ["xdut", "xcompare", "xm5"], "kind": "mos"}, {"path": ["xdut", "xdetect", "xr2"], "kind": "resistor"}]
BUDGET_LOG = (CASES / "sigma_budget_trip.txt").read_text()


def budget_weights(text):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "trip.log").write_text(text)
        return sigma_budget.trip_shifts(Path(folder) / "trip.log", BUDGET_DEVICES)


nominal, found = budget_weights(BUDGET_LOG)
expected = {"xdut.xcompare.xm5": [-3.0, 0.1], "xdut.xdetect.xr2": [200e-6, 0.0, 0.0]}
check("sigma_budget_weights_known_answer", abs(nominal - 1.109129) < 1e-9 and found.keys() == expected.keys()
      and all(abs(a - b) < 1e-9 for key in expected for a, b in zip(found[key], expected[key])), str(found))
missing = "\n".join(line for line in BUDGET_LOG.splitlines() if "factuo -0.01" not in line)
check("sigma_budget_missing_result_fails", "no trip for xdut.xcompare.xm5 factuo" in fails(lambda: budget_weights(missing)))
garbled = BUDGET_LOG.replace("nsmm_w +1 -251", "nsmm_w +1 -2.5.1")
check("sigma_budget_garbled_result_fails", "unreadable result" in fails(lambda: budget_weights(garbled)))
empty = BUDGET_LOG.replace("nsmm_l -1 -251", "nsmm_l -1")
check("sigma_budget_empty_result_fails", fails(lambda: budget_weights(empty)) != "")
errored = BUDGET_LOG + "Error: measure  trip  when(WHEN) : out of interval\n"
check("sigma_budget_ngspice_error_fails", "out of interval" in fails(lambda: budget_weights(errored)))
check("sigma_budget_missing_log_fails", "missing" in fails(lambda: sigma_budget.trip_shifts(Path("/nonexistent/trip.log"), BUDGET_DEVICES)))

# Trip search on a stand-in detector with a known trip
# The trip bench runs with the project's latch behind a stand-in compare
# (tests/cases/trip_known_detector.spice) whose VOUT crosses CMP at 1.1234 V
# (RSEL low) or 1.2345 V (RSEL high); the search's 1 mV bracket holds it.
STAND_IN_CELLS = {"detect", "rangesw", "compare"}


def trip_search(stand_in, range_sel=0, known_1v10=None):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = []
    for line in (ROOT / "benches" / "trip.spice").read_text().splitlines():
        line = line.replace("$PDK_ROOT", pdk_root)
        m = re.match(r"^\.include \.\./(\S+)$", line)
        if m and Path(m[1]).stem in STAND_IN_CELLS:
            continue
        if m and m[1] == "spice/detector.spice":
            line = ".include stand_in.spice"
        elif m:
            line = f".include {ROOT / m[1]}"
        line = re.sub(r"^\.param range_sel=\d", f".param range_sel={range_sel}", line)
        lines.append(line)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "trip.spice").write_text("\n".join(lines) + "\n")
        shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
        if stand_in is not None:
            text = stand_in.read_text()
            if known_1v10 is not None:
                text = text.replace("known_1v10=1.1234", f"known_1v10={known_1v10}")
            (Path(folder) / "stand_in.spice").write_text(text)
        done = subprocess.run(["ngspice", "-b", "trip.spice"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    figures = dict(re.findall(r"^(trip_v|static_v|flag_errors) = (\S+)$", done.stdout, re.M))
    return done.returncode, figures, done.stdout + done.stderr


STAND_IN = CASES / "trip_known_detector.spice"
for range_sel, known in ((0, 1.1234), (1, 1.2345)):
    code, figures, _ = trip_search(STAND_IN, range_sel)
    try:
        good = code == 0 and abs(float(figures["trip_v"]) - known) <= 0.001 and float(figures["flag_errors"]) == 0
    except (KeyError, ValueError):
        good = False
    check(f"trip_search_known_trip_range_{range_sel}", good, str(figures))
code, figures, log = trip_search(STAND_IN, 0, known_1v10=0.80)
check("trip_search_trip_below_range_fails", code != 0 and "trip_v" not in figures and "below 0.90 V" in log, str(figures))
code, figures, log = trip_search(None)
check("trip_search_missing_detector_fails", code != 0 and "trip_v" not in figures, str(figures))
# Sequencer flow figures: worst slack over both corners, the router's count
SEQFLOW_REPORT = ROOT / "flow" / "seq_report.py"
SEQFLOW_CASES = {name: (CASES / f"seqflow_{case}").read_text()
                 for name, case in (("sta_slow.log", "sta_slow.txt"), ("sta_fast.log", "sta_fast.txt"),
                                    ("route.log", "route.txt"), ("drc.rpt", "drc.rpt"))}


def seqflow(changes=None, missing=(), corners=("sta_slow.log", "sta_fast.log")):
    texts = dict(SEQFLOW_CASES, **(changes or {}))
    with tempfile.TemporaryDirectory() as folder:
        for name, text in texts.items():
            if name not in missing:
                (Path(folder) / name).write_text(text)
        done = subprocess.run([sys.executable, str(SEQFLOW_REPORT),
                               "--sta", *[str(Path(folder) / name) for name in corners],
                               "--route-log", str(Path(folder) / "route.log"),
                               "--drc", str(Path(folder) / "drc.rpt")], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, figures, done.stderr.strip()


status, figures, _ = seqflow()
check("seqflow_report_known_answer", status == 0 and figures == {
    "setup_slack_ns": "8.9426", "hold_slack_ns": "-0.0250", "route_violations": "2"}, str(figures))
clean_route = SEQFLOW_CASES["route.log"].replace("Number of violations = 2.", "Number of violations = 0.")
status, figures, _ = seqflow({"route.log": clean_route, "drc.rpt": ""})
check("seqflow_report_clean_route", status == 0 and figures.get("route_violations") == "0", str(figures))

slow = SEQFLOW_CASES["sta_slow.log"]
failing = {
    "missing_timing_log": dict(missing=("sta_fast.log",)),
    "one_corner": dict(corners=("sta_slow.log",)),
    "same_corner_twice": dict(changes={"sta_fast.log": slow}),
    "unfinished_timing": dict(changes={"sta_slow.log": slow.replace("sta_done = 1\n", "")}),
    "missing_hold_slack": dict(changes={"sta_slow.log": slow.replace("sta_hold_slack_ns = 0.3643\n", "")}),
    "garbled_slack": dict(changes={"sta_slow.log": slow.replace("0.3643", "0.36.43")}),
    "not_a_number_slack": dict(changes={"sta_slow.log": slow.replace("0.3643", "nan")}),
    "slack_in_seconds": dict(changes={"sta_slow.log": slow.replace("0.3643", "3.643e-10")}),
    "untimed_slack": dict(changes={"sta_slow.log": slow.replace("8.9426", "1e+30")}),
    "slack_printed_twice": dict(changes={"sta_slow.log": slow + "sta_setup_slack_ns = 9.0000\n"}),
    "unannotated_net": dict(changes={"sta_slow.log": slow.replace("Found 1 unannotated", "Found 2 unannotated")}),
    "partly_annotated_net": dict(changes={"sta_slow.log": slow.replace("Found 0 partially", "Found 1 partially")}),
    "no_annotation_report": dict(changes={"sta_slow.log": slow.replace("Found 1 unannotated drivers.", "")}),
    "missing_route_log": dict(missing=("route.log",)),
    "route_log_without_count": dict(changes={"route.log": "\n".join(
        line for line in SEQFLOW_CASES["route.log"].splitlines() if "DRT-0199" not in line)}),
    "missing_drc_report": dict(missing=("drc.rpt",)),
    "empty_drc_report_against_count": dict(changes={"drc.rpt": ""}),
    "truncated_drc_report": dict(changes={"drc.rpt": "".join(SEQFLOW_CASES["drc.rpt"].splitlines(True)[:3])}),
    "garbled_drc_report": dict(changes={"drc.rpt": SEQFLOW_CASES["drc.rpt"].replace("srcs:", "srcs;")}),
}
for name, case in failing.items():
    status, figures, error = seqflow(**case)
    check(f"seqflow_report_{name}_fails", status != 0 and not figures, error)

# The flow script stops, printing nothing, when the flow is not there
done = subprocess.run(["bash", str(ROOT / "flow" / "seq_flow.sh")], capture_output=True, text=True,
                      env=dict(os.environ, FLOW_HOME="/nonexistent/flow"))
check("seqflow_missing_flow_fails", done.returncode != 0 and "_ns =" not in done.stdout, done.stderr.strip())

# Model generator on straight lines with known offsets
sys.path.insert(0, str(CASES))
import model_params_cases  # noqa: E402


def generate(folder, corners=("tt",)):
    """The generator on case folders, one a corner: FOLDER/CORNER"""
    arguments = []
    for corner in corners:
        arguments += ["--corner", f"{corner}={Path(folder) / corner}", "--run", f"{corner}=test case {corner}"]
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_params.py"), *arguments,
                           "--output", str(Path(folder) / "params.sv")], capture_output=True, text=True)


def run_model(folder, top, sources, corner=0, plusargs=()):
    """Compile a model bench of model/ with the folder's params.sv in Icarus and run it; its output"""
    build = Path(folder) / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.CORNER={corner}", "-o", str(build),
                               str(Path(folder) / "params.sv")]
                              + [str(ROOT / "model" / source) for source in sources], capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(build), *plusargs], capture_output=True, text=True) \
        if compiled.returncode == 0 else compiled
    return ran.stdout + ran.stderr


def package_terms(folder, function, corner="TT"):
    """c0, c1 and c2 of one function's line at a corner, 1.20 V setting then 1.10 V setting"""
    text = (Path(folder) / "params.sv").read_text()
    body = text[text.find(f"function automatic real {function}("):]
    found = re.search(rf"{corner}: return range_select \? temperature_term\(temp, (\S+), (\S+), (\S+)\)\s*"
                      r": temperature_term\(temp, (\S+), (\S+), (\S+)\);", body)
    return [float(value) for value in found.groups()] if found else None


def search_trips(folder, corner, temperature):
    output = run_model(folder, "maytrip_detector_search", ["maytrip_detector_equations.sv", "maytrip_detector.sv", "maytrip_detector_search.sv"],
                       corner, [f"+temp={temperature}"])
    return {name: float(value) for name, value in re.findall(r"^(\w+_trip_1v[12]0) (\S+)", output, re.MULTILINE)}, output


def trips_agree(trips, temperature, latch=model_params_cases.LATCH):
    """Solved trips within 2 uV, and the search's within 1 mV, of the case's own"""
    known = {setting: model_params_cases.trip(setting, temperature, latch) for setting in ("1v10", "1v20")}
    return len(trips) == 4 and all(abs(trips[f"solved_trip_{setting}"] - value) < 2e-6
                                   and abs(trips[f"model_trip_{setting}"] - value) < 0.001
                                   for setting, value in known.items())


with tempfile.TemporaryDirectory() as folder:
    model_params_cases.write_case(Path(folder) / "tt")
    done = generate(folder)
    case = model_params_cases
    expected = {"detect_intercept": list(case.DETECT_INTERCEPT) * 2, "detect_slope": list(case.DETECT_SLOPE) * 2,
                "tap_fraction": [0.012, 0, 0, 0, 0, 0], "switch_intercept": list(case.SWITCH_INTERCEPT) * 2,
                "switch_slope": list(case.SWITCH_SLOPE) * 2, "dynamic_offset": [case.DYNAMIC, 0, 0] * 2,
                "latch_offset": [case.LATCH, 0, 0] * 2}
    values = {name: package_terms(folder, name) if done.returncode == 0 else None for name in expected}
    close = done.returncode == 0 and all(values[name] is not None and all(
        abs(value - want) < 2e-6 * max(1.0, abs(want)) and abs(value - want) <= 1e-3 * abs(want) + 1e-12
        for value, want in zip(values[name], expected[name])) for name in expected)
    check("model_params_known_temperature_terms", close, str(values) if not close else "")
    header = (Path(folder) / "params.sv").read_text().splitlines()[:3] if done.returncode == 0 else []
    check("model_params_names_its_runs", header == ["// Generated by scripts/model_params.py; do not edit",
                                                     "// Characterised by", "//   tt: test case tt"], str(header))

    # Known trips in Icarus at the fit's temperatures and at two it does not use
    for temperature in (-40, 0, 27, 85, 125):
        trips, output = search_trips(folder, 0, temperature)
        check(f"model_trips_known_answer_{temperature}", trips_agree(trips, temperature), output.strip()[-300:])

    # A search with no temperature fails
    output = run_model(folder, "maytrip_detector_search", ["maytrip_detector_equations.sv", "maytrip_detector.sv", "maytrip_detector_search.sv"])
    check("model_search_without_temperature_fails", "failed" in output and "model_trip" not in output, output.strip())

    # Known boost: WL at 1.23 VDD on a boosted pulse, VDD on a plain one
    output = run_model(folder, "maytrip_wlboost_pulse", ["maytrip_wlboost.sv", "maytrip_wlboost_pulse.sv"])
    ratios = dict(re.findall(r"^model_(boost|plain)_ratio (\S+)", output, re.MULTILINE))
    check("model_boost_known_answer", "failed" not in output and len(ratios) == 2
          and abs(float(ratios["boost"]) - 1.23) < 2e-6 and float(ratios["plain"]) == 1.0, output.strip())

# Two corners: CORNER picks each one's terms, and a corner not held stops the model
with tempfile.TemporaryDirectory() as folder:
    model_params_cases.write_case(Path(folder) / "tt")
    model_params_cases.write_case(Path(folder) / "ff_hot_rlow", latch=0.0011, boost=(1.08, 1.296))
    done = generate(folder, ("tt", "ff_hot_rlow"))
    trips_tt, _ = search_trips(folder, 0, 85)
    trips_ff, output = search_trips(folder, 3, 85)
    check("model_corner_parameter_picks_terms", done.returncode == 0 and trips_agree(trips_tt, 85)
          and trips_agree(trips_ff, 85, latch=0.0011), output.strip()[-300:])
    output = run_model(folder, "maytrip_wlboost_pulse", ["maytrip_wlboost.sv", "maytrip_wlboost_pulse.sv"], 3)
    check("model_corner_parameter_picks_boost", re.search(r"^model_boost_ratio 1\.2000", output, re.MULTILINE) is not None,
          output.strip())
    trips, output = search_trips(folder, 1, 27)
    check("model_corner_not_held_fails", not trips and "holds no corner 1" in output, output.strip()[-300:])
    # The mismatch record reads each sample's ratio from the boost_ratio function alone
    reading = ("import sys; sys.path.insert(0, 'scripts'); import model_records; "
               "text = open(sys.argv[1]).read(); "
               "print(model_records.package_boost_ratio(text, 'tt'), model_records.package_boost_ratio(text, 'ff_hot_rlow'), "
               "model_records.package_boost_ratio(text.replace('boost_ratio', 'other'), 'tt'))")
    read = subprocess.run([sys.executable, "-c", reading, str(Path(folder) / "params.sv")], cwd=ROOT,
                          capture_output=True, text=True)
    values = read.stdout.split()
    check("model_records_boost_ratio", len(values) == 3 and abs(float(values[0]) - 1.3284 / 1.08) < 1e-6
          and abs(float(values[1]) - 1.2) < 1e-6 and values[2] == "None", read.stdout.strip() + read.stderr.strip())

# One temperature gives no temperature term
with tempfile.TemporaryDirectory() as folder:
    model_params_cases.write_case(Path(folder) / "tt", temperatures=(27,))
    done = generate(folder)
    terms = [package_terms(folder, name) if done.returncode == 0 else None for name in
             ("detect_intercept", "detect_slope", "tap_fraction", "switch_intercept", "switch_slope",
              "dynamic_offset", "latch_offset")]
    trips, output = search_trips(folder, 0, 27)
    check("model_params_one_temperature_has_no_term", all(values is not None and values[1:3] == [0.0, 0.0]
                                                         and values[4:6] == [0.0, 0.0] for values in terms)
          and trips_agree(trips, 27), output.strip()[-300:])

# Missing or garbled characterisation fails and writes no package
def broken(change):
    with tempfile.TemporaryDirectory() as folder:
        model_params_cases.write_case(Path(folder) / "tt")
        change(Path(folder) / "tt")
        done = generate(folder)
        return done.returncode != 0 and not (Path(folder) / "params.sv").exists(), done.stderr.strip()


def garble(path):
    path.write_text(path.read_text().replace("e-01 ", "e-O1 ", 1))


for name, change in {"missing_boost": lambda case: (case / "boost.log").unlink(),
                     "garbled_table": lambda case: garble(case / "temp_27" / "compare.txt"),
                     "missing_run": lambda case: (case / "temp_27" / "offset_1v20.log").unlink(),
                     "no_temperature": lambda case: [shutil.rmtree(path) for path in case.glob("temp_*")]}.items():
    failed, detail = broken(change)
    check(f"model_params_{name}_fails", failed, detail)

with tempfile.TemporaryDirectory() as folder:
    model_params_cases.write_case(Path(folder) / "nokit_corner")
    done = generate(folder, ("nokit_corner",))
    check("model_params_unknown_corner_fails", done.returncode != 0 and not (Path(folder) / "params.sv").exists(),
          done.stderr.strip())

with tempfile.TemporaryDirectory() as folder:
    values = Path(folder) / "values.csv"
    values.write_text("row,where,value,unit,netlist\ntrip_1v10,tt range_sel=0 temp=27,1.1,V,schematic\n"
                      "trip_sigma_1v10,\"tt range_sel=0, sigma of 30 samples\",0.0049795,V,schematic\n"
                      "trip_sigma_1v20,tt range_sel=1,0.0063562,V,schematic\n")
    reading = ("import sys; sys.path.insert(0, 'scripts'); import model_records; "
               "print(sorted(model_records.transistor_sigmas().items()))")
    read = subprocess.run([sys.executable, "-c", reading], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, TRANSISTOR_VALUES=str(values)))
    check("model_records_transistor_sigmas", read.returncode == 0 and "('1v10', 4.9795" in read.stdout
          and "('1v20', 6.3562" in read.stdout, read.stdout.strip() + read.stderr.strip())

# The model bench's run cache: a deck reruns when anything that it reads
# changes, and is reused, with its data files, when nothing but comments does
CACHE_DECK = """* run cache case
.include divider.spice
vin in 0 dc 1
xdiv in out divider
.control
op
wrdata cache_case.txt v(out)
echo "out_v = $&v(out)"
.endc
.end
"""


def cache_run(folder, divider):
    """Run the cache case through model_bench.ngspice; (key, log, reused?)"""
    (Path(folder) / "divider.spice").write_text(divider)
    code = ("import sys, pathlib; sys.path.insert(0, 'scripts'); import model_bench as m; "
            "f = pathlib.Path(sys.argv[1]); (f / '.spiceinit').write_text('set num_threads=1\\n'); "
            "key, outputs = m.deck_key(f, sys.argv[2]); print('key', key, outputs); "
            "text = m.ngspice(f, 'case', sys.argv[2]); print([l for l in text.splitlines() if 'out_v' in l])")
    done = subprocess.run([sys.executable, "-c", code, folder, CACHE_DECK], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, MODEL_CACHE=str(Path(folder) / "cache")))
    key = re.search(r"^key (\S+)", done.stdout, re.MULTILINE)
    return (key.group(1) if key else None, done.stdout + done.stderr, "reused " in done.stdout,
            done.returncode)


with tempfile.TemporaryDirectory() as folder:
    divider = ".subckt divider a b\nr1 a b 1k\nr2 b 0 3k\n.ends\n"
    first = cache_run(folder, divider)
    (Path(folder) / "cache_case.txt").unlink(missing_ok=True)
    again = cache_run(folder, "* a comment naming another folder\n" + divider)
    check("model_bench_cache_reuses", first[3] == 0 and not first[2] and again[3] == 0 and again[2]
          and first[0] == again[0] and "0.75" in again[1] and (Path(folder) / "cache_case.txt").is_file(),
          again[1].strip().splitlines()[-1] if again[1].strip() else "no output")
    changed = cache_run(folder, divider.replace("3k", "1k"))
    check("model_bench_cache_reruns_on_change", changed[3] == 0 and not changed[2] and changed[0] != first[0]
          and "0.5" in changed[1], changed[1].strip().splitlines()[-1] if changed[1].strip() else "no output")

# The model bench's view of the core: a probe of a cell's inner net goes
# through the instance in a schematic and is flattened in an extraction, and
# VCMP is brought out as a last port; a core without VCMP, or none at all,
# fails
CORE_FLAT = """* detector, extracted by Magic
.subckt detector VDD VSS EN EVAL RSEL FLAG
X0 xcompare_cmp vcmp xcompare_nsrc VSS sg13_lv_nmos w=0.49u l=0.97u
X1 vout xcompare_cmp VDD VDD sg13_lv_pmos w=0.15u
+ l=4u
.ends
"""
CORE_SCHEMATIC = """.subckt detector VDD VSS EN EVAL RSEL FLAG
xdetect VDD VSS EN VDET TAP_HI detect
xrange VDD VSS RSEL VDET TAP_HI VCMP rangesw
xcompare VDD VSS EVAL VCMP VOUT compare
xlatch VDD VSS EVAL VOUT FLAG latch
.ends detector
"""


def core_view(netlist):
    """model_bench's probes and VCMP port on a netlist; (exit code, output)"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cells.spice"
        if netlist is not None:
            path.write_text(netlist)
        code = ("import sys, pathlib; sys.path.insert(0, 'scripts'); import model_bench as m; "
                "print('probes', m.core_probes('save v(xdut.vout) v(xdut.xcompare.cmp) v(vcmp)')); "
                "print(m.probed_core(pathlib.Path(sys.argv[1])).read_text())")
        done = subprocess.run([sys.executable, "-c", code, folder], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_NETLIST=str(path)))
    return done.returncode, done.stdout + done.stderr


code, output = core_view(CORE_FLAT)
check("model_bench_core_view_extracted", code == 0
      and "probes save v(xdut.vout) v(xdut.xcompare_cmp) v(vcmp)" in output
      and ".subckt detector_vcmp VDD VSS EN EVAL RSEL FLAG VCMP" in output
      and "X1 vout xcompare_cmp VDD VDD sg13_lv_pmos w=0.15u l=4u" in output, output.strip())
code, output = core_view(CORE_SCHEMATIC)
check("model_bench_core_view_schematic", code == 0
      and "probes save v(xdut.vout) v(xdut.xcompare.cmp) v(vcmp)" in output
      and ".subckt detector_vcmp VDD VSS EN EVAL RSEL FLAG VCMP" in output
      and "xcompare VDD VSS EVAL VCMP VOUT compare" in output, output.strip())
code, output = core_view(CORE_FLAT.replace("vcmp", "vin"))
check("model_bench_core_without_vcmp_fails", code != 0 and "no inner net VCMP" in output, output.strip()[-200:])
code, output = core_view(CORE_FLAT + CORE_SCHEMATIC)
check("model_bench_two_cores_fail", code != 0 and "2 subcircuits detector" in output, output.strip()[-200:])
code, output = core_view(None)
check("model_bench_missing_netlist_fails", code != 0 and "probes save" not in output, output.strip()[-200:])

# Static sizing search: the deck writer refuses a device under the kit's
# minimum (the models would simulate it without a warning), and the drawn
# sizing's static trip at tt, 27 C, 1.10 V setting agrees with
# benches/core_static.spice on the schematic (1.1119 V)
import trip_sizing_search  # noqa: E402

SIZING_ZERO = trip_sizing_search.drawn_sizing()
SIZING_LIMITS = trip_sizing_search.corners()
for key, value in (("hv_w", 0.29), ("hv_l", 0.39), ("lv_w", 0.14), ("n_l", 0.12), ("tap", 0.49)):
    try:
        trip_sizing_search.netlist(dict(SIZING_ZERO, **{key: value}))
        refused = ""
    except ValueError as problem:
        refused = str(problem)
    check(f"sizing_search_refuses_{key}_{value:g}", "outside the kit's" in refused, refused)
with tempfile.TemporaryDirectory() as folder:
    tt = next(corner for corner in SIZING_LIMITS[0] if corner["name"] == "tt")
    try:
        found = trip_sizing_search.read_trips(trip_sizing_search.run_deck(
            Path(folder), "tt", trip_sizing_search.deck(SIZING_ZERO, tt, [27])), "tt")
        trip = found.get(("tt", 27.0, 0))
    except RuntimeError as problem:
        trip = None
        found = problem
    check("sizing_search_zero_agrees_with_core_static", trip is not None and abs(trip - 1.1119) <= 0.003, str(found))

passed = sum(results)
print(f"tests: {passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
