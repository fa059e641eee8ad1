# ----------------------------------------------------------------------------
# harness.py   bench network of the integrator
# ----------------------------------------------------------------------------

import cmath
import dataclasses
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mobstone.integrator import probe, sheets  # noqa: E402

SUBCKT  = "integrator"
OTA     = "xota"
CMFB    = f"{OTA}_cmfb"
MOVED   = {"vgp": "gatep", "vgn": "gaten", CMFB: "gatecm"}
EXPOSED = ("vgp", "vgn", CMFB)

VCMO    = 0.9
VCMI    = 0.3
VCM_IN  = 0.9
VREFP   = 1.3
VREFN   = 0.5
IBIAS   = 20e-6
LOAD    = 0.5e-12
L_LOOP  = 1e9
# DC resistance of the held common-mode copy, ohm
R_HOLD  = 100e3
# Clocked runs start in reset, which sets the virtual grounds and outputs.
# The CMFB node alone needs a DC path at the operating point. It gets one
# through a bench switch that opens right after the start, because an
# inductor big enough to stay open for microseconds costs three times the
# Newton iterations.
RELEASE = 0.5e-9
PULL    = 1e3
CODE    = tuple(f"d{index}" for index in range(1, 8))
LOGIC   = ("p1", "p1e", "p2", *CODE, "cup", "cdn", "rst")

# Inner nets that the benches probe or edit. A layout labels each in its top
# cell under this name, because extraction renames every unlabelled net.
MASTERS = tuple(f"xr{line}_m" for line in (*CODE, "cup", "cdn")) + ("xrs_m",)
BOTTOMS = tuple(f"b{line}{half}" for line in range(1, 8) for half in ("p", "n"))
LABELLED = ("vgp", "vgn", CMFB, "qup", "qdn", *MASTERS, *BOTTOMS)

# Bench nets of the integrator's ports, the probe ports included
PORTS = {
    "vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
    "vcmi": "vcmi", "vcmo": "vcmo", "vrefp": "vrefp", "vrefn": "vrefn", "ibias": "ibias",
    **{name: name for name in LOGIC},
    "gatep": "gatep", "gaten": "gaten", "gatecm": "gatecm",
    "vgp": "vgp", "vgn": "vgn", CMFB: "cmfb",
}

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"no such file|could not find|unknown subckt|unable to find definition",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    corner: str
    vdd: float


@dataclasses.dataclass(frozen=True)
class Loop:
    """A loop broken at one node (common mode) or at a pair of nodes (differential)."""
    name: str
    nodes: tuple
    probes: tuple

    @property
    def signs(self):
        return (1, -1) if len(self.nodes) == 2 else (1,)


DIFFERENTIAL = Loop("dm", ("vgp", "vgn"), ("gatep", "gaten"))
COMMON       = Loop("cm", ("cmfb",), ("gatecm",))
LOOPS        = (DIFFERENTIAL, COMMON)


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def setting():
    """Run setting from the SIGNOFF_* variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")

    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']} is not a number") from None
    return Setting(header, netlist, folder, os.environ.get("SIGNOFF_CORNER", "hand"), vdd)


def probed_netlist(run):
    """Write the flattened integrator with the OTA's pair and sink gates on probe ports."""
    text = run.netlist.read_text()
    try:
        flat = probe.flatten(text, SUBCKT, sheets.SUBCKTS)
        edited, moved = probe.move_gates(flat, SUBCKT, MOVED, EXPOSED)
        ports = probe.subckt_ports(edited, SUBCKT)
    except probe.NetlistError as error:
        raise BenchError(f"{run.netlist}: {error}") from None

    names = [port.lower() for port in ports]
    unknown = [port for port in ports if port.lower() not in PORTS]
    if unknown:
        raise BenchError(f"{run.netlist}: unknown ports of {SUBCKT}: {' '.join(unknown)}")
    missing = [port for port in PORTS if port not in names]
    if missing:
        raise BenchError(f"{run.netlist}: {SUBCKT} lacks the ports {' '.join(missing)}")
    path = run.folder / "integrator_probed.spice"
    path.write_text(edited)
    return path, ports, moved


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def instance(ports):
    return element("Xdut", *(PORTS[port.lower()] for port in ports), SUBCKT)


def element(name, *fields):
    return f"{name:<6} " + " ".join(f"{field:<7}" for field in fields).rstrip()


