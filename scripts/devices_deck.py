#!/usr/bin/env python3
"""Device bench writer

Types out benches/devices.spice: one 1 um wide device of each flavour at each
length, plus wide and narrow sg13_lv NMOS, all swept together at each temperature.
"""
from pathlib import Path

FAMILIES = [
    ("lv_nmos", "n", "sg13_lv_nmos", 1.0, [0.13, 0.5, 1, 3, 10], 1),
    ("lv_nmos_wide", "v", "sg13_lv_nmos", 10.0, [0.5, 1, 2, 5, 10], 1),
    ("lv_nmos_narrow", "w", "sg13_lv_nmos", 0.15, [0.13, 0.3, 0.5, 0.7, 1], 1),
    ("lv_pmos", "p", "sg13_lv_pmos", 1.0, [0.13, 0.5, 1, 3, 10], -1),
    ("hv_nmos", "h", "sg13_hv_nmos", 1.0, [0.45, 0.5, 1, 3, 10], 1),
    ("hv_pmos", "k", "sg13_hv_pmos", 1.0, [0.4, 0.5, 1, 3, 10], -1),
]


def deck():
    lines = ["* Device corner and temperature shifts",
             "* Typed out by scripts/devices_deck.py; run with make devices.",
             "* Threshold by constant current (100 nA x W/L) at |Vds| = 50 mV; beta from",
             "* the peak linear-region transconductance (beta = gm_max / |Vds|).",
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
        lines.append(f"  dc vg{key} 0 {1.6 * sign:g} {0.002 * sign:g}")
        for index, length in enumerate(lengths, 1):
            lines += [f"  let id = abs(i(v{key}{index}))",
                      "  let gm = abs(deriv(id))",
                      f"  meas dc vth find v(g{key}) when id={1e-7 * width / length:.6g} cross=1",
                      "  meas dc gmax max gm",
                      "  let vthabs = abs(vth)",
                      "  let beta = gmax / 0.05",
                      f'  echo "row {name} {length:g} $celsius $&vthabs $&beta"']
        lines.append("  destroy all")
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("benches/devices.spice").write_text(deck())
