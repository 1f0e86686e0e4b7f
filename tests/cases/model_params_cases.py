"""Model generator cases: straight lines with known temperature terms and offsets"""
import math
from pathlib import Path

# Each line's coefficients as c0 + c1 dT + c2 dT^2, dT from 27 C
# The diode's node is its line lifted by the weak-inversion drain term
# -n UT ln(1 - exp(-Vdet/UT)), about 0.3 mV at 125 C here.
# Detect node (0.14 - 0.05 mV/K dT + 0.1 uV/K^2 dT^2) + (0.04 + 1e-5/K dT) VDD,
# tap fraction 0.012 at the 1.20 V setting, switching point
# (0.04 mV/K dT) + 0.17 VDD, dynamic offset 0.2 mV and latch offset 0.6 mV
DETECT_INTERCEPT = (0.14, -5.0e-5, 1.0e-7)
DETECT_SLOPE = (0.04, 1.0e-5, 0.0)
TAP = {"1v10": 0.0, "1v20": 0.012}
SWITCH_INTERCEPT = (0.0, 4.0e-5, 0.0)
SWITCH_SLOPE = (0.17, 0.0, 0.0)
DYNAMIC = 0.0002
LATCH = 0.0006
HELD = {"1v10": 1.10, "1v20": 1.20}
TEMPERATURES = (-40, 27, 125)

# Boosted wordline 1.3284 V at 1.08 V, a ratio of 1.23
BOOST = (1.08, 1.3284)


def thermal_voltage(temperature):
    return 8.617333262e-5 * (temperature + 273.15)


def bisect(function, low, high):
    """Root of a rising or falling function between two bounds, to 1e-13"""
    rising = function(high) > function(low)
    for _ in range(200):
        middle = (low + high) / 2
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def term(coefficients, temperature):
    delta = temperature - 27.0
    return coefficients[0] + coefficients[1] * delta + coefficients[2] * delta * delta


def detect_line(rail, temperature):
    return term(DETECT_INTERCEPT, temperature) + term(DETECT_SLOPE, temperature) * rail


def detect_node(rail, temperature, factor=None):
    """The diode's node: its line lifted by the weak-inversion drain term"""
    factor = SLOPE_FACTOR if factor is None else factor
    line = detect_line(rail, temperature)
    ut = thermal_voltage(temperature)
    return bisect(lambda vdet: vdet - line + factor * ut * math.log1p(-math.exp(-vdet / ut)), line, line + 0.05)


def compare_input(setting, rail, temperature):
    vdet = detect_node(rail, temperature)
    return vdet + TAP[setting] * (rail - vdet)


def switching_point(rail, temperature):
    return term(SWITCH_INTERCEPT, temperature) + term(SWITCH_SLOPE, temperature) * rail


def trip(setting, temperature, latch=LATCH):
    """Rail where the compare input meets the switching point plus both offsets"""
    return bisect(lambda rail: compare_input(setting, rail, temperature) - switching_point(rail, temperature)
                  - DYNAMIC - latch, 0.9, 1.4)


def measured_slope_factor(factor):
    """The slope factor that the generator reads from the 27 C sweep of a diode with this one

    It fits the node over 30 mV about the 1.10 V setting's static trip and
    takes b (VDD - Vdet)/((1 - b) UT)."""
    center = bisect(lambda rail: detect_node(rail, 27.0, factor) - switching_point(rail, 27.0), 0.9, 1.4)
    rails = [0.70 + 0.002 * step for step in range(426) if abs(0.70 + 0.002 * step - center) <= 0.030]
    nodes = [detect_node(rail, 27.0, factor) for rail in rails]
    mean_rail, mean_node = sum(rails) / len(rails), sum(nodes) / len(nodes)
    slope = (sum((r - mean_rail) * (v - mean_node) for r, v in zip(rails, nodes))
             / sum((r - mean_rail) ** 2 for r in rails))
    headroom = center - (mean_node + slope * (center - mean_rail))
    return slope * headroom / ((1 - slope) * thermal_voltage(27.0))


# The diode's slope factor, made to agree with what its own sweep shows
SLOPE_FACTOR = 1.5
for _ in range(6):
    SLOPE_FACTOR = measured_slope_factor(SLOPE_FACTOR)


def write_temperature(folder, temperature, latch):
    folder.mkdir(parents=True, exist_ok=True)
    for setting in TAP:
        rows = [" v-sweep v(vdet) v(tap_hi) v(vcmp)"]
        for step in range(426):
            rail = 0.70 + 0.002 * step
            vdet = detect_node(rail, temperature)
            tap_hi = vdet + 0.012 * (rail - vdet)
            rows.append(f" {rail:.6e} {vdet:.10e} {tap_hi:.10e} {compare_input(setting, rail, temperature):.10e}")
        (folder / f"detect_{setting}.txt").write_text("\n".join(rows) + "\n")

    # Input sweeps whose gain inverter output meets its input at the line
    rows = []
    for step in range(37):
        rail = 0.98 + 0.01 * step
        switch = switching_point(rail, temperature)
        for point in range(-10, 11):
            vin = switch + 0.0001 * point + 0.00003
            rows.append(f" {vin:.9e} {rail:.6e} {vin:.9e} {0.4 + 50 * (vin - switch):.9e} {0.4:.9e}")
    (folder / "compare.txt").write_text("\n".join(rows) + "\n")

    # Clocked probes at the held rail about the compare inputs of the known offsets
    for setting in TAP:
        held = HELD[setting]
        switch = switching_point(held, temperature)
        flag_input = switch + DYNAMIC + latch
        compare = switch + DYNAMIC
        lines = [f"held {held:.9f}"]
        for index, level in enumerate([flag_input - 0.004, flag_input + 0.004, flag_input - 0.00003,
                                       flag_input + 0.00003, flag_input - 0.001, flag_input + 0.0002, compare]):
            sagged = int(level > flag_input)
            lines.append(f"probe {index} {level:.9f} {sagged} {0.39 + 46 * (level - compare):.9f} 0.39")
        (folder / f"offset_{setting}.log").write_text("\n".join(lines) + "\n")


def write_case(folder, temperatures=TEMPERATURES, latch=LATCH, boost=BOOST):
    folder = Path(folder)
    for temperature in temperatures:
        write_temperature(folder / f"temp_{temperature}", temperature, latch)

    # Boosted level at its held rail
    (folder / "boost.log").write_text(f"rail {boost[0]:.9e}\nlevel {boost[1]:.9e}\n")