def held(vdd, code=(0,) * 7, carry=0, differential=0.0):
    """Sources of the held integrating phase: p2 asserted, the rest deasserted."""
    drive = {name: "0" for name in LOGIC}
    drive["p2"] = f"{vdd:g}"
    for line, bit in zip(CODE, code):
        drive[line] = f"{vdd:g}" if bit else "0"
    if carry:
        drive["cup" if carry > 0 else "cdn"] = f"{vdd:g}"
    drive["inp"] = f"{VCM_IN + differential / 2:.9g}"
    drive["inn"] = f"{VCM_IN - differential / 2:.9g}"
    return drive


def supplies(vdd, drive):
    """Supply, references, bias, and the drive of every input (net -> source text)."""
    missing = [name for name in (*LOGIC, "inp", "inn") if name not in drive]
    if missing:
        raise BenchError(f"no drive for {' '.join(missing)}")
    lines = [
        element("Vdd", "vdd", "0", f"{vdd:g}"),
        element("Vcmi", "vcmi", "0", f"{VCMI:g}"),
        element("Vcmo", "vcmo", "0", f"{VCMO:g}"),
        element("Vrefp", "vrefp", "0", f"{VREFP:g}"),
        element("Vrefn", "vrefn", "0", f"{VREFN:g}"),
        element("Ibias", "vdd", "ibias", f"{IBIAS:g}"),
    ]
    for name in ("inp", "inn", *LOGIC):
        lines.append(element(f"V{name}", name, "0", drive[name]))
    return lines


def network(clocked=False):
    """Next-stage load and the DC loops: inductive when held, switched when clocked."""
    lines = []
    for side, virtual, opposite, output in (("p", "vgp", "outn", "outp"), ("n", "vgn", "outp", "outn")):
        lines += [f"* half {side}", element(f"Cl{side}", output, "0", f"{LOAD:g}")]
        if not clocked:
            lines += [element(f"Ll{side}", opposite, f"dc{side}", f"{L_LOOP:g}"),
                      element(f"Vl{side}", f"dc{side}", virtual, f"{VCMO - VCMI:g}")]

    # A copy of the held common mode leaves the differential output to the
    # OTA, where a loop to each output with a fixed source would tie outp to
    # outn at DC. The copy is built from linear sources, because a
    # behavioural source on v(ibias) stops the transient at its first time
    # point.
    lines += [
        "* CMFB node",
        element("Ecmp", "cmhalf", "0", "outp", "0", "0.5"),
        element("Ecmn", "cmmean", "cmhalf", "outn", "0", "0.5"),
        element("Ecm", "cmhold", "cmmean", "ibias", "vcmo", "1"),
    ]
    if clocked:
        lines += [
            element("Vhold", "hold", "0", f"pwl(0 1 {RELEASE:g} 1 {2 * RELEASE:g} 0)"),
            element("Scm", "cmhold", "cmfb", "hold", "0", "dcloop"),
            ".model dcloop sw vt=0.5 vh=0 ron=1 roff=1e15",
        ]
    else:
        # The copy follows v(ibias), so an ideal hold could sink the bias
        # current through the CMFB switches of p1 and keep ibias and cmfb
        # below ground, a second operating point that ngspice reached at
        # ss_hot with the OTA's extracted netlist. The resistor leaves the
        # copy no current to hold it with.
        lines += [element("Lcm", "cmhold", "cmloop", f"{L_LOOP:g}"),
                  element("Rcm", "cmloop", "cmfb", f"{R_HOLD:g}")]
    return lines


def probes(loops):
    """Zero-volt probe sources and idle current injections of each loop."""
    lines = []
    for loop in loops:
        for index, (node, gate) in enumerate(zip(loop.nodes, loop.probes)):
            lines += [
                element(f"Vt{loop.name}{index}", gate, node, "dc 0 ac 0"),
                element(f"It{loop.name}{index}", "0", node, "dc 0 ac 0"),
            ]
    return lines


def initial(source):
    """Value at t = 0 of a constant or pwl(...) source text."""
    fields = source.replace("(", " ").replace(")", " ").split()
    try:
        if fields[0].lower() == "pwl":
            return float(fields[2])
        return float(fields[0])
    except (IndexError, ValueError):
        raise BenchError(f"cannot read the starting value of {source!r}") from None


