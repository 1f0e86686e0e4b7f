#!/usr/bin/env python3
"""Project tests"""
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

passed = sum(results)
print(f"tests: {passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
