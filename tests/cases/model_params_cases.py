"""Model generator cases: straight lines with known offsets"""
from pathlib import Path

# Detect node 0.14 + 0.04 VDD, tap fraction 0.012 at the 1.20 V setting,
# switching point 0.17 VDD, dynamic offset 0.2 mV and latch offset 0.6 mV
DETECT = (0.14, 0.04)
TAP = {"1v10": 0.0, "1v20": 0.012}
SWITCH = (0.0, 0.17)
DYNAMIC = 0.0002
LATCH = 0.0006

# Boosted wordline 1.3284 V at 1.08 V, a ratio of 1.23
BOOST = (1.08, 1.3284)


def compare_input(setting, rail):
    vdet = DETECT[0] + DETECT[1] * rail
    return vdet + TAP[setting] * (rail - vdet)


def static_trip(setting):
    tap = TAP[setting]
    return (1 - tap) * DETECT[0] / (SWITCH[1] - (1 - tap) * DETECT[1] - tap)


def write_case(folder):
    folder = Path(folder)
    for setting in TAP:
        rows = [" v-sweep v(vdet) v(tap_hi) v(vcmp)"]
        for step in range(226):
            rail = 0.95 + 0.002 * step
            vdet = DETECT[0] + DETECT[1] * rail
            tap_hi = vdet + 0.012 * (rail - vdet)
            rows.append(f" {rail:.6e} {vdet:.10e} {tap_hi:.10e} {compare_input(setting, rail):.10e}")
        (folder / f"detect_{setting}.txt").write_text("\n".join(rows) + "\n")

    # Input sweeps whose gain inverter output meets its input at the line
    rows = []
    for step in range(37):
        rail = 0.98 + 0.01 * step
        switch = SWITCH[0] + SWITCH[1] * rail
        for point in range(-10, 11):
            vin = switch + 0.0001 * point + 0.00003
            rows.append(f" {vin:.9e} {rail:.6e} {vin:.9e} {0.4 + 50 * (vin - switch):.9e} {0.4:.9e}")
    (folder / "compare.txt").write_text("\n".join(rows) + "\n")

    # Clocked probes about the detect rails of the known offsets
    for setting in TAP:
        held = static_trip(setting)
        slope = compare_input(setting, 1.0) - compare_input(setting, 0.0)
        flag_rail = held + (DYNAMIC + LATCH) / slope
        compare_rail = held + DYNAMIC / slope
        lines = [f"held {held:.9f}"]
        for index, rail in enumerate([held - 0.05, held + 0.05, flag_rail - 0.0003, flag_rail + 0.0003,
                                      held - 0.01, held + 0.03, flag_rail - 0.002, flag_rail + 0.002, held]):
            sagged = int(rail > flag_rail)
            lines.append(f"probe {index} {rail:.9f} {sagged} {0.39 + 4.6 * (rail - compare_rail):.9f} 0.39")
        (folder / f"offset_{setting}.log").write_text("\n".join(lines) + "\n")

    # Boosted level at its held rail
    (folder / "boost.log").write_text(f"rail {BOOST[0]:.9e}\nlevel {BOOST[1]:.9e}\n")
