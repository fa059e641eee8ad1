# ----------------------------------------------------------------------------
# sheets.py   xschem sheets of the integrator and its flip-flop
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import os
import pathlib
import re
import sys

from mobstone.integrator import sizing

ROOT    = pathlib.Path(__file__).resolve().parents[2]
FOLDER  = ROOT / "cells" / "integrator"
KIT     = pathlib.Path("sky130A/libs.tech/xschem")
VERSION = "v {xschem version=3.4.7 file_version=1.2"
ORIGIN  = "python -m mobstone.integrator.sheets"

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.MULTILINE)

COLUMN  = 300
ROW     = 240
PER_ROW = 8
SECTION = 120

UNITS = sizing.UNITS["C2"]
REFERENCE = {"vrefp": "high", "vrefn": "low"}
CODE  = tuple(f"d{index}" for index in range(1, UNITS + 1))


@dataclasses.dataclass
class Part:
    symbol: str
    name: str
    pins: dict
    properties: dict = dataclasses.field(default_factory=dict)
    region: str = ""


@dataclasses.dataclass
class Sheet:
    name: str
    about: str
    inputs: tuple
    outputs: tuple
    supplies: tuple = ("vdd", "vss")
    order: tuple = ()
    inouts: tuple = ()
    sections: list = dataclasses.field(default_factory=list)

    def section(self, title):
        self.sections.append((title, []))
        return self.sections[-1][1]

    @property
    def ports(self):
        return self.order or self.supplies + self.inputs + self.outputs + self.inouts


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def transistor(kind, name, drain, gate, source, width, length=sizing.SWITCH_LENGTH):
    body = "vss" if kind.startswith("nfet") else "vdd"
    return Part(f"sky130_fd_pr/{kind}.sym", name, {"D": drain, "G": gate, "S": source, "B": body},
                {"W": f"{width:g}", "L": f"{length:g}", "nf": "1", "mult": "1",
                 "model": kind, "spiceprefix": '""'})


def switch(name, a, b, enable, disable, size):
    """CMOS switch between a and b, closed while enable is high."""
    n_width, p_width = sizing.SWITCHES[size]
    if size in sizing.LOW_THRESHOLD:
        n_kind, p_kind = "nfet_01v8_lvt", "pfet_01v8_lvt"
        n_length, p_length = (sizing.LOW_THRESHOLD_LENGTH[kind] for kind in (n_kind, p_kind))
    else:
        n_kind, p_kind = "nfet_01v8", "pfet_01v8"
        n_length = p_length = sizing.SWITCH_LENGTH
    return in_region("switches", [transistor(n_kind, f"X{name}N", a, enable, b, n_width, n_length),
                                  transistor(p_kind, f"X{name}P", b, disable, a, p_width, p_length)])


def in_region(region, parts):
    for part in parts:
        part.region = region
    return parts


def inverter(name, a, y, size):
    n_width, p_width = sizing.GATES[size]
    return in_region("logic", [transistor("nfet_01v8", f"X{name}N", y, a, "vss", n_width),
                               transistor("pfet_01v8", f"X{name}P", y, a, "vdd", p_width)])


def nand(name, a, b, y, size):
    n_width, p_width = sizing.GATES[size]
    middle = f"{name.lower()}_m"
    return in_region("logic", [transistor("nfet_01v8", f"X{name}NA", y, a, middle, n_width),
                               transistor("nfet_01v8", f"X{name}NB", middle, b, "vss", n_width),
                               transistor("pfet_01v8", f"X{name}PA", y, a, "vdd", p_width),
                               transistor("pfet_01v8", f"X{name}PB", y, b, "vdd", p_width)])


def nor(name, a, b, y, size):
    n_width, p_width = sizing.GATES[size]
    middle = f"{name.lower()}_m"
    return in_region("logic", [transistor("nfet_01v8", f"X{name}NA", y, a, "vss", n_width),
                               transistor("nfet_01v8", f"X{name}NB", y, b, "vss", n_width),
                               transistor("pfet_01v8", f"X{name}PA", middle, a, "vdd", p_width),
                               transistor("pfet_01v8", f"X{name}PB", y, b, middle, p_width)])


