#!/usr/bin/env python3
"""Peak terminal-pair voltages of the boost stage's transistors

Reads one boost bench run folder: the netlist that ngspice ran (run.sp and the
cells.spice that it includes), the node voltages that the deck wrote at every
accepted time point (soa_nodes.txt, from wrdata) and the windows that it
marked (soa_windows.txt, lines NAME FIRST_POINT). Every MOS inside the stage
instance, its standard cells included, is mapped to its four nodes; each
terminal pair that the kit limits is taken at every point, and the largest
magnitude of each group prints as GROUP_WINDOW_v, with the device, pair and
time that set it on a line of its own (a tie goes to the device met first in
the netlist and the pair listed first below), and every pair above its limit
is counted and listed. Rejected Newton iterates never reach the file, so
unlike the kit's SOA warnings these peaks are the circuit's. The pairs are
taken at the device's terminals, where the model checks them at its internal
nodes, behind any series or bulk resistance.

Prints the kit's SOA warning counts of scripts/soa_count.py first, since a
bench has one post command.

    python3 scripts/soa_peaks.py [FOLDER]          figures ($SIGNOFF_DIR by default)
    python3 scripts/soa_peaks.py --nodes FOLDER    the nodes that the deck must save
"""
import os
import re
import sys
from pathlib import Path

import numpy

import soa_count

STAGE = "xdut"
DATA = "soa_nodes.txt"
WINDOWS = "soa_windows.txt"
GROUND = {"0", "gnd"}

# The kit's limits: VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX of
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib (1.6 V
# each) and sg13g2_moshv_parm.lib (3.0 V on the gate and from drain to source,
# 1.6 V from drain or source to bulk). PSP103_module.include compares each
# pair's magnitude with its limit (SOAcheck).
LV_LIMIT = 1.6
HV_GATE_LIMIT = 3.0
HV_VDS_LIMIT = 3.0
HV_JUNCTION_LIMIT = 1.6

# Each pair as (name, plus terminal, minus terminal, group, limit)
PAIRS = {
    "lv": [("Vgs", "g", "s", "lv_pair", LV_LIMIT), ("Vgd", "g", "d", "lv_pair", LV_LIMIT),
           ("Vgb", "g", "b", "lv_pair", LV_LIMIT), ("Vds", "d", "s", "lv_pair", LV_LIMIT),
           ("Vdb", "d", "b", "lv_pair", LV_LIMIT), ("Vsb", "s", "b", "lv_pair", LV_LIMIT)],
    "hv": [("Vgs", "g", "s", "hv_gate", HV_GATE_LIMIT), ("Vgd", "g", "d", "hv_gate", HV_GATE_LIMIT),
           ("Vgb", "g", "b", "hv_gate", HV_GATE_LIMIT), ("Vds", "d", "s", "hv_vds", HV_VDS_LIMIT),
           ("Vdb", "d", "b", "hv_junction", HV_JUNCTION_LIMIT), ("Vsb", "s", "b", "hv_junction", HV_JUNCTION_LIMIT)],
}
GROUPS = ["lv_pair", "hv_junction", "hv_gate", "hv_vds"]
# The kit's wrapper subcircuits, ports d g s b
MOS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}


class Unread(Exception):
    pass


