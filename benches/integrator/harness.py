# ----------------------------------------------------------------------------
# harness.py   integrating-phase network of the OTA benches
# ----------------------------------------------------------------------------

import cmath
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mobstone.integrator import probe  # noqa: E402

SUBCKT  = "ota"
MOVED   = {"inp": "gatep", "inn": "gaten", "cmfb": "gatecm"}
EXPOSED = ("cmfb",)

VCMO    = 0.9
VCMI    = 0.3
IBIAS   = 20e-6
L_LOOP  = 1e9

# Bench nets of the OTA's ports, the probe ports included
PORTS = {
    "vdd":    "vdd",
    "vss":    "0",
    "inp":    "vgp",
    "inn":    "vgn",
    "outp":   "outp",
    "outn":   "outn",
    "vcmo":   "vcmo",
    "ibias":  "ibias",
    "p1":     "p1",
    "p2":     "p2",
    "gatep":  "gatep",
    "gaten":  "gaten",
    "gatecm": "gatecm",
    "cmfb":   "cmfb",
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
    """Write the OTA with its pair and sink gates on probe ports, return its path."""
    text = run.netlist.read_text()
    try:
        edited, moved = probe.move_gates(text, SUBCKT, MOVED, EXPOSED)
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
    path = run.folder / "ota_probed.spice"
    path.write_text(edited)
    return path, ports, moved


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def instance(ports):
    return element("Xota", *(PORTS[port.lower()] for port in ports), SUBCKT)


def supplies(vdd, clocks=None):
    """Supply, bias and phases. Without clocks the integrating phase is held."""
    if clocks is None:
        clocks = (element("Vp1", "p1", "0", "0"), element("Vp2", "p2", "0", f"{vdd:g}"))
    return [
        element("Vdd", "vdd", "0", f"{vdd:g}"),
        element("Vcmo", "vcmo", "0", f"{VCMO:g}"),
        element("Ibias", "vdd", "ibias", f"{IBIAS:g}"),
        *clocks,
    ]


def element(name, *fields):
    return f"{name:<7}" + " ".join(f"{field:<7}" for field in fields).rstrip()


def network(inductance=L_LOOP):
    """Capacitors of the integrating phase and the inductive DC loops."""
    lines = []
    for side, virtual, opposite, output in (("p", "vgp", "outn", "outp"), ("n", "vgn", "outp", "outn")):
        lines += [
            f"* half {side}",
            element(f"Cs{side}", virtual, "0", "1p"),
            element(f"C24{side}", virtual, "0", "1.0p"),
            element(f"Cvw{side}", virtual, "0", "0.05p"),
            element(f"CF{side}", virtual, opposite, "2p"),
            element(f"Cl{side}", output, "0", "0.5p"),
            element(f"Cow{side}", output, "0", "0.05p"),
            element(f"Ll{side}", opposite, f"dc{side}", f"{inductance:g}"),
            element(f"Vl{side}", f"dc{side}", virtual, f"{VCMO - VCMI:g}"),
        ]

    # One inductor from a copy of the held common mode leaves the
    # differential output to the OTA, where an inductor to each output with
    # a fixed source would tie outp to outn at DC. The copy is built from
    # linear sources, because a behavioural source on v(ibias) stops the
    # transient at its first time point.
    lines += [
        "* CMFB node",
        element("Ecmp", "cmhalf", "0", "outp", "0", "0.5"),
        element("Ecmn", "cmmean", "cmhalf", "outn", "0", "0.5"),
        element("Ecm", "cmhold", "cmmean", "ibias", "vcmo", "1"),
        element("Lcm", "cmhold", "cmfb", f"{inductance:g}"),
    ]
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


def circuit(run, clocks=None, inductance=L_LOOP):
    """Lines of the OTA in its integrating-phase network, and the probed netlist's path."""
    path, ports, _ = probed_netlist(run)
    lines = [
        f".include {run.header}",
        f".include {path}",
        "",
        *supplies(run.vdd, clocks),
        instance(ports),
        *network(inductance),
        *probes(LOOPS),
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


def main(body):
    """Run body(setting) and print its figures, exit 1 on any failure."""
    try:
        figures = body(setting())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
