#!/usr/bin/env python3
"""Maytrip model against the transistors"""
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TRIP_DECK = ROOT / "benches/trip.spice"
FLAG_STEP_MARK = "* Step the rail past the trip"
SIMULATION_LIMIT_S = 900
SETTINGS = (("1v10", 0), ("1v20", 1))

# The detector core as the benches instantiate it, and as the compare and
# offset runs take it, its compare input brought out to drive it
CORE = "detector"
PROBED = "detector_vcmp"

# The fit's temperatures are the trip rows' own; the model is also judged
# at two temperatures that the fit does not use
FIT_TEMPERATURES = (-40, 27, 125)
HELD_OUT_TEMPERATURES = (0, 85)

# Run cache: a deck whose text and inputs equal an earlier run's reuses that
# run's log and data files instead of simulating again (see deck_key), so
# a planted fault in the generator reruns only what it changes
CACHE = Path(os.environ.get("MODEL_CACHE", ROOT / "build/model-cache"))

# Decks run three at a time, one ngspice thread each, so that a corner's
# run takes about a third of its CPU time
JOBS = 3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def tag(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def fit_temperatures():
    """The fit's temperatures, or MODEL_TEMPERATURES (comma list) for the long records"""
    text = os.environ.get("MODEL_TEMPERATURES")
    if not text:
        return FIT_TEMPERATURES
    try:
        return tuple(int(value) for value in text.split(","))
    except ValueError:
        raise BenchError(f"MODEL_TEMPERATURES={text}: not a comma list of whole degrees")


def corner_header(folder, temperature):
    """This corner's header with its temperature set to another, as a file in the folder"""
    lines = Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(found) != 1:
        raise BenchError(f"the corner header has {len(found)} .temp lines, expected 1")
    lines[found[0]] = f".temp {temperature}"
    path = folder / f"header_{tag(temperature)}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_head(title, header, *includes):
    """Title and includes: the corner's header and cells, the kit's cells, then any others"""
    return [f"* {title}",
            f".include {header}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {STDCELL}"] + [f".include {path}" for path in includes]


def core_subcircuit():
    """Ports and body of the detector core's subcircuit in the corner's netlist, continuation lines joined"""
    path = Path(environment("SIGNOFF_NETLIST"))
    lines = re.sub(r"\n\+\s*", " ", path.read_text(errors="replace")).splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CORE]]
    if len(starts) != 1:
        raise BenchError(f"{path}: {len(starts)} subcircuits {CORE}, expected 1")
    ends = [index for index in range(starts[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"{path}: subcircuit {CORE} has no .ends")
    return lines[starts[0]].split()[2:], lines[starts[0] + 1:ends[0]]


def probed_core(folder):
    """The core's subcircuit once more, as PROBED, with its compare input VCMP as a last port"""
    ports, body = core_subcircuit()
    nets = {word.lower() for line in body if line.strip() and not line.startswith("*")
            for word in line.split()[1:] if "=" not in word}
    if "vcmp" not in nets or "vcmp" in (port.lower() for port in ports):
        raise BenchError(f"the netlist's {CORE} has no inner net VCMP to bring out")
    path = folder / f"{PROBED}.spice"
    path.write_text("\n".join([f"* {CORE} with VCMP brought out, from {environment('SIGNOFF_NETLIST')}",
                               f".subckt {PROBED} {' '.join(ports)} VCMP"] + body + [f".ends {PROBED}", ""]))
    return path


def core_probes(text):
    """A bench's probes of nets inside the core's cells, v(xdut.CELL.NET), as the netlist names them: through
    the instance where the core holds it, flattened to xdut.CELL_NET in an extraction"""
    instances = {line.split()[0].lower() for line in core_subcircuit()[1] if line[:1] in "xX"}

    def named(match):
        instance, net = match.group(1), match.group(2)
        return match.group(0) if instance.lower() in instances else f"xdut.{instance}_{net}"
    return re.sub(r"\bxdut\.(\w+)\.(\w+)", named, text)


def wrapper(title, bench, header, params=(), includes=()):
    """A deck around one of the model benches, on the corner's cells"""
    lines = deck_head(title, header, *includes)
    for line in core_probes((ROOT / bench).read_text()).splitlines()[1:]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2 and not Path(words[1]).is_absolute():
            line = f".include {(ROOT / bench).parent / words[1]}"
        lines.append(line)
    # the last value of a parameter holds, so the bench's own come first
    lines += [f".param {name}={value}" for name, value in params]
    return "\n".join(lines + [".end", ""])


def spice_init(folder):
    """Load the kit's compact models by path, since PDK may name another kit"""
    osdi = KIT / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))


