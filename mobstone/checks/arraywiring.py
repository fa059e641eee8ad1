# ----------------------------------------------------------------------------
# arraywiring.py   DAC1 unit spread and node wiring of the array
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

from mobstone.integrator import match, probe, sheets, sizing, units

CELL     = sheets.REGIONS["caps"].cell
MIM      = units.MIM
SPREAD   = 33e-18
# The extraction ties its substrate node to ground through resistors
SUBSTRATE_TIE = {"untied_substrate", "0"}

# Nets that the integrating phase joins into one node of each half, with
# either C4 top, because S1 and S4 (or S2 and S3) give either to either half
NODES = {
    "vgn":  {"nets": ("vgn", "tsp"), "either": ("t4r", "t4f"), "other": "vgp", "budget": 60e-15},
    "vgp":  {"nets": ("vgp", "tsn"), "either": ("t4r", "t4f"), "other": "vgn", "budget": 60e-15},
    "outp": {"nets": ("outp",), "either": (), "other": "outn", "budget": 100e-15},
    "outn": {"nets": ("outn",), "either": (), "other": "outp", "budget": 100e-15},
}


class ArrayWiringError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    m: float


@dataclasses.dataclass
class Extracted:
    ports: tuple
    mims: list
    couplings: list

    def wiring(self, net):
        """{other net: farads} of every coupling capacitor on net."""
        found = {}
        for _, a, b, value in self.couplings:
            if a == b:
                continue
            if net in (a, b):
                other = b if a == net else a
                found[other] = found.get(other, 0.0) + value
        return found


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read(path, cell=CELL):
    """MIM devices and coupling capacitors of .subckt cell in an extracted netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ArrayWiringError(f"{path}: no such netlist")
    try:
        found = probe.statements(path.read_text().splitlines())
        start, end = probe.find_subckt(found, cell)
    except probe.NetlistError as error:
        raise ArrayWiringError(f"{path.name}: {error}") from None

    ports = tuple(token.text.lower() for token in probe.positional(found[start])[2:])
    mims, couplings = [], []
    for tokens in probe.own_statements(found, start, end):
        fields = probe.positional(tokens)
        name = tokens[0].text
        where = f"{path.name}: {probe.where(tokens)}"
        letter = name[0].lower()
        if letter == "x":
            if fields[-1].text.lower() != MIM:
                continue
            if len(fields) != 4:
                raise ArrayWiringError(f"{where}: {len(fields) - 2} terminals on a MIM capacitor, two expected")
            values = {}
            for token in tokens[len(fields):]:
                key, _, text = token.text.partition("=")
                values[key.lower()] = text
            try:
                w = match.number(values.get("w", ""), f"{where}: w")
                l = match.number(values.get("l", ""), f"{where}: l")
                m = match.number(values.get("m", "1"), f"{where}: m")
            except match.MatchError as error:
                raise ArrayWiringError(str(error)) from None
            mims.append(Mim(name.lower(), fields[1].text.lower(), fields[2].text.lower(), w, l, m))
        elif letter == "c":
            if len(fields) != 4:
                raise ArrayWiringError(f"{where}: expected two nodes and a value")
            try:
                value = match.number(fields[3].text, f"{where}: {fields[3].text}")
            except match.MatchError as error:
                raise ArrayWiringError(str(error)) from None
            couplings.append((name.lower(), fields[1].text.lower(), fields[2].text.lower(), value))
        elif letter == "r" and {token.text.lower() for token in fields[1:3]} == SUBSTRATE_TIE:
            continue
        elif letter in "rl":
            raise ArrayWiringError(f"{where}: {name} is not a capacitor, the array is extracted with c only")
    if not mims:
        raise ArrayWiringError(f"{path.name}: no {MIM} in .subckt {cell}")
    return Extracted(ports, mims, couplings)


# ----------------------------------------------------------------------------
# DAC1 units
# ----------------------------------------------------------------------------

def device(mim, coefficients):
    area, offset = coefficients
    return area * (mim.w + offset) * (mim.l + offset) * mim.m


def units_of(extracted, coefficients):
    """{bottom net: effective capacitance to its own virtual ground, F}."""
    try:
        found = units.halves(set(extracted.ports), [(mim.name, mim.top, mim.bottom) for mim in extracted.mims],
                             [(name, a, b) for name, a, b, _ in extracted.couplings])
    except units.UnitError as error:
        raise ArrayWiringError(str(error)) from None
    devices = {mim.name: device(mim, coefficients) for mim in extracted.mims}
    values = {name: value for name, _, _, value in extracted.couplings}
    return {half.net: sum(devices[name] for name in half.units)
            + sum(sign * values[name] for name, sign in half.couplings) for half in found.values()}


def spread(found):
    """(largest - smallest, net of the largest, net of the smallest)."""
    high = max(found, key=lambda net: (found[net], net))
    low = min(found, key=lambda net: (found[net], net))
    return found[high] - found[low], high, low


# ----------------------------------------------------------------------------
# Nodes against the budget
# ----------------------------------------------------------------------------

def node_wiring(extracted, name):
    """(farads, {net: farads}) of one node, coupling to the other half's node counted twice."""
    spec = NODES[name]
    missing = [net for net in (*spec["nets"], *spec["either"], spec["other"]) if net not in extracted.ports]
    if missing:
        raise ArrayWiringError(f"node {name}: no port {', '.join(missing)}")
    other_nets = set(NODES[spec["other"]]["nets"])

    def total(nets):
        parts = {}
        for net in nets:
            for neighbour, value in extracted.wiring(net).items():
                if neighbour in nets:
                    continue
                weight = 2 if neighbour in other_nets else 1
                parts[net] = parts.get(net, 0.0) + weight * value
        return parts

    parts = total(spec["nets"])
    if spec["either"]:
        options = [total((*spec["nets"], extra)) for extra in spec["either"]]
        parts = max(options, key=lambda found: (sum(found.values()), sorted(found)))
    return sum(parts.values()), parts


def report(extracted, coefficients):
    lines, failures = [], []
    found = units_of(extracted, coefficients)
    mean = sum(found.values()) / len(found)
    lines.append("DAC1 unit  Effective, fF  From mean, aF")
    for net in sorted(found, key=lambda net: (net[-1] != "p", int(net[1:-1]))):
        lines.append(f"{net:<9}  {found[net] * 1e15:13.4f}  {(found[net] - mean) * 1e18:+13.1f}")
    width, high, low = spread(found)
    verdict = "within" if width <= SPREAD else "past"
    lines.append(f"spread {width * 1e18:.1f} aF ({high} over {low}), {verdict} {SPREAD * 1e18:.0f} aF")
    if width > SPREAD:
        failures.append(f"DAC1 units spread {width * 1e18:.1f} aF, past {SPREAD * 1e18:.0f} aF")

    lines.append("")
    lines.append("Node   Wiring, fF  Budget, fF  Nets, fF")
    for name, spec in NODES.items():
        total, parts = node_wiring(extracted, name)
        nets = ", ".join(f"{net} {value * 1e15:.1f}" for net, value in parts.items())
        lines.append(f"{name:<5}  {total * 1e15:10.1f}  {spec['budget'] * 1e15:10.0f}  {nets}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the extracted array's DAC1 units equal and print its nodes.")
    parser.add_argument("netlist", help="extracted netlist of integrator_caps")
    options = parser.parse_args(argv)
    try:
        extracted = read(options.netlist)
        lines, failures = report(extracted, sizing.mim_coefficients())
    except (ArrayWiringError, OSError, RuntimeError, ValueError) as error:
        print(f"arraywiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"arraywiring: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
