#!/usr/bin/env python3
"""Run the sequencer bench and reset test, and print their summed failures"""
import re
import subprocess
import sys
from pathlib import Path

# Each run must end with one count; anything else is an error
RUNS = [("sequencer bench", "seq_bench"), ("reset test", "seq_reset")]
COUNT = re.compile(r"^failures = (\d+)$")


def run(folder, label, name):
    done = subprocess.run(["vvp", "-n", str(folder / f"{name}.vvp")],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    counts = [int(m.group(1)) for m in map(COUNT.match, lines) if m]
    finished = any("$finish called" in line for line in lines)
    if done.returncode != 0 or len(counts) != 1 or not finished:
        sys.exit(f"{label}: run failed (exit {done.returncode}, {len(counts)} counts, "
                 f"{'finished' if finished else 'not finished'}); see {folder / name}.log")
    for line in lines:
        if line.startswith("FAIL") or not COUNT.match(line) and "$finish" not in line:
            print(f"{label}: {line}")
    print(f"{label}: {counts[0]} failures")
    return counts[0]


def main():
    folder = Path(sys.argv[1])
    total = sum(run(folder, label, name) for label, name in RUNS)
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