def stamp(path):
    """A kit or tool file by its path, size and time, since it is never edited in place"""
    state = path.stat()
    return f"{path}|{state.st_size}|{state.st_mtime_ns}\n"


def expanded(text, base, digest, outputs, depth=0):
    """Feed the deck's lines to the digest with each project file that it includes read in
    place (comment lines left out, since extracted netlists name their run's folder in them),
    and each kit file by its stamp; note the files that wrdata writes"""
    if depth > 8:
        raise BenchError("deck key: includes nested more than 8 deep")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc", ".lib") and len(words) >= 2:
            path = Path(words[1].strip("'\""))
            path = path if path.is_absolute() else base / path
            if not path.is_file():
                digest.update(f"missing {line}\n".encode())
            elif path.resolve().is_relative_to(PDK_ROOT.resolve()):
                digest.update(f"{keyword} {' '.join(words[2:])} ".encode() + stamp(path.resolve()).encode())
            else:
                digest.update(f"{keyword} {' '.join(words[2:])} {{\n".encode())
                expanded(path.read_text(errors="replace"), path.parent, digest, outputs, depth + 1)
                digest.update(b"}\n")
            continue
        if keyword == "osdi" and len(words) >= 2:
            digest.update(f"osdi ".encode() + stamp(Path(words[1].strip("'\""))).encode())
            continue
        if keyword == "wrdata" and len(words) >= 2:
            outputs.append(words[1])
        digest.update(line.strip().encode() + b"\n")


def deck_key(folder, deck):
    """Hash of everything that the run reads: ngspice itself, the folder's .spiceinit, the
    deck and every file that it includes; and the data files that the deck writes"""
    digest, outputs = hashlib.sha256(), []
    tool = shutil.which("ngspice")
    if tool is None:
        raise BenchError("ngspice is not on PATH")
    digest.update(stamp(Path(tool).resolve()).encode())
    expanded((folder / ".spiceinit").read_text(), folder, digest, outputs)
    expanded(deck, folder, digest, outputs)
    return digest.hexdigest(), outputs


def ngspice(folder, name, deck):
    """Run one deck, or reuse the run cache's copy of an equal run; any error or a
    non-zero exit fails the bench"""
    (folder / f"{name}.spice").write_text(deck)
    key, outputs = deck_key(folder, deck)
    entry = CACHE / key
    if (entry / "done").is_file():
        shutil.copyfile(entry / "deck.log", folder / f"{name}.log")
        for file in outputs:
            shutil.copyfile(entry / f"out_{Path(file).name}", folder / file)
        print(f"reused {folder.name}/{name}: same deck and inputs as {(entry / 'done').read_text().strip()}",
              flush=True)
        return checked(folder, name, 0)
    text = simulated(folder, name)
    # Kept only after a clean run; written aside and renamed, since decks run side by side
    partial = CACHE / f"{key}.{os.getpid()}.{name}.partial"
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    shutil.copyfile(folder / f"{name}.log", partial / "deck.log")
    for file in outputs:
        shutil.copyfile(folder / file, partial / f"out_{Path(file).name}")
    (partial / "done").write_text(f"{folder / name}.spice\n")
    try:
        partial.rename(entry)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)
    return text


def simulated(folder, name):
    """Run one deck in its folder"""
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=SIMULATION_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: no result after {SIMULATION_LIMIT_S} s")
    text = checked(folder, name, done.returncode)
    child = os.times()
    print(f"ran {folder.name}/{name} ({child.children_user:.0f} s of CPU so far)", flush=True)
    return text


def checked(folder, name, returncode):
    """The run's log, if it exited cleanly and printed no error"""
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|failed!|search failed|timestep too small", line, re.IGNORECASE)]
    if returncode != 0 or errors:
        raise BenchError(f"{folder.name}/{name}: ngspice exit {returncode}: " + "; ".join(errors[:3]))
    return text


