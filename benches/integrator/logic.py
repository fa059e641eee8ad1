# ----------------------------------------------------------------------------
# logic.py   transient truth-table bench of the logic region
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import harness  # noqa: E402
from mobstone import kit  # noqa: E402
from mobstone.integrator import sheets  # noqa: E402

REGION   = sheets.REGIONS["logic"]
SUBCKT   = REGION.cell
CODE     = sheets.CODE
CARRIES  = ("cup", "cdn")
PHASES   = ("p1", "p1e", "p2", "rst")

VDD      = 1.8
CORNER   = "tt"
TEMP     = 27.0
STEP     = 2e-9
EDGE     = 0.1e-9
SAMPLE   = 1.8e-9
TRAN     = 50e-12
LOAD     = 10e-15
HIGH     = 0.8 * VDD
LOW      = 0.2 * VDD

# Value captured by each register in each cycle. Every line rises and falls
# between captures, and cup and cdn take all four combinations.
CAPTURED = {
    "d1":  (0, 1, 0, 1, 1, 0),
    "d2":  (1, 0, 1, 1, 0, 0),
    "d3":  (0, 1, 1, 0, 0, 1),
    "d4":  (1, 1, 0, 0, 1, 0),
    "d5":  (0, 0, 1, 1, 0, 1),
    "d6":  (1, 0, 0, 1, 0, 1),
    "d7":  (0, 1, 0, 0, 1, 1),
    "cup": (1, 0, 1, 0, 0, 1),
    "cdn": (0, 1, 1, 0, 0, 0),
}
# rst is raised in these cycles, over the end of p1
RESETS = (0, 3)


BenchError = harness.BenchError


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def pattern(captured=CAPTURED, resets=RESETS):
    """Input levels of every step, each with a name for the report.

    A cycle is p1 with p1e, p1e falling, p1 falling, the data set up, p2
    rising, the data inverted while p2 is high, p2 falling, and the data
    set to the inverse of the next capture while p2 is low, so the data
    change right before every rising edge of p2. A closing p1 clears the
    carry registers of the last cycle.
    """
    lines = CODE + CARRIES
    if set(captured) != set(lines):
        raise BenchError(f"pattern: captured values for {sorted(captured)}, wanted {sorted(lines)}")
    cycles = {len(values) for values in captured.values()}
    if len(cycles) != 1:
        raise BenchError("pattern: the lines have captured values for different numbers of cycles")
    count = cycles.pop()
    steps = []
    data = {line: 1 - captured[line][0] for line in lines}

    def add(name, p1, p1e, p2, rst):
        steps.append((name, {"p1": p1, "p1e": p1e, "p2": p2, "rst": rst, **data}))

    for cycle in range(count + 1):
        reset = int(cycle in resets)
        add(f"c{cycle} p1 rises", 1, 1, 0, 0)
        add(f"c{cycle} p1e falls", 1, 0, 0, reset)
        add(f"c{cycle} p1 falls", 0, 0, 0, reset)
        if cycle == count:
            break
        data.update({line: captured[line][cycle] for line in lines})
        add(f"c{cycle} data set up", 0, 0, 0, 0)
        add(f"c{cycle} p2 rises", 0, 0, 1, 0)
        data.update({line: 1 - captured[line][cycle] for line in lines})
        add(f"c{cycle} data change in p2", 0, 0, 1, 0)
        add(f"c{cycle} p2 falls", 0, 0, 0, 0)
        following = cycle + 1 if cycle + 1 < count else cycle
        data.update({line: 1 - captured[line][following] for line in lines})
        add(f"c{cycle} data change after p2", 0, 0, 0, 0)
    return steps


# ----------------------------------------------------------------------------
# Expected levels
# ----------------------------------------------------------------------------

def invert(value):
    return None if value is None else 1 - value


def both(a, b):
    """AND with None for a level that is not known."""
    if a == 0 or b == 0:
        return 0
    if a is None or b is None:
        return None
    return 1