def lines(path, seen=()):
    """The netlist's lines, lower case, continuations joined, comments out, .include followed"""
    path = Path(path)
    if not path.is_file():
        raise Unread(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        line = re.sub(r"(\s\$\s|;).*", "", line).strip()
        if not line or line[0] == "*":
            continue
        include = re.match(r"(?i)\.inc\w*\s+['\"]?([^'\"\s]+)", line)
        if include:
            # The kit's files, named by absolute paths, hold no cell of the stage
            other = path.parent / include.group(1)
            if not Path(include.group(1)).is_absolute() and other not in (*seen, path):
                yield from lines(other, (*seen, path))
            continue
        yield line.lower()


def netlist(run):
    """(subcircuits {name: (ports, instance lines)}, top-level instance lines, global nodes)"""
    subcircuits, top, globals_, inside, control = {}, [], set(GROUND), None, False
    for line in lines(run):
        words = line.split()
        first = words[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first == ".subckt":
            if inside is not None:
                raise Unread(f"nested .subckt {words[1]} in {inside[0]}")
            inside = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            if inside is None:
                raise Unread(".ends without .subckt")
            # ngspice keeps the first definition of a subcircuit
            subcircuits.setdefault(inside[0], (inside[1], inside[2]))
            inside = None
        elif first == ".global":
            globals_.update(words[1:])
        elif first[0] in "xm":
            (top if inside is None else inside[2]).append(words)
    return subcircuits, top, globals_


def instance(words):
    """(name, nodes, subcircuit or model) of an X or M line"""
    plain = [word for word in re.sub(r"\s*=\s*", "=", " ".join(words)).split() if "=" not in word]
    if plain[-1] == "params:":
        plain = plain[:-1]
    if len(plain) < 3:
        raise Unread(f"unread instance: {' '.join(words)}")
    return plain[0], plain[1:-1], plain[-1]


def devices(run, stage=STAGE):
    """[(path, kind, {terminal: node})] of every MOS in the stage instance, recursively"""
    subcircuits, top, globals_ = netlist(run)
    line = next((words for words in top if words[0] == stage), None)
    if line is None:
        raise Unread(f"no instance {stage} in {run}")
    found = []

    def expand(path, name, nodes, depth):
        if name not in subcircuits:
            raise Unread(f"{path}: no subcircuit {name}")
        ports, body = subcircuits[name]
        if len(ports) != len(nodes):
            raise Unread(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
        local = dict(zip(ports, nodes))
        for words in body:
            child, child_nodes, model = instance(words)
            child_path = f"{path}.{child}"
            child_nodes = [local.get(node, node if node in globals_ else f"{path}.{node}") for node in child_nodes]
            if model in MOS:
                if len(child_nodes) != 4:
                    raise Unread(f"{child_path}: {len(child_nodes)} nodes on {model}")
                found.append((child_path, MOS[model], dict(zip("dgsb", child_nodes))))
            elif child[0] == "m":
                raise Unread(f"{child_path}: MOS of unknown model {model}")
            elif model in subcircuits:
                if depth > 20:
                    raise Unread(f"{child_path}: subcircuits nested too deep")
                expand(child_path, model, child_nodes, depth + 1)
            # Anything else is a kit capacitor or resistor, with no MOS inside

    _, nodes, name = instance(line)
    expand(stage, name, nodes, 0)
    if not found:
        raise Unread(f"no MOS inside {stage}")
    return found


def waveforms(path):
    """(time, {node: voltages}) from wrdata with wr_singlescale and wr_vecnames"""
    if not path.is_file():
        raise Unread(f"no node voltages {path}")
    with path.open(errors="replace") as data:
        header = data.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise Unread(f"{path}: no header 'time v(...) ...'")
        try:
            table = numpy.loadtxt(data, ndmin=2)
        except ValueError as error:
            raise Unread(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header) or not numpy.isfinite(table).all():
        raise Unread(f"{path}: {table.shape[0]} rows of {table.shape[1]} numbers under {len(header)} names")
    if not (numpy.diff(table[:, 0]) > 0).all():
        raise Unread(f"{path}: time does not rise from row to row")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header[1:]]
    return table[:, 0], dict(zip(names, table[:, 1:].T))


def windows(path, points):
    """[(name, first point, end point)] from lines NAME FIRST_POINT"""
    if not path.is_file():
        raise Unread(f"no window marks {path}")
    marks = []
    for line in path.read_text().splitlines():
        words = line.split()
        # ngspice's $& rounds a number of a million or more to six digits
        if len(words) != 2 or not re.fullmatch(r"[a-z_]+", words[0]) or not words[1].isdigit():
            raise Unread(f"{path}: unread line {line!r}")
        marks.append((words[0], int(words[1])))
    starts = [first for _, first in marks]
    if not marks or starts[0] != 0 or starts != sorted(set(starts)) or starts[-1] >= points \
            or len({name for name, _ in marks}) != len(marks):
        raise Unread(f"{path}: windows {marks} do not split {points} points")
    return [(name, first, end) for (name, first), end in zip(marks, starts[1:] + [points])]


def needed(stage_devices):
    return sorted({node for _, _, nodes in stage_devices for node in nodes.values() if node not in GROUND})


def peaks(folder, stage=STAGE):
    """{window: {group: (peak, device, pair, signed value, time)}}, {window: [over the limit]}"""
    folder = Path(folder)
    stage_devices = devices(folder / "run.sp", stage)
    time, voltages = waveforms(folder / DATA)
    absent = [node for node in needed(stage_devices) if node not in voltages]
    if absent:
        raise Unread(f"{folder / DATA} lacks {len(absent)} nodes of {stage}: {' '.join(absent[:8])}")
    zero = numpy.zeros_like(time)
    found, over = {}, {}
    for window, first, end in windows(folder / WINDOWS, len(time)):
        best, above = {}, []
        for path, kind, nodes in stage_devices:
            volts = {terminal: zero if node in GROUND else voltages[node] for terminal, node in nodes.items()}
            for pair, plus, minus, group, limit in PAIRS[kind]:
                values = (volts[plus] - volts[minus])[first:end]
                index = int(numpy.argmax(numpy.abs(values)))
                peak = abs(values[index])
                entry = (peak, path, pair, values[index], time[first + index], limit)
                if group not in best or peak > best[group][0]:
                    best[group] = entry
                if peak > limit:
                    above.append(entry)
        found[window] = best
        over[window] = sorted(above, key=lambda entry: -entry[0])
    return found, over


def report(folder, stage=STAGE):
    found, over = peaks(folder, stage)
    for window, best in found.items():
        for group in GROUPS:
            if group not in best:
                continue
            peak, path, pair, value, when, limit = best[group]
            print(f"{group}_{window}_v = {peak:.4f}")
            print(f"{group}_{window}: {path} {pair} {value:+.4f} V at {when * 1e6:.5f} us, limit {limit:g} V")
        print(f"soa_{window}_over = {len(over[window])}")
        for peak, path, pair, value, when, limit in over[window]:
            print(f"soa_{window}_over: {path} {pair} {value:+.4f} V at {when * 1e6:.5f} us, limit {limit:g} V")


def main():
    arguments = sys.argv[1:]
    listing = arguments[:1] == ["--nodes"]
    arguments = arguments[listing:]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("error: no run folder", file=sys.stderr)
        return 1
    try:
        if listing:
            print(" ".join(f"v({node})" for node in needed(devices(Path(folder) / "run.sp"))))
            return 0
        # The counts' own command line reads the same folder
        sys.argv = [sys.argv[0], folder]
        if soa_count.main() != 0:
            return 1
        report(folder)
    except (Unread, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