def capacitor(name, top, bottom, units, side):
    return Part("sky130_fd_pr/cap_mim_m3_1.sym", name, {"c0": top, "c1": bottom},
                {"W": f"{side:g}", "L": f"{side:g}", "MF": str(units),
                 "model": "cap_mim_m3_1", "spiceprefix": '""'}, "caps")


def gate_switch(name, a, b, enable, disable):
    """Transmission gate of the flip-flop."""
    n_width, p_width = sizing.GATES["flip_flop"]
    return [transistor("nfet_01v8", f"X{name}N", a, enable, b, n_width),
            transistor("pfet_01v8", f"X{name}P", b, disable, a, p_width)]


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

def flip_flop():
    """Rising-edge master-slave flip-flop with an asynchronous clear on r."""
    sheet = Sheet("dffr", "rising-edge flip-flop with asynchronous clear",
                  inputs=("d", "ck", "r"), outputs=("q",))

    parts = sheet.section("Local clocks")
    parts += inverter("CK1", "ck", "ckb", "flip_flop")
    parts += inverter("CK2", "ckb", "ckd", "flip_flop")

    parts = sheet.section("Master, open while ck is low")
    parts += gate_switch("TM", "d", "m", "ckb", "ckd")
    parts += inverter("IM", "m", "mb", "flip_flop")
    parts += inverter("FM", "mb", "mf", "flip_flop")
    parts += gate_switch("KM", "mf", "m", "ckd", "ckb")

    # The clear acts on the slave loop only: r is p1, during which ck (p2)
    # is low, so the cleared state is held when r falls.
    parts = sheet.section("Slave, open while ck is high")
    parts += gate_switch("TS", "mb", "s", "ckd", "ckb")
    # Its series pfets are doubled, so q rises as fast as it falls
    parts += nor("NS", "s", "r", "q", "slave_nor")
    parts += inverter("FS", "q", "sf", "flip_flop")
    parts += gate_switch("KS", "sf", "s", "ckb", "ckd")
    return sheet


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------