def expected(steps):
    """Output levels after every step, None where the register has not yet been set.

    The registers take d on the rising edge of p2 and clear while r is
    high, the carry registers and xrs on p1, the code registers never.
    """
    state = {line: None for line in CODE + CARRIES + ("cp",)}
    found, previous = [], None
    for name, levels in steps:
        levels = dict(levels)
        levels["cp"] = int(levels["cup"] or levels["cdn"])
        rising = previous is not None and levels["p2"] and not previous["p2"]
        for line in state:
            if rising:
                state[line] = levels[line]
            if line not in CODE and levels["p1"]:
                state[line] = 0
        outputs = {f"{phase}b": 1 - levels[phase] for phase in PHASES}
        for line in CODE:
            outputs[f"q{line}d"] = state[line]
            outputs[f"q{line}b"] = invert(state[line])
        outputs["qsd"], outputs["qsb"] = state["cp"], invert(state["cp"])
        for carry, enable in (("cup", "enup"), ("cdn", "endn")):
            outputs[enable] = both(levels["p2"], state[carry])
            outputs[f"{enable}b"] = invert(outputs[enable])
        found.append((name, outputs))
        previous = levels
    return found


def coverage(steps):
    """Set of (register, event) that the pattern puts each register through."""
    registers = {line: f"xr{line}" for line in CODE + CARRIES}
    registers["cp"] = "xrs"
    seen, previous = set(), None
    held = {line: None for line in registers}
    last = {line: None for line in registers}
    for _, levels in steps:
        levels = dict(levels)
        levels["cp"] = int(levels["cup"] or levels["cdn"])
        if previous is not None:
            rising = levels["p2"] and not previous["p2"]
            clearing = levels["p1"] and not previous["p1"]
            for line, register in registers.items():
                if levels[line] != previous[line]:
                    way = "rises" if levels[line] else "falls"
                    seen.add((register, f"d {way} while p2 is {'high' if levels['p2'] else 'low'}"))
                    last[line] = way
                if rising:
                    if last[line]:
                        seen.add((register, f"d {last[line]} before p2 rises"))
                    if held[line] is not None and held[line] != levels[line]:
                        seen.add((register, f"q {'rises' if levels[line] else 'falls'}"))
                    held[line], last[line] = levels[line], None
                if line not in CODE and clearing and held[line] and levels[line]:
                    seen.add((register, "cleared while d is high"))
                if line not in CODE and levels["p1"]:
                    held[line] = 0
        previous = levels
    return seen


# ----------------------------------------------------------------------------
# Expected pattern as a table
# ----------------------------------------------------------------------------

def write_table(path, rows, outputs):
    lines = ["step " + " ".join(outputs)]
    for index, (_, values) in enumerate(rows):
        lines.append(f"{index} " + " ".join("x" if values[name] is None else str(values[name]) for name in outputs))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, count):
    """[(step name, {output: level})] of a table written by write_table, with the pattern's step count."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such expected pattern")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "step":
        raise BenchError(f"{path}: no header line")
    outputs = lines[0][1:]
    missing = sorted(set(REGION.outputs) - set(outputs))
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:]):
        if len(fields) != len(outputs) + 1 or fields[0] != str(number) or \
                any(field not in ("0", "1", "x") for field in fields[1:]):
            raise BenchError(f"{path}: row {number + 1} is garbled")
        rows.append((f"step {number}", {name: None if field == "x" else int(field)
                                        for name, field in zip(outputs, fields[1:])}))
    if len(rows) != count:
        raise BenchError(f"{path}: {len(rows)} rows for a pattern of {count} steps")
    return rows


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def subckt_ports(path):
    """Port list of .subckt SUBCKT in the netlist, continuation lines joined."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == SUBCKT:
            ports = [field for field in fields[2:] if "=" not in field]
            missing = [port for port in REGION.ports if port not in ports]
            if missing:
                raise BenchError(f"{path}: {SUBCKT} has no port {', '.join(missing)}")
            return ports
    raise BenchError(f"{path}: no .subckt {SUBCKT}")


