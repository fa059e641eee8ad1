# ----------------------------------------------------------------------------
# units.py   DAC1 units of a netlist, found by bottom net
# ----------------------------------------------------------------------------

import dataclasses

from mobstone.integrator import sizing

MIM    = "sky130_fd_pr__cap_mim_m3_1"
LINES  = sizing.UNITS["C2"]
HALVES = ("p", "n")

# A unit on b{k}p feeds vgn, one on b{k}n feeds vgp
OWN    = {"p": "vgn", "n": "vgp"}
OTHER  = {"p": "vgp", "n": "vgn"}


class UnitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Half:
    """MIM devices with their bottom on one b net, and its coupling capacitors
    to the virtual grounds, each as (name, sign)."""
    line: int
    side: str
    units: tuple
    couplings: tuple

    @property
    def net(self):
        return f"b{self.line}{self.side}"


def halves(nets, mims, capacitors):
    """{(line, side): Half} of every DAC1 unit.

    `nets` holds the netlist's net names, `mims` (name, top, bottom) of each
    MIM device and `capacitors` (name, first, second) of each capacitor,
    all in lower case. A coupling to the unit's own virtual ground counts
    for it and one to the other virtual ground against it.
    """
    found = {}
    for line in range(1, LINES + 1):
        for side in HALVES:
            net = f"b{line}{side}"
            if net not in nets:
                raise UnitError(f"no net {net}, the bottom of DAC1 unit {line}{side}")
            units = []
            for name, top, bottom in mims:
                if bottom != net:
                    continue
                if top != OWN[side]:
                    raise UnitError(f"{name} has its bottom on {net} and its top on {top}, not on {OWN[side]}")
                units.append(name)
            if not units:
                raise UnitError(f"no {MIM} has its bottom on {net}")
            couplings = []
            for name, first, second in capacitors:
                if {first, second} == {net, OWN[side]}:
                    couplings.append((name, 1))
                elif {first, second} == {net, OTHER[side]}:
                    couplings.append((name, -1))
            found[(line, side)] = Half(line, side, tuple(units), tuple(couplings))
    return found
