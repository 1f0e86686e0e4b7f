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
check("system_counting_clean", status == 0 and figures.get("errors") == 0 and figures.get("pulses_judged", 0) > 20,
      f"errors={figures.get('errors')} judged={figures.get('pulses_judged')}")
status, figures, _ = counting("faults")
check("system_counting_planted", status == 0 and [figures.get(name) for name in ("boost_errors", "range_errors", "bit_errors", "errors")] == [4, 1, 3, 8],
      " ".join(f"{name}={figures.get(name)}" for name in ("boost_errors", "range_errors", "bit_errors", "errors")))
status, figures, output = counting("no_q7")
check("system_counting_missing_output_fails", status != 0 and "errors" not in figures and "q7 missing" in output, f"exit {status}")

passed = sum(results)
print(f"tests: {passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
