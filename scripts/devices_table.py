#!/usr/bin/env python3
"""Device shift table

Reads the rows that benches/devices.spice prints at tt, ss and ff and writes
the markdown table of threshold and beta shifts kept in doc/design-notes.md.
"""
import sys
from pathlib import Path


def read_rows(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 6 or words[0] != "row":
            raise SystemExit(f"{path}: unreadable line: {line!r}")
        _, device, length, celsius, vth, beta = words
        vth, beta = float(vth), float(beta)
        # The bench prints 99 V where no threshold was found
        if not -1 < vth < 2 or beta <= 0:
            raise SystemExit(f"{path}: no threshold or beta in line: {line!r}")
        rows[(device, float(length), float(celsius))] = (vth, beta)
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def main(folder):
    corners = {name: read_rows(Path(folder) / f"{name}.rows") for name in ("tt", "ss", "ff")}
    keys = sorted({(device, length) for rows in corners.values() for device, length, _ in rows})
    temperatures = (-40.0, 27.0, 125.0)
    for name, rows in corners.items():
        absent = [(device, length, celsius) for device, length in keys for celsius in temperatures if (device, length, celsius) not in rows]
        if absent:
            raise SystemExit(f"{name}: no row for {absent[0]}")
    print("| Device | L (um) | Vth tt 27 C (mV) | dVth ss (mV) | dVth ff (mV) | beta ss/tt | beta ff/tt "
          "| dVth/dT tt (uV/K) | beta 125 C / -40 C |")
    print("|---|---|---|---|---|---|---|---|---|")
    for device, length in keys:
        vth, beta = corners["tt"][(device, length, 27.0)]
        vth_ss, beta_ss = corners["ss"][(device, length, 27.0)]
        vth_ff, beta_ff = corners["ff"][(device, length, 27.0)]
        cold_vth, cold_beta = corners["tt"][(device, length, -40.0)]
        hot_vth, hot_beta = corners["tt"][(device, length, 125.0)]
        drift = (hot_vth - cold_vth) / 165 * 1e6
        print(f"| {device} | {length:g} | {vth * 1e3:.0f} | {(vth_ss - vth) * 1e3:+.0f} | {(vth_ff - vth) * 1e3:+.0f} "
              f"| {beta_ss / beta:.3f} | {beta_ff / beta:.3f} | {drift:+.0f} | {hot_beta / cold_beta:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/devices")
