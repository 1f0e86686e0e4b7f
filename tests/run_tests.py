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

passed = sum(results)
print(f"tests: {passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