def flat_integrator():
    """Every part of the integrator in one sheet, each tagged with its region."""
    sheet = Sheet("integrator", "first integrator with DAC1, C4 and registers",
                  inputs=("inp", "inn", "vcmi", "vcmo", "vrefp", "vrefn", "ibias",
                          "p1", "p1e", "p2") + CODE + ("cup", "cdn", "rst"),
                  outputs=("outp", "outn"),
                  order=("vdd", "vss", "inp", "inn", "outp", "outn", "vcmi", "vcmo", "vrefp", "vrefn", "ibias",
                         "p1", "p1e", "p2") + CODE + ("cup", "cdn", "rst"))
    side, _ = sizing.unit_capacitor()
    units = sizing.UNITS

    parts = sheet.section("OTA")
    parts.append(Part("ota.sym", "xota", {"vdd": "vdd", "vss": "vss", "inp": "vgp", "inn": "vgn",
                                          "outp": "outp", "outn": "outn", "vcmo": "vcmo",
                                          "ibias": "ibias", "p1": "p1", "p2": "p2"}, region="ota"))

    parts = sheet.section("Phase complements")
    for phase in ("p1", "p1e", "p2", "rst"):
        parts += inverter(f"I{phase.upper()}", phase, f"{phase}b", "phase")

    parts = sheet.section("Registers of the code and the carry, rising edge of p2")
    for line in CODE:
        parts.append(Part("dffr.sym", f"xr{line}", {"vdd": "vdd", "vss": "vss", "d": line, "ck": "p2",
                                                    "r": "vss", "q": f"q{line}"}, region="logic"))
    # Carry registers clear in p1, so the p2 enables never carry an old carry
    for carry in ("up", "dn"):
        parts.append(Part("dffr.sym", f"xrc{carry}", {"vdd": "vdd", "vss": "vss", "d": f"c{carry}",
                                                      "ck": "p2", "r": "p1", "q": f"q{carry}"}, region="logic"))

    parts = sheet.section("Carry enables")
    parts += inverter("IUB", "qup", "qupb", "logic")
    parts += inverter("IDB", "qdn", "qdnb", "logic")
    parts += nor("NUP", "p2b", "qupb", "enup", "carry")
    parts += inverter("IUP", "enup", "enupb", "carry")
    parts += nor("NDN", "p2b", "qdnb", "endn", "carry")
    parts += inverter("IDN", "endn", "endnb", "carry")

    # C4's bottoms move on a line of their own, a register of the carry's
    # presence and three inverters like a code line, scaled up to C4's eight
    # units, so that C4's packet of a wrap arrives with DAC1's. The
    # presence is decoded in p1, ahead of the register.
    parts = sheet.section("Carry present, registered like a code line")
    parts += nor("NCP", "cup", "cdn", "cpb", "logic")
    parts += inverter("ICP", "cpb", "cp", "logic")
    parts.append(Part("dffr.sym", "xrs", {"vdd": "vdd", "vss": "vss", "d": "cp", "ck": "p2",
                                          "r": "p1", "q": "qs"}, region="logic"))
    parts += inverter("IQS", "qs", "qsi", "carry_first")
    parts += inverter("BQS", "qsi", "qsd", "carry_line")
    parts += inverter("CQS", "qsd", "qsb", "carry_line")

    # Half p drives outp from vgn, half n drives outn from vgp
    parts = sheet.section("Input sampling, bottom plate")
    for half, virtual, source in (("P", "vgn", "inp"), ("N", "vgp", "inn")):
        top, bottom = f"ts{half.lower()}", f"bs{half.lower()}"
        parts.append(capacitor(f"XCS{half}", top, bottom, units["Cs"], side))
        parts += switch(f"SS{half}", source, bottom, "p1", "p1b", "sample")
        parts += switch(f"ST{half}", top, "vcmi", "p1e", "p1eb", "top")
        parts += switch(f"SI{half}", top, virtual, "p2", "p2b", "integrate")
    # In p2 both bottoms go to vcmo, which returns the virtual grounds'
    # common mode to vcmi every period. Bottoms shorted to each other would
    # leave it floating, to drift with the switches' charge injection.
    for half in ("P", "N"):
        parts += switch(f"SH{half}", f"bs{half.lower()}", "vcmo", "p2", "p2b", "share")

    parts = sheet.section("Integrating capacitors and reset")
    for half, virtual, output in (("P", "vgn", "outp"), ("N", "vgp", "outn")):
        parts.append(capacitor(f"XCF{half}", virtual, output, units["CF"], side))
        parts += switch(f"RG{half}", virtual, "vcmi", "rst", "rstb", "reset_ground")
        parts += switch(f"RO{half}", output, "vcmo", "rst", "rstb", "reset_output")

    # DAC1: top plates on the virtual grounds, bottoms follow the registered code
    parts = sheet.section("DAC1, seven units a half")
    # Each switch to vrefp is pfet-heavy and each to vrefn nfet-heavy, so that
    # a bottom plate rises as fast as it falls and the packets of a wrap
    # arrive together.
    # Three inverters follow each code register, so its switches turn at the
    # same depth behind the flip-flop as the C4 bottoms behind theirs.
    for index, line in enumerate(CODE, start=1):
        inverse, registered = f"q{line}b", f"q{line}d"
        parts += inverter(f"IQ{index}", f"q{line}", f"q{line}i", "logic")
        parts += inverter(f"BQ{index}", f"q{line}i", registered, "logic")
        parts += inverter(f"CQ{index}", registered, inverse, "logic")
        for half, virtual, high, low in (("P", "vgn", "vrefp", "vrefn"), ("N", "vgp", "vrefn", "vrefp")):
            bottom = f"b{index}{half.lower()}"
            parts.append(capacitor(f"XC{index}{half}", virtual, bottom, 1, side))
            parts += switch(f"SD{index}{half}H", bottom, high, registered, inverse, f"unit_{REFERENCE[high]}")
            parts += switch(f"SD{index}{half}L", bottom, low, inverse, registered, f"unit_{REFERENCE[low]}")

    # C4: C4R swings up and C4F down when a carry is present, like the half
    # p and half n units of a code line. S1 and S2 route them straight for
    # +1, S3 and S4 crossed for -1.
    parts = sheet.section("C4 and S1 to S4, signed carry")
    for name in ("R", "F"):
        top = f"t4{name.lower()}"
        parts.append(capacitor(f"XC4{name}", top, f"b4{name.lower()}", units["C4"], side))
        parts += switch(f"ST4{name}", top, "vcmi", "p1e", "p1eb", "top")
    for name, high, low in (("R", "vrefp", "vrefn"), ("F", "vrefn", "vrefp")):
        bottom = f"b4{name.lower()}"
        parts += switch(f"SB4{name}H", bottom, high, "qsd", "qsb", f"carry_{REFERENCE[high]}")
        parts += switch(f"SB4{name}L", bottom, low, "qsb", "qsd", f"carry_{REFERENCE[low]}")
    parts += switch("S1", "t4r", "vgn", "enup", "enupb", "carry")
    parts += switch("S2", "t4f", "vgp", "enup", "enupb", "carry")
    parts += switch("S3", "t4r", "vgp", "endn", "endnb", "carry")
    parts += switch("S4", "t4f", "vgn", "endn", "endnb", "carry")
    return sheet