def registers(path, drive, clocked=False):
    """Starting state of the flip-flops' master latches, which hold it while p2 is high.

    A nodeset alone can let the operating point settle in the other state
    of a latch, and a carry register left at one closes S1 and S3 together,
    which ties the virtual grounds through C4's top plate. A clocked run
    therefore holds each master node with .ic while its operating point is
    found. A held run has no such step, and a nodeset is dropped when the
    operating point needs gmin stepping (tt_hot and ff_hot), so each master
    node gets a 1 kohm pull to its level in the netlist. The pull outdrives
    the latch's feedback and fixes the code of the held phase.
    """
    text = path.read_text()
    lowered = text.lower()
    lines = []
    pulls = []
    present = max(initial(drive["cup"]), initial(drive["cdn"]))
    masters = [(f"xr{line}_m", initial(drive[line]), line) for line in (*CODE, "cup", "cdn")]
    masters.append(("xrs_m", present, "present"))
    for node, level, line in masters:
        if f" {node} " not in lowered:
            raise BenchError(f"{path.name}: no master node {node}")
        lines.append(f".nodeset v(xdut.{node})={level:g}")
        if clocked:
            lines.append(f".ic v(xdut.{node})={level:g}")
        else:
            pulls.append(f"rpull_{line} {node} {'vdd' if level > 0 else 'vss'} {PULL:g}")
    if pulls:
        ends = lowered.rfind("\n.ends")
        if ends < 0:
            raise BenchError(f"{path.name}: no .ends")
        path.write_text(text[:ends + 1] + "\n".join(pulls) + text[ends:])
    return lines


def circuit(run, drive=None, clocked=False):
    """Lines of the integrator with its bench network, and the probed netlist's path."""
    drive = drive or held(run.vdd)
    path, ports, _ = probed_netlist(run)
    lines = [
        f".include {run.header}",
        f".include {path}",
        "",
        *supplies(run.vdd, drive),
        instance(ports),
        *network(clocked),
        *probes(LOOPS),
        *registers(path, drive, clocked),
    ]
    return lines, path


