#!/usr/bin/env python3
"""Device mismatch sweeps with known spreads

Writes FOLDER/nominal/ and FOLDER/seed_1..4/ in the layout of
benches/device_mismatch.spice. Each device follows
  Id = beta Vds x / (1 + 0.5 x),  x = 0.04 ln(1 + exp((Vg - Vt - Vds/2) / 0.04))
so a shift of Vt moves the extrapolated threshold by the same amount and a
factor on beta moves beta alone. The seeds' thresholds are 400 mV plus
-3, -1, +1 and +3 mV (sigma 2.582 mV), and their beta 1 mA/V^2 times
0.97, 0.99, 1.01 and 1.03 (sigma 2.582 %).
"""
import math
import sys
from pathlib import Path

VDS = 0.05
NAMES = ("lv_nmos", "lv_pmos", "hv_pmos")


def current(gate, threshold, beta):
    x = 0.04 * math.log1p(math.exp((gate - threshold - VDS / 2) / 0.04))
    return beta * VDS * x / (1 + 0.5 * x)


def write(folder, devices):
    folder.mkdir(parents=True, exist_ok=True)
    for name in NAMES:
        lines = [" v-sweep v(g) " + " ".join(f"i(v{index})" for index in range(len(devices)))]
        for step in range(801):
            gate = step * 0.002
            lines.append(f" {gate:.8e} {gate:.8e} " + " ".join(f"{current(gate, *device):.8e}" for device in devices))
        (folder / f"{name}.data").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    root = Path(sys.argv[1])
    # Nominal: 10 nm wider and narrower, longer and shorter copies
    write(root / "nominal", [(0.4, 1e-3), (0.401, 1.05e-3), (0.399, 0.95e-3), (0.4, 0.99e-3), (0.4, 1.01e-3)])
    for index, offset in enumerate((-3, -1, 1, 3), 1):
        write(root / f"seed_{index}", [(0.4 + offset * 1e-3, 1e-3 * (1 + offset * 0.01))] * 5)