# ----------------------------------------------------------------------------
# Regions of the layout, each a sheet of its own
# ----------------------------------------------------------------------------

BOTTOMS = tuple(f"b{line}{half}" for half in ("p", "n") for line in range(1, UNITS + 1))
CONTROLS = (("p1b", "p1eb", "p2b", "rstb") + tuple(f"q{line}d" for line in CODE)
            + tuple(f"q{line}b" for line in CODE) + ("qsd", "qsb", "enup", "enupb", "endn", "endnb"))
ANALOG = ("vgn", "vgp", "outp", "outn", "tsp", "tsn", "bsp", "bsn", "t4r", "t4f", "b4r", "b4f") + BOTTOMS
LOGIC_INPUTS = ("p1", "p1e", "p2", "rst") + CODE + ("cup", "cdn")


@dataclasses.dataclass(frozen=True)
class Region:
    cell: str
    instance: str
    about: str
    supplies: tuple
    inputs: tuple
    outputs: tuple
    inouts: tuple

    @property
    def ports(self):
        return self.supplies + self.inputs + self.outputs + self.inouts


REGIONS = {
    "caps":     Region("integrator_caps", "xcaps", "capacitor array of the integrator",
                       ("vss",), (), (), ANALOG),
    "switches": Region("integrator_switches", "xswitches", "switches of the integrator",
                       ("vdd", "vss"), ("inp", "inn", "vcmi", "vcmo", "vrefp", "vrefn", "p1", "p1e", "p2", "rst")
                       + CONTROLS, (), ANALOG),
    "logic":    Region("integrator_logic", "xlogic", "registers and gates of the integrator",
                       ("vdd", "vss"), LOGIC_INPUTS, CONTROLS, ()),
}
SUBCKTS = tuple(region.cell for region in REGIONS.values())


def interface(flat, region):
    """Nets of a region's parts that the top sheet or another region also uses."""
    inside, outside = set(), set(flat.ports)
    for _, parts in flat.sections:
        for part in parts:
            (inside if part.region == region else outside).update(part.pins.values())
    return inside & outside


