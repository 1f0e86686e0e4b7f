#!/usr/bin/env python3
"""Device mismatch against the kit's mismatch parameters

Reads the gate sweeps that benches/device_mismatch.spice writes (make mismatch):
FOLDER/nominal/ at mos_tt and FOLDER/seed_N/ at mos_tt_mismatch. Prints, for each
flavour at its checked size, the threshold and beta sigma that the kit's
parameters predict and the sigma of the seeds.

The kit's wrappers draw, for each instance,
  delvto = N(0, A_vt / sqrt(W L))    factuo = N(1, A_beta / sqrt(W L))
  W = N(W, sigma_W)                  L = N(L, sigma_L)
with W and L in um, so
  sigma_Vth^2 = A_vt^2 / (W L) + (dVth/dW sigma_W)^2 + (dVth/dL sigma_L)^2
  (sigma_beta / beta)^2 = A_beta^2 / (W L) + (dln(beta)/dW sigma_W)^2 + (dln(beta)/dL sigma_L)^2
where the width and length terms use the sensitivities of the 10 nm copies at mos_tt.
"""
import math
import os
import sys
from pathlib import Path

VDS = 0.05
STEP_UM = 0.01
# Flavour, kit prefix, mismatch file, W and L in um
DEVICES = [
    ("lv_nmos", "sg13g2_lv_nmos", "sg13g2_moslv_mismatch.lib", 0.15, 0.5),
    ("lv_pmos", "sg13g2_lv_pmos", "sg13g2_moslv_mismatch.lib", 0.15, 1.0),
    ("hv_pmos", "sg13g2_hv_pmos", "sg13g2_moshv_mismatch.lib", 0.3, 2.0),
]


def kit_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0].lower() == ".param" and words[2] == "=":
            values[words[1]] = float(words[3])
    return values


def read_sweep(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 10:
        raise SystemExit(f"{path}: too few lines")
    columns = [[] for _ in lines[0].split()]
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(columns):
            raise SystemExit(f"{path}: unreadable line: {line!r}")
        for column, word in zip(columns, words):
            column.append(float(word))
    gate = [abs(value) for value in columns[1]]
    return gate, [[abs(value) for value in column] for column in columns[2:]]


def extract(gate, current):
    """Threshold by linear extrapolation at peak gm, and beta = gm_max / Vds"""
    slopes = [(current[index + 1] - current[index - 1]) / (gate[index + 1] - gate[index - 1])
              for index in range(1, len(gate) - 1)]
    peak = max(range(len(slopes)), key=slopes.__getitem__)
    if peak in (0, len(slopes) - 1):
        raise SystemExit("peak transconductance at the end of the sweep")
    gm = slopes[peak]
    return gate[peak + 1] - current[peak + 1] / gm - VDS / 2, gm / VDS


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), mean


def main(folder, models):
    folder = Path(folder)
    seeds = sorted(folder.glob("seed_*"), key=lambda path: int(path.name.split("_")[1]))
    if len(seeds) < 2:
        raise SystemExit(f"{folder}: fewer than two seeds")
    print(f"Seeds: {len(seeds)} ({seeds[0].name} to {seeds[-1].name}), 27 C, |Vds| = {VDS * 1e3:.0f} mV, threshold by linear extrapolation at peak gm")
    print()
    print("| Device | W x L (um) | A_vt (mV um) | A_beta (% um) | sigma_W, sigma_L (nm) | dVth/dW, dVth/dL (mV/nm) "
          "| sigma Vth: area, W, L terms (mV) | sigma Vth predicted (mV) | sigma Vth of seeds (mV) "
          "| sigma beta/beta predicted (%) | sigma beta/beta of seeds (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, prefix, library, width, length in DEVICES:
        kit = kit_parameters(Path(models) / library)
        try:
            a_vt, a_beta = kit[f"{prefix}_delvto_mm"], kit[f"{prefix}_factuo_mm"]
            sigma_w, sigma_l = kit[f"{prefix}_dw_mm"] * 1e6, kit[f"{prefix}_dl_mm"] * 1e6
        except KeyError as missing:
            raise SystemExit(f"{library}: no parameter {missing}")
        gate, currents = read_sweep(folder / "nominal" / f"{name}.data")
        if len(currents) != 5:
            raise SystemExit(f"{name}: expected five devices in the nominal sweep")
        nominal = [extract(gate, current) for current in currents]
        vth_w = (nominal[1][0] - nominal[2][0]) / (2 * STEP_UM)
        vth_l = (nominal[3][0] - nominal[4][0]) / (2 * STEP_UM)
        beta_w = math.log(nominal[1][1] / nominal[2][1]) / (2 * STEP_UM)
        beta_l = math.log(nominal[3][1] / nominal[4][1]) / (2 * STEP_UM)
        area = a_vt / math.sqrt(width * length)
        terms = (area, abs(vth_w) * sigma_w, abs(vth_l) * sigma_l)
        predicted_vth = math.sqrt(sum(term ** 2 for term in terms))
        predicted_beta = math.sqrt((a_beta / math.sqrt(width * length)) ** 2 + (beta_w * sigma_w) ** 2 + (beta_l * sigma_l) ** 2)
        samples = []
        for seed in seeds:
            gate, currents = read_sweep(seed / f"{name}.data")
            samples.append(extract(gate, currents[0]))
        seed_vth, _ = sigma([vth for vth, _ in samples])
        seed_beta, mean_beta = sigma([beta for _, beta in samples])
        print(f"| {name} | {width:g} x {length:g} | {a_vt * 1e3:.2f} | {a_beta * 100:.2f} | {sigma_w * 1e3:.0f}, {sigma_l * 1e3:.0f} "
              f"| {vth_w:+.2f}, {vth_l:+.2f} | {terms[0] * 1e3:.1f}, {terms[1] * 1e3:.1f}, {terms[2] * 1e3:.1f} "
              f"| {predicted_vth * 1e3:.1f} | {seed_vth * 1e3:.1f} | {predicted_beta * 100:.2f} | {seed_beta / mean_beta * 100:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: device_mismatch.py FOLDER")
    main(sys.argv[1], Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models")
