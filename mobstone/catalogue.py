# ----------------------------------------------------------------------------
# catalogue.py   every built cell, its generator and parameters
# ----------------------------------------------------------------------------

from dataclasses import dataclass
import importlib


@dataclass(frozen=True)
class Entry:
    name: str
    generator: str
    parameters: dict

    def function(self):
        module, _, attribute = self.generator.rpartition(".")
        return getattr(importlib.import_module(module), attribute)

    def build(self, layout):
        cell = self.function()(layout, **self.parameters)
        if cell.name != self.name:
            raise ValueError(f"{self.generator} drew {cell.name}, catalogue says {self.name}")
        return cell


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

MOS = "mobstone.primitives.mos.mos"

PRIMITIVES = [
    Entry("nfet_w1p0_l0p5_f2", MOS, {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2}),
    Entry("nfet_w0p5_l1p0_f4", MOS, {"device": "nfet_01v8", "w": 0.5, "l": 1.0, "fingers": 4}),
    Entry("pfet_w2p0_l0p15_f8", MOS, {"device": "pfet_01v8", "w": 2.0, "l": 0.15, "fingers": 8}),
]

CELLS = {entry.name: entry for entry in PRIMITIVES}


def names():
    return [entry.name for entry in PRIMITIVES]