def deck(title, run_lines, control):
    return "\n".join([f"* {title}", *run_lines, ".control", *control, ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Double injection
# ----------------------------------------------------------------------------

def injection_control(loops, start, stop, points, prefix):
    """Control lines for the voltage and the current run of each loop."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for loop in loops:
        for kind, element in (("v", "Vt"), ("i", "It")):
            names = [f"{element}{loop.name}{index}" for index in range(len(loop.nodes))]
            for name, sign in zip(names, loop.signs):
                lines += [f"alter {name} acmag = {1 / len(loop.nodes):g}",
                          f"alter {name} acphase = {0 if sign > 0 else 180}"]
            lines.append(f"ac dec {points} {start:g} {stop:g}")
            vectors = [f"v({node})" for node in loop.nodes + loop.probes]
            vectors += [f"i(vt{loop.name}{index})" for index in range(len(loop.nodes))]
            vectors += ["v(outp)", "v(outn)"]
            lines.append(f"wrdata {prefix}_{loop.name}_{kind}.txt {' '.join(vectors)}")
            lines += [f"alter {name} acmag = 0" for name in names]
    return lines


def read_complex(path):
    """Scale and complex vectors of a wrdata file written with wr_singlescale."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2 or (len(rows[0]) - 1) % 2:
        raise BenchError(f"{path.name}: unexpected layout")
    names = rows[0]
    scale = []
    vectors = {names[column]: [] for column in range(1, len(names), 2)}
    for row in rows[1:]:
        values = [float(value) for value in row]
        scale.append(values[0])
        for column in range(1, len(names), 2):
            vectors[names[column]].append(complex(values[column], values[column + 1]))
    return scale, vectors


def combine(vectors, names, signs):
    return [sum(sign * vectors[name][index] for name, sign in zip(names, signs))
            for index in range(len(vectors[names[0]]))]


def return_ratio(v_probe, i_probe, v_node):
    """Return ratio by double injection.

    v_probe and i_probe are the probe-port voltage and the current into the
    gates of the voltage run (unit source, probe side positive), v_node the
    node voltage of the current run (unit injection).
    """
    ratios = []
    for v_y, i_y, v_2 in zip(v_probe, i_probe, v_node):
        impedance = v_2 / v_y
        admittance = i_y / v_y
        product = impedance * admittance
        ratios.append((1 / v_y - 1 - product) / (1 + product))
    return ratios


@dataclasses.dataclass
class LoopResult:
    frequency: list
    ratio: list
    gain: list


def measure_loop(folder, loop, prefix):
    """Return ratio of loop and the OTA gain of its voltage run."""
    frequency, voltage_run = read_complex(folder / f"{prefix}_{loop.name}_v.txt")
    _, current_run = read_complex(folder / f"{prefix}_{loop.name}_i.txt")
    probe_nets = [f"v({name})" for name in loop.probes]
    currents = [f"i(vt{loop.name}{index})" for index in range(len(loop.nodes))]

    v_probe = combine(voltage_run, probe_nets, loop.signs)
    # i(V) runs from the probe port into the source, so the gates take its negative
    i_probe = [-value for value in combine(voltage_run, currents, loop.signs)]
    v_node = combine(current_run, [f"v({name})" for name in loop.nodes], loop.signs)
    output = combine(voltage_run, ["v(outp)", "v(outn)"], (1, -1))
    gain = [out / v for out, v in zip(output, v_probe)]
    return LoopResult(frequency, return_ratio(v_probe, i_probe, v_node), gain)


def db(value):
    return 20 * math.log10(abs(value))


def phases(values):
    """Unwrapped phase in degrees."""
    unwrapped = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if unwrapped:
            phase += 360 * round((unwrapped[-1] - phase) / 360)
        unwrapped.append(phase)
    return unwrapped


def crossing(frequency, ratio):
    """(frequency, phase in degrees) where |T| first falls through 1, or None."""
    magnitude = [db(value) for value in ratio]
    phase = phases(ratio)
    for index in range(1, len(ratio)):
        if magnitude[index - 1] >= 0 > magnitude[index]:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            at = 10 ** (low + fraction * (high - low))
            return at, phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return None


def value_at(frequency, values, at):
    """values interpolated at frequency at, on a log frequency axis."""
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= at <= frequency[index]:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            fraction = (math.log10(at) - low) / (high - low)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise BenchError(f"{at:g} Hz lies outside the analysis")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in folder, raise BenchError when ngspice fails."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None

    output = (log.read_text(errors="replace") if log.is_file() else "") + result.stdout + result.stderr
    failure = FAILURE.search(output)
    if result.returncode != 0 or failure:
        reason = failure.group().strip() if failure else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log}")
    return output


def read_values(path):
    """name value pairs of a file, one a line."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
    return values


def report(figures):
    for name, value in figures.items():
        if value is not None and math.isfinite(value):
            print(f"{name} = {value:.6g}")


def uncommented(path):
    """Text of a netlist without its comment lines, which name the bench that it was written for."""
    return "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("*"))


def shared(run, variant, body):
    """Figures of body(run), simulated once for every bench of a sign-off run that asks for them.

    signoff gives each bench and corner a folder spec/BENCH/POINT, emptied
    at the start of each run, and runs the benches side by side. Benches
    that print figures of one transient (settling and the supply current)
    take a lock on spec/shared/VARIANT_POINT_KEY: the first simulates, the
    others read its figures. The key covers the netlist and the header but
    their comments, so no two circuits, corners or samples share. Outside
    such a folder body runs alone.
    """
    spec = run.folder.parent.parent
    if spec.name != "spec":
        return body(run)
    key = hashlib.sha256("\0".join(uncommented(path) for path in (run.netlist, run.header)).encode()).hexdigest()[:16]
    place = spec / "shared" / f"{variant}_{run.folder.name}_{key}"
    place.mkdir(parents=True, exist_ok=True)
    result = place / "figures.json"
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            origin = pathlib.Path((place / "origin").read_text().strip())
            print(f"note: figures of the run in {origin}", file=sys.stderr)
            # the run's files, so that each bench's folder holds its waves
            for path in origin.iterdir():
                if path.is_file() and not (run.folder / path.name).exists():
                    (run.folder / path.name).symlink_to(path)
            return json.loads(result.read_text())
        figures = body(run)
        (place / "origin").write_text(f"{run.folder}\n")
        partial = place / "figures.json.part"
        partial.write_text(json.dumps(figures))
        partial.replace(result)
    return figures


def main(body):
    """Run body(setting) and print its figures, exit 1 on any failure."""
    try:
        figures = body(setting())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


# ----------------------------------------------------------------------------
# Clocked runs
# ----------------------------------------------------------------------------

PERIOD     = 50e-9
GAP        = 1e-9
EARLY      = 0.5e-9
EDGE       = 0.1e-9
HIGH       = PERIOD / 2 - EDGE - GAP
# Code, carry and input change in the middle of the p1 ahead of their p2
SETUP      = 12e-9


@dataclasses.dataclass(frozen=True)
class Sample:
    """What the p2 of one period integrates, and how long that p2 is held."""
    code: tuple = (0,) * 7
    carry: int = 0
    differential: float = 0.0
    reset: bool = False
    hold: float = HIGH


@dataclasses.dataclass(frozen=True)
class Period:
    start: float
    p2_fall: float
    p1_rise: float
    p1e_fall: float
    p1_fall: float
    setup: float


def timeline(samples):
    """Edges of each period. Period k opens with the p2 of samples[k], and its p1
    samples the input and sets up the code of samples[k + 1]."""
    periods = []
    start = 0.0
    for sample in samples:
        p2_fall = start + sample.hold
        p1_rise = p2_fall + EDGE + GAP
        p1_fall = p1_rise + HIGH
        periods.append(Period(start, p2_fall, p1_rise, p1_fall - EARLY, p1_fall, p1_rise + SETUP))
        start = p1_fall + EDGE + GAP
    return periods


def pwl(points):
    """pwl() text of (time, value) steps, each taken in EDGE."""
    text = []
    level = points[0][1]
    text.append(f"0 {level:.9g}")
    for time, value in points[1:]:
        if value == level:
            continue
        text.append(f"{time:.9g} {level:.9g} {time + EDGE:.9g} {value:.9g}")
        level = value
    return "pwl(" + " ".join(text) + ")"


def clocked(vdd, samples):
    """Drive of every input for a run of samples, and the periods' edges.

    The run opens in the p2 of samples[0], whose code and carry the
    registers hold from the operating point. A sample with reset keeps rst
    asserted through its p2 and releases it in the middle of the next p1.
    """
    if not samples:
        raise BenchError("no samples to run")
    periods = timeline(samples)
    high = lambda flag: vdd if flag else 0.0

    p2 = [(0.0, vdd)]
    p1 = [(0.0, 0.0)]
    p1e = [(0.0, 0.0)]
    for period in periods:
        p2 += [(period.start, vdd), (period.p2_fall, 0.0)]
        p1 += [(period.p1_rise, vdd), (period.p1_fall, 0.0)]
        p1e += [(period.p1_rise, vdd), (period.p1e_fall, 0.0)]

    first = samples[0]
    rst = [(0.0, high(first.reset))]
    lines = {line: [(0.0, high(first.code[index]))] for index, line in enumerate(CODE)}
    lines["cup"] = [(0.0, high(first.carry > 0))]
    lines["cdn"] = [(0.0, high(first.carry < 0))]
    inputs = [(0.0, first.differential)]
    for period, sample, following in zip(periods, samples, samples[1:] + samples[-1:]):
        for index, line in enumerate(CODE):
            lines[line].append((period.setup, high(following.code[index])))
        lines["cup"].append((period.setup, high(following.carry > 0)))
        lines["cdn"].append((period.setup, high(following.carry < 0)))
        rst.append((period.setup, high(sample.reset and following.reset)))
        # The input is sampled in this p1, so it moves during the p2 before it
        inputs.append((period.start + 2e-9, following.differential))

    drive = {"p1": pwl(p1), "p1e": pwl(p1e), "p2": pwl(p2), "rst": pwl(rst)}
    drive.update({name: pwl(points) for name, points in lines.items()})
    drive["inp"] = pwl([(time, VCM_IN + value / 2) for time, value in inputs])
    drive["inn"] = pwl([(time, VCM_IN - value / 2) for time, value in inputs])
    return drive, periods


def read_wave(path):
    """(time, values) rows of a wrdata file written with wr_singlescale."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0][0].isdigit():
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}: not finite: {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path.name}: no waveform")
    return rows


def value_at_time(rows, column, time):
    """Linear interpolation of one column at time."""
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            if after[0] == before[0]:
                return after[column]
            fraction = (time - before[0]) / (after[0] - before[0])
            return before[column] + fraction * (after[column] - before[column])
    raise BenchError(f"{time:g} s lies outside the run")
