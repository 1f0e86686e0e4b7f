#!/usr/bin/env python3
"""Maytrip model against the transistors"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TRIP_DECK = ROOT / "benches/trip.spice"
FLAG_STEP_MARK = "* Step the rail 30 mV each way"
SIMULATION_LIMIT_S = 900


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def deck_head(title, body):
    """Title and includes: this corner's header and cells, the kit's cells, then the body"""
    return [f"* {title}",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {STDCELL}",
            f".include {ROOT / body}"]


def wrapper(title, body, params=()):
    """A deck around one of the model benches, on this corner's header and cells"""
    lines = deck_head(title, body)
    lines += [f".param {name}={value}" for name, value in params]
    return "\n".join(lines + [".end", ""])


def ngspice(folder, name, deck):
    """Run one deck; any error or a non-zero exit fails the bench"""
    (folder / f"{name}.spice").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=SIMULATION_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: no result after {SIMULATION_LIMIT_S} s")
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|failed!|search failed|timestep too small", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {done.returncode}: " + "; ".join(errors[:3]))
    child = os.times()
    print(f"ran {name} ({child.children_user:.0f} s of CPU so far)", flush=True)
    return text


def trip_search_deck(range_sel):
    """benches/trip.spice's own search on this corner's cells, without its flag steps"""
    text = TRIP_DECK.read_text()
    if FLAG_STEP_MARK not in text or ".control" not in text:
        raise BenchError(f"{TRIP_DECK}: its search section is not where the bench expects it")
    search = text[:text.index(FLAG_STEP_MARK)]
    lines = []
    for line in search.splitlines()[1:]:
        if line.startswith((".lib", ".include")):
            continue
        if line.startswith(".param range_sel="):
            line = f".param range_sel={range_sel}"
        lines.append(line)
    head = deck_head("Maytrip transistor trip search for the model bench", "spice/detector.spice")
    tail = ['echo "search_trip $trip"', 'echo "search_static $static"', 'echo "search_probes $probes"',
            ".endc", ".end", ""]
    return "\n".join(head + lines + tail)


def transistor_trip(folder, setting, range_sel):
    text = ngspice(folder, f"trip_{setting}", trip_search_deck(range_sel))
    found = re.findall(r"^search_trip\s+(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"trip_{setting}: the search printed no trip")
    return float(found[0])


def icarus(folder, name, top, sources):
    """Compile one model bench with the package and run it; its output"""
    build = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(build)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"iverilog: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=120)
    (folder / f"{name}_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "failed" in done.stdout:
        raise BenchError(f"{name}: {done.stdout.strip()[-400:]}")
    return done.stdout


def model_trips(folder, package):
    """The model's trip search in Icarus"""
    output = icarus(folder, "model_search", "maytrip_detector_search",
                    [package, ROOT / "model/maytrip_detector.sv", ROOT / "model/maytrip_detector_search.sv"])
    trips = dict(re.findall(r"^(model_trip_1v[12]0|solved_trip_1v[12]0) (\S+)", output, re.MULTILINE))
    if len(trips) != 4:
        raise BenchError("model search printed no trips")
    return {name: float(value) for name, value in trips.items()}


def model_boost_ratio(folder, package):
    """The model's boosted and plain wordline pulses in Icarus; WL over VDD on the boosted one"""
    output = icarus(folder, "model_pulse", "maytrip_wlboost_pulse",
                    [package, ROOT / "model/maytrip_wlboost.sv", ROOT / "model/maytrip_wlboost_pulse.sv"])
    ratios = dict(re.findall(r"^model_(boost|plain)_ratio (\S+)", output, re.MULTILINE))
    if len(ratios) != 2:
        raise BenchError("model pulses printed no ratio")
    return float(ratios["boost"])


def boost_level(folder):
    """Boosted wordline level and its held rail, from the boost stage's block bench"""
    text = ngspice(folder, "boost", wrapper("Maytrip model, wordline boost", "benches/model_boost.spice"))
    found = {name: re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE) for name in ("boost_rail", "boost_level")}
    if any(len(values) != 1 for values in found.values()):
        raise BenchError("boost: the bench printed no boosted level")
    (folder / "boost.log").write_text(f"rail {found['boost_rail'][0]}\nlevel {found['boost_level'][0]}\n")
    return float(found["boost_level"][0])


def characterise(folder):
    """Block benches, then the package"""
    ngspice(folder, "detect", wrapper("Maytrip model, detect stage", "benches/model_detect.spice"))
    ngspice(folder, "compare", wrapper("Maytrip model, compare stage", "benches/model_compare.spice"))
    estimates = model_params.static_estimates(folder)
    for setting, range_sel in (("1v10", 0), ("1v20", 1)):
        held, center = estimates[setting]
        params = [("range_sel", range_sel), ("rail", f"{held:.6f}"), ("source_center", f"{center:.6f}")]
        text = ngspice(folder, f"offset_{setting}_run",
                       wrapper("Maytrip model, clocked offset", "benches/model_offset.spice", params))
        probes = [line for line in text.splitlines() if line.startswith("probe ")]
        (folder / f"offset_{setting}.log").write_text(f"held {held:.6f}\n" + "\n".join(probes) + "\n")
    level = boost_level(folder)
    package = folder / "maytrip_detector_params.sv"
    try:
        run = f"model bench in {folder.resolve().relative_to(ROOT)}"
    except ValueError:
        run = f"model bench in {folder}"
    if os.environ.get("SIGNOFF_SEED"):
        run += f", mismatch seed {os.environ['SIGNOFF_SEED']}"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/model_params.py"), str(folder),
                           "--run", os.environ.get("MODEL_RUN_NAME", run),
                           "--corner", environment("SIGNOFF_CORNER"), "--output", str(package)],
                          capture_output=True, text=True)
    (folder / "model_params.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(done.stderr.strip())
    print(done.stdout.strip(), flush=True)
    print(f"boost_wl_v = {level:.4f}")
    return package


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        # Load the kit's compact models by path, since PDK may name another kit
        osdi = KIT / "libs.tech/ngspice/osdi"
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
        package = characterise(folder)
        model = model_trips(folder, package)
        print(f"trip_1v10_model_v = {model['model_trip_1v10']:.4f}")
        print(f"trip_1v20_model_v = {model['model_trip_1v20']:.4f}")
        print(f"boost_ratio = {model_boost_ratio(folder, package):.4f}")

        # Characterisation only, for the long records
        if os.environ.get("MODEL_CHARACTERISE_ONLY"):
            return 0

        transistors = {setting: transistor_trip(folder, setting, range_sel)
                       for setting, range_sel in (("1v10", 0), ("1v20", 1))}
        for setting in ("1v10", "1v20"):
            difference = (model[f"model_trip_{setting}"] - transistors[setting]) * 1000
            print(f"trip_{setting}_transistor_v = {transistors[setting]:.4f}")
            print(f"difference_{setting}_mv = {difference:.2f}")
            print(f"error_{setting}_mv = {abs(difference):.2f}")
    except (BenchError, model_params.CharacterisationError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