def pwl(values):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = index * STEP
            points += [(start, values[index - 1]), (start + EDGE, values[index])]
    return " ".join(f"{time:.4g} {level * VDD:g}" for time, level in points)


def deck(netlist, ports, steps, wave, header, corner=CORNER, temperature=TEMP):
    inputs = REGION.inputs
    lines = [f"* {SUBCKT} truth table, {corner} {temperature:g} C", header.rstrip("\n"),
             f".include {pathlib.Path(netlist).resolve()}",
             f"Vdd vdd 0 {VDD:g}", "Vss vss 0 0",
             f"Xlogic {' '.join(ports)} {SUBCKT}"]
    for name in inputs:
        lines.append(f"V{name} {name} 0 PWL({pwl([levels[name] for _, levels in steps])})")
    for name in REGION.outputs:
        lines.append(f"C{name} {name} 0 {LOAD:g}")
    stop = len(steps) * STEP
    lines += [f".tran {TRAN:g} {stop:g}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wave} " + " ".join(f"v({name})" for name in REGION.outputs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    harness.simulate(folder, "logic", text)


def read_wave(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    wanted = [f"v({name})" for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise BenchError(f"{path}: no samples")
    return header, rows


def value_at(rows, column, time):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            if after[0] == before[0]:
                return after[column]
            share = (time - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise BenchError(f"waveform ends before {time:.3g} s")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def level(voltage):
    if voltage >= HIGH:
        return 1
    if voltage <= LOW:
        return 0
    return None


def check(rows, wanted, header):
    """Mismatches (step, output, wanted, volts) of the sampled outputs against the wanted levels."""
    misses, checked = [], 0
    for index, (name, outputs) in enumerate(wanted):
        time = index * STEP + SAMPLE
        for output, value in outputs.items():
            if value is None:
                continue
            volts = value_at(rows, header.index(f"v({output})"), time)
            checked += 1
            if level(volts) != value:
                misses.append((f"{index} ({name})", output, value, volts))
    return misses, checked


def run(netlist, folder, table=None, corner=CORNER, temperature=TEMP):
    """Simulate the region and compare every sample; returns (mismatches, samples checked)."""
    ports = subckt_ports(netlist)
    steps = pattern()
    wanted = expected(steps) if table is None else read_table(table, len(steps))
    try:
        header = kit.header(corner, temperature, VDD)
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    folder = pathlib.Path(folder)
    wave = folder / "logic_wave.txt"
    if wave.exists():
        wave.unlink()
    simulate(folder, deck(netlist, ports, steps, wave.name, header, corner, temperature))
    header_names, rows = read_wave(wave, REGION.outputs)
    return check(rows, wanted, header_names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the logic region's outputs against its truth table.")
    parser.add_argument("netlist", nargs="?", help="netlist that holds .subckt integrator_logic")
    parser.add_argument("--out", default="build/logic_bench", help="run folder")
    parser.add_argument("--expected", help="table of expected levels in place of the model's")
    parser.add_argument("--write-expected", help="write the model's table to this path and stop")
    parser.add_argument("--corner", default=CORNER, help="section of the kit's combined library")
    parser.add_argument("--temp", type=float, default=TEMP, help="temperature, C")
    options = parser.parse_args(argv)
    if options.write_expected:
        write_table(options.write_expected, expected(pattern()), REGION.outputs)
        return 0
    if not options.netlist:
        parser.error("a netlist is needed")
    try:
        misses, checked = run(options.netlist, options.out, options.expected, options.corner, options.temp)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2
    for step, output, value, volts in misses:
        print(f"  step {step}: {output} is {volts:.3f} V, wanted {value}")
    verdict = "FAIL" if misses else "PASS"
    print(f"{verdict}  {checked} samples of {len(REGION.outputs)} outputs, {len(misses)} wrong, "
          f"{options.corner} {options.temp:g} C, {options.netlist}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
