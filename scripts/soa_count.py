#!/usr/bin/env python3
"""Kit SOA warnings of one bench run"""
import os
import re
import sys
from pathlib import Path

MARKER = re.compile(r"^soa count: ([a-z_]+)$")
WARNING = re.compile(r"^OSDI\(debug\) (\S+): PSP103VA: V[a-z]{2}=\S+ has exceeded V[a-z]{2}_max=\S+$")


def count(log):
    """Warning lines and devices after each marker, up to the next"""
    figures = {}
    name = None
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            name = marker.group(1)
            if name in figures:
                raise ValueError(f"marker {name} twice in {log}")
            figures[name] = [0, set()]
            continue

        # Skip the operating point
        # Its Newton and gmin steps pass through voltages that the transient
        # never reaches, so only warnings after the deck's first marker count.
        if "has exceeded" not in line or name is None:
            continue
        warning = WARNING.match(line)
        if not warning:
            raise ValueError(f"unread warning: {line}")
        figures[name][0] += 1
        figures[name][1].add(warning.group(1))
    if not figures:
        raise ValueError(f"no line 'soa count: NAME' in {log}")
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    log = Path(folder) / "run.log"
    if not folder or not log.is_file():
        print(f"error: no run log at {log}", file=sys.stderr)
        return 1
    try:
        figures = count(log)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (warnings, devices) in figures.items():
        print(f"{name} = {warnings}")
        print(f"{name.removesuffix('_warnings')}_devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