def trip_search_deck(range_sel, header):
    """benches/trip.spice's own search on this corner's cells, without its flag steps"""
    text = TRIP_DECK.read_text()
    if FLAG_STEP_MARK not in text or ".control" not in text:
        raise BenchError(f"{TRIP_DECK}: its search section is not where the bench expects it")
    search = core_probes(text[:text.index(FLAG_STEP_MARK)])
    lines = []
    for line in search.splitlines()[1:]:
        if line.startswith((".lib", ".include")):
            continue
        if line.startswith(".param range_sel="):
            line = f".param range_sel={range_sel}"
        lines.append(line)
    head = deck_head("Maytrip transistor trip search for the model bench", header)
    tail = ['echo "search_trip $trip"', 'echo "search_static $static"', 'echo "search_probes $probes"',
            ".endc", ".end", ""]
    return "\n".join(head + lines + tail)


def transistor_trip(folder, header, temperature, setting, range_sel):
    name = f"trip_{setting}_{tag(temperature)}"
    text = ngspice(folder, name, trip_search_deck(range_sel, header))
    found = re.findall(r"^search_trip\s+(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: the search printed no trip")
    return float(found[0])


def icarus(folder, name, top, sources, corner, plusargs=()):
    """Compile one model bench with the package at the corner and run it; its output"""
    build = folder / f"{name}.vvp"
    if not build.is_file():
        index = model_params.CORNERS.index(corner)
        done = subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.CORNER={index}", "-o", str(build)]
                              + [str(path) for path in sources], capture_output=True, text=True)
        (folder / f"{name}_compile.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or done.stderr.strip():
            build.unlink(missing_ok=True)
            raise BenchError(f"iverilog: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(build)] + list(plusargs), capture_output=True, text=True, timeout=120)
    suffix = "_".join(argument.lstrip("+").replace("=", "") for argument in plusargs)
    (folder / f"{name}_run{'_' + suffix if suffix else ''}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "failed" in done.stdout or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"{name}: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def model_trips(folder, package, corner, temperature):
    """The model's trip search in Icarus at one temperature"""
    output = icarus(folder, "model_search", "maytrip_detector_search",
                    [package, ROOT / "model/maytrip_detector_equations.sv", ROOT / "model/maytrip_detector.sv",
                     ROOT / "model/maytrip_detector_search.sv"],
                    corner, [f"+temp={temperature}"])
    trips = dict(re.findall(r"^(model_trip_1v[12]0|solved_trip_1v[12]0) (\S+)", output, re.MULTILINE))
    if len(trips) != 4:
        raise BenchError("model search printed no trips")
    return {name: float(value) for name, value in trips.items()}


def model_boost_ratio(folder, package, corner):
    """The model's boosted and plain wordline pulses in Icarus; WL over VDD on the boosted one"""
    output = icarus(folder, "model_pulse", "maytrip_wlboost_pulse",
                    [package, ROOT / "model/maytrip_wlboost.sv", ROOT / "model/maytrip_wlboost_pulse.sv"], corner)
    ratios = dict(re.findall(r"^model_(boost|plain)_ratio (\S+)", output, re.MULTILINE))
    if len(ratios) != 2:
        raise BenchError("model pulses printed no ratio")
    return float(ratios["boost"])


def boost_level(folder):
    """Boosted wordline level and its held rail, from the boost stage's block bench"""
    header = Path(environment("SIGNOFF_HEADER"))
    text = ngspice(folder, "boost", wrapper("Maytrip model, wordline boost", "benches/model_boost.spice", header))
    found = {name: re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE) for name in ("boost_rail", "boost_level")}
    if any(len(values) != 1 for values in found.values()):
        raise BenchError("boost: the bench printed no boosted level")
    (folder / "boost.log").write_text(f"rail {found['boost_rail'][0]}\nlevel {found['boost_level'][0]}\n")
    return float(found["boost_level"][0])


def characterise_temperature(folder, temperature, clocked):
    """Detect and compare block runs at one temperature, in a folder of their own, and the offset runs if clocked"""
    folder.mkdir(exist_ok=True)
    spice_init(folder)
    header = corner_header(folder, temperature)
    probed = probed_core(folder)
    ngspice(folder, "detect", wrapper("Maytrip model, detect stage", "benches/model_detect.spice", header))
    ngspice(folder, "compare", wrapper("Maytrip model, compare stage", "benches/model_compare.spice", header,
                                       includes=[probed]))
    if not clocked:
        return
    estimates = model_params.static_estimates(folder)
    for setting, range_sel in SETTINGS:
        held, switch = estimates[setting]
        params = [("range_sel", range_sel), ("rail", f"{held:.6f}"), ("switch_point", f"{switch:.6f}")]
        text = ngspice(folder, f"offset_{setting}_run",
                       wrapper("Maytrip model, clocked offset", "benches/model_offset.spice", header, params,
                               [probed]))
        probes = [line for line in text.splitlines() if line.startswith("probe ")]
        (folder / f"offset_{setting}.log").write_text(f"held {held:.6f}\n" + "\n".join(probes) + "\n")


def characterise(folder, corner):
    """Block benches at each fit temperature and the boost stage's, then the package"""
    # The clocked offset runs are made at the temperature nearest 27 C alone
    temperatures = fit_temperatures()
    clocked = min(temperatures, key=lambda temperature: abs(temperature - model_params.REFERENCE_TEMP))
    in_parallel([(characterise_temperature, folder / f"temp_{temperature}", temperature, temperature == clocked)
                 for temperature in temperatures])
    level = boost_level(folder)
    package = folder / "maytrip_detector_params.sv"
    try:
        run = f"model bench in {folder.resolve().relative_to(ROOT)}"
    except ValueError:
        run = f"model bench in {folder}"
    if os.environ.get("SIGNOFF_SEED"):
        run += f", mismatch seed {os.environ['SIGNOFF_SEED']}"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/model_params.py"), "--corner", f"{corner}={folder}",
                           "--run", f"{corner}={os.environ.get('MODEL_RUN_NAME', run)}", "--output", str(package)],
                          capture_output=True, text=True)
    (folder / "model_params.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(done.stderr.strip())
    print(done.stdout.strip(), flush=True)
    print(f"boost_wl_v = {level:.4f}")
    return package


def compare(folder, package, corner, temperatures):
    """The model's less the transistors' trips, in mV, by temperature and setting"""
    points = [(temperature, setting, range_sel) for temperature in temperatures for setting, range_sel in SETTINGS]
    transistors = in_parallel([(transistor_trip, folder, corner_header(folder, temperature), temperature, setting,
                                range_sel) for temperature, setting, range_sel in points])
    models = {temperature: model_trips(folder, package, corner, temperature) for temperature in temperatures}
    differences = {}
    for (temperature, setting, _), transistor in zip(points, transistors):
        model = models[temperature][f"model_trip_{setting}"]
        differences[temperature, setting] = (model - transistor) * 1000
        print(f"at {temperature} C, {setting[0]}.{setting[2:]} V setting: transistors {transistor:.4f} V, "
              f"model {model:.4f} V, difference {differences[temperature, setting]:+.2f} mV", flush=True)
    return differences


def in_parallel(calls):
    """Each (function, arguments...) on a pool of JOBS threads, each running one ngspice; the results in order"""
    with ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in calls]
        return [future.result() for future in futures]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        spice_init(folder)
        corner = environment("SIGNOFF_CORNER")
        if corner not in model_params.CORNERS:
            raise BenchError(f"corner {corner}: the model's package numbers only {', '.join(model_params.CORNERS)}")
        package = characterise(folder, corner)
        print(f"boost_ratio = {model_boost_ratio(folder, package, corner):.4f}")

        # Characterisation only, for the long records
        if os.environ.get("MODEL_CHARACTERISE_ONLY"):
            return 0

        # The trip rows' temperatures, then the held-out ones
        differences = compare(folder, package, corner, FIT_TEMPERATURES + HELD_OUT_TEMPERATURES)
        for (temperature, setting), difference in differences.items():
            if temperature in FIT_TEMPERATURES:
                print(f"difference_{setting}_mv = {difference:.2f}")
                print(f"error_{setting}_mv = {abs(difference):.2f}")
            else:
                print(f"heldout_difference_mv = {difference:.2f}")
                print(f"heldout_error_mv = {abs(difference):.2f}")
        print(f"model bench: {os.times().children_user:.0f} s of CPU", flush=True)
    except (BenchError, model_params.CharacterisationError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
