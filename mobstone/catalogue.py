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

    def expected(self):
        """Transistors the cell must hold: (device, w, l, fingers) each."""
        module = importlib.import_module(self.generator.rpartition(".")[0])
        return module.expected(**self.parameters)

    def build(self, layout):
        cell = self.function()(layout, **self.parameters)
        if cell.name != self.name:
            raise ValueError(f"{self.generator} drew {cell.name}, catalogue says {self.name}")
        return cell


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

MOS = "mobstone.primitives.mos.mos"
RING = "mobstone.primitives.guardring.guard_ring"

PRIMITIVES = [
    Entry("nfet_w1p0_l0p5_f2", MOS, {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2}),
    Entry("nfet_w0p5_l1p0_f4", MOS, {"device": "nfet_01v8", "w": 0.5, "l": 1.0, "fingers": 4}),
    Entry("pfet_w2p0_l0p15_f8", MOS, {"device": "pfet_01v8", "w": 2.0, "l": 0.15, "fingers": 8}),
    Entry("pring_w10p0_h5p0_r0p5", RING, {"kind": "p", "width": 10.0, "height": 5.0, "ring": 0.5}),
    Entry("nring_w5p0_h10p0_r0p5", RING, {"kind": "n", "width": 5.0, "height": 10.0, "ring": 0.5}),
    Entry("pring_w40p0_h40p0_r0p5", RING, {"kind": "p", "width": 40.0, "height": 40.0, "ring": 0.5}),
]

CELLS = {entry.name: entry for entry in PRIMITIVES}


def names(generator=None):
    return [entry.name for entry in PRIMITIVES if generator in (None, entry.generator)]
