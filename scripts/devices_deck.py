#!/usr/bin/env python3
"""Device bench writer

Types out benches/devices.spice: one 1 um wide device of each flavour at each
length, plus wide and narrow sg13_lv NMOS, narrow sg13_lv PMOS and narrow
sg13_hv PMOS, all swept together at each temperature.
"""
from pathlib import Path

FAMILIES = [
    ("lv_nmos", "n", "sg13_lv_nmos", 1.0, [0.13, 0.5, 1, 3, 10], 1),
    ("lv_nmos_wide", "v", "sg13_lv_nmos", 10.0, [0.5, 1, 2, 5, 10], 1),
    ("lv_nmos_narrow", "w", "sg13_lv_nmos", 0.15, [0.13, 0.3, 0.5, 0.7, 1, 2, 5, 10], 1),
    ("lv_pmos", "p", "sg13_lv_pmos", 1.0, [0.13, 0.5, 1, 3, 10], -1),
    ("lv_pmos_narrow", "q", "sg13_lv_pmos", 0.15, [0.5, 1, 2, 5], -1),
    ("hv_nmos", "h", "sg13_hv_nmos", 1.0, [0.45, 0.5, 1, 3, 10], 1),
    ("hv_pmos", "k", "sg13_hv_pmos", 1.0, [0.4, 0.5, 1, 3, 10], -1),
    ("hv_pmos_narrow", "j", "sg13_hv_pmos", 0.3, [0.5, 1, 2, 5], -1),
]


def deck():
    lines = ["* Device corner and temperature shifts",
             "* Typed out by scripts/devices_deck.py; run with make devices.",
             "* Threshold by constant current (100 nA x W/L) at |Vds| = 50 mV; beta from",
             "* the peak linear-region transconductance (beta = gm_max / |Vds|).",
             "* The gate starts 0.4 V beyond off: narrow sg13_lv NMOS at ff and 125 C",
             "* pass the threshold current below 0 V. A failed measure prints 99 V.",
             "", ".param vds=0.05", ""]
    for name, key, model, width, lengths, sign in FAMILIES:
        lines.append(f"* {name}: {model}, W = {width:g} um")
        lines.append(f"vg{key} g{key} 0 0")
        lines.append(f"vd{key} d{key} 0 {{{'-' if sign < 0 else ''}vds}}")
        for index, length in enumerate(lengths, 1):
            lines.append(f"v{key}{index} d{key} d{key}{index} 0")
            lines.append(f"x{key}{index} d{key}{index} g{key} 0 0 {model} w={width:g}u l={length:g}u")
        lines.append("")
    lines += [".control", "set num_threads=1", "foreach celsius -40 27 125", "  option temp=$celsius"]
    for name, key, model, width, lengths, sign in FAMILIES:
        lines.append(f"  dc vg{key} {-0.4 * sign:g} {1.6 * sign:g} {0.002 * sign:g}")
        for index, length in enumerate(lengths, 1):
            lines += [f"  let id = abs(i(v{key}{index}))",
                      "  let gm = abs(deriv(id))",
                      "  let vth = 99",
                      "  let gmax = 0",
                      f"  meas dc vth find v(g{key}) when id={1e-7 * width / length:.6g} cross=1",
                      "  meas dc gmax max gm",
                      f"  let threshold = {'-' if sign < 0 else ''}vth",
                      "  let beta = gmax / 0.05",
                      f'  echo "row {name} {length:g} $celsius $&threshold $&beta"']
        lines.append("  destroy all")
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("benches/devices.spice").write_text(deck())