def region_sheet(region, flat=None):
    flat = flat or flat_integrator()
    spec = REGIONS[region]
    found = interface(flat, region)
    if found - set(spec.ports) or set(spec.ports) - found - set(spec.supplies):
        raise ValueError(f"{spec.cell}: ports {sorted(spec.ports)} differ from the nets it shares, {sorted(found)}")
    sheet = Sheet(spec.cell, spec.about, inputs=spec.inputs, outputs=spec.outputs, supplies=spec.supplies,
                  inouts=spec.inouts)
    for title, parts in flat.sections:
        mine = [part for part in parts if part.region == region]
        if mine:
            sheet.section(title).extend(mine)
    return sheet


def integrator(flat=None):
    """The integrator's top sheet: the OTA and the three regions of the layout."""
    flat = flat or flat_integrator()
    sheet = Sheet(flat.name, flat.about, inputs=flat.inputs, outputs=flat.outputs, order=flat.order)
    parts = sheet.section("Regions")
    for region in ("caps", "switches"):
        spec = REGIONS[region]
        parts.append(Part(f"{spec.cell}.sym", spec.instance, {port: port for port in spec.ports}))
    parts.extend(part for _, found in flat.sections for part in found if part.region == "ota")
    spec = REGIONS["logic"]
    parts.append(Part(f"{spec.cell}.sym", spec.instance, {port: port for port in spec.ports}))
    return sheet


def every_sheet():
    """The flip-flop, the three regions and the top sheet, from one parts list."""
    flat = flat_integrator()
    return [flip_flop(), *(region_sheet(region, flat) for region in REGIONS), integrator(flat)]


# ----------------------------------------------------------------------------
# xschem text
# ----------------------------------------------------------------------------

def banner(name, about):
    rule = "* " + "-" * 76
    return [VERSION, rule, f"* {name}   {about}", rule, f"* Generated by {ORIGIN}", "}"]


def block(properties):
    return "{" + "\n".join(f"{key}={value}" for key, value in properties.items()) + "\n}"


def symbol_pins(symbol, folder, generated=None):
    """{pin: (x, y)} of a symbol, from its pin boxes."""
    if generated and symbol in generated:
        text, path = generated[symbol], symbol
    elif "/" in symbol:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set, the kit's symbols cannot be read")
        path = pathlib.Path(root) / KIT / symbol
    else:
        path = folder / symbol
    if not (generated and symbol in generated):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such symbol")
        text = path.read_text()
    pins = {}
    for match in PIN_BOX.finditer(text):
        x = (float(match[1]) + float(match[3])) / 2
        y = (float(match[2]) + float(match[4])) / 2
        pins[match[5]] = (round(x), round(y))
    if not pins:
        raise ValueError(f"{path}: no pins")
    return pins


def label(x, y, net, index, left):
    flip = 0 if left else 1
    return f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=l{index} lab={net}}}"


def schematic_text(sheet, folder, generated=None):
    lines = banner(f"{sheet.name}.sch", sheet.about)
    lines += ["G {}", "K {}", "V {}", "S {}", "E {}"]

    kinds = [("ipin", port) for port in sheet.inputs] + [("opin", port) for port in sheet.outputs]
    kinds = [("iopin", port) for port in sheet.supplies] + kinds + [("iopin", port) for port in sheet.inouts]
    lines.append(f"T {{Ports}} 0 -130 0 0 0.5 0.5 {{}}")
    for index, (kind, port) in enumerate(kinds, start=1):
        lines.append(f"C {{devices/{kind}.sym}} 40 {index * 30:g} 0 0 {{name=p{index} lab={port}}}")

    labels = 0
    top = 0
    cache = {}
    for title, parts in sheet.sections:
        lines.append(f"T {{{title}}} 240 {top - 130:g} 0 0 0.5 0.5 {{}}")
        for index, part in enumerate(parts):
            x = 300 + COLUMN * (index % PER_ROW)
            y = top + ROW * (index // PER_ROW)
            if part.symbol not in cache:
                cache[part.symbol] = symbol_pins(part.symbol, folder, generated)
            pins = cache[part.symbol]
            missing = sorted(set(pins) - set(part.pins))
            extra = sorted(set(part.pins) - set(pins))
            if missing or extra:
                raise ValueError(f"{sheet.name}: {part.name} leaves {missing} open, names {extra}")
            lines.append(f"C {{{part.symbol}}} {x:g} {y:g} 0 0 {block({'name': part.name, **part.properties})}")
            for pin, (px, py) in pins.items():
                labels += 1
                lines.append(label(x + px, y + py, part.pins[pin], labels, px < 0))
        top += ROW * ((len(parts) - 1) // PER_ROW + 1) + SECTION + 120
    return "\n".join(lines) + "\n"


def symbol_text(sheet):
    left = sheet.inputs
    right = sheet.outputs + sheet.inouts
    height = 40 * max(len(left), len(right), 1) + 40
    width = 120
    lines = banner(f"{sheet.name}.sym", sheet.about)
    lines += ["G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
              "V {}", "S {}", "E {}"]
    lines += [f"L 4 {-width} {-height // 2} {width} {-height // 2} {{}}",
              f"L 4 {width} {-height // 2} {width} {height // 2} {{}}",
              f"L 4 {-width} {height // 2} {width} {height // 2} {{}}",
              f"L 4 {-width} {-height // 2} {-width} {height // 2} {{}}"]

    supply_places = {"vdd": (0, -height // 2 - 20), "vss": (0, height // 2 + 20)}
    pins = [(port, *supply_places[port], "inout") for port in sheet.supplies]
    for index, port in enumerate(left):
        pins.append((port, -width - 20, -height // 2 + 40 + 40 * index, "in"))
    for index, port in enumerate(right):
        direction = "out" if port in sheet.outputs else "inout"
        pins.append((port, width + 20, -height // 2 + 40 + 40 * index, direction))
    order = {port: index for index, port in enumerate(sheet.ports)}
    pins.sort(key=lambda pin: order[pin[0]])
    for port, x, y, direction in pins:
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={direction}}}")
    for port, x, y, _ in pins:
        if x < 0:
            lines.append(f"L 4 {x} {y} {-width} {y} {{}}")
            lines.append(f"T {{{port}}} {-width + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif x > 0:
            lines.append(f"L 4 {width} {y} {x} {y} {{}}")
            lines.append(f"T {{{port}}} {width - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            inner = -height // 2 if y < 0 else height // 2
            lines.append(f"L 4 0 {inner} 0 {y} {{}}")
    lines += [f"T {{@symname}} {-width} {-height // 2 - 45} 0 0 0.3 0.3 {{}}",
              f"T {{@name}} {-width} {height // 2 + 25} 0 0 0.3 0.3 {{}}"]
    return "\n".join(lines) + "\n"


def texts(folder=FOLDER):
    """{file name: text} of every generated sheet and symbol."""
    sheets = every_sheet()
    found = {f"{sheet.name}.sym": symbol_text(sheet) for sheet in sheets}
    symbols = dict(found)
    for sheet in sheets:
        found[f"{sheet.name}.sch"] = schematic_text(sheet, folder, symbols)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the integrator's xschem sheets from the sizing code.")
    parser.add_argument("--out", default=str(FOLDER), help="folder of the sheets")
    parser.add_argument("--check", action="store_true", help="fail when a sheet differs from the generator")
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.out)

    try:
        generated = texts(folder)
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"sheets: {error}", file=sys.stderr)
        return 1

    stale = []
    for name, text in generated.items():
        path = folder / name
        if options.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(name)
            continue
        path.write_text(text)
        print(f"wrote {path}")
    if stale:
        print(f"sheets: {', '.join(stale)} differ from {ORIGIN}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
