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
MIRROR = "mobstone.primitives.mirror.mirror"
PAIR = "mobstone.primitives.diffpair.diffpair"
SWITCH = "mobstone.primitives.switch.switch"
MIM = "mobstone.primitives.mimarray.mimarray"

PRIMITIVES = [
    Entry("nfet_w1p0_l0p5_f2", MOS, {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2}),
    Entry("nfet_w0p5_l1p0_f4", MOS, {"device": "nfet_01v8", "w": 0.5, "l": 1.0, "fingers": 4}),
    Entry("pfet_w2p0_l0p15_f8", MOS, {"device": "pfet_01v8", "w": 2.0, "l": 0.15, "fingers": 8}),
    Entry("pring_w10p0_h5p0_r0p5", RING, {"kind": "p", "width": 10.0, "height": 5.0, "ring": 0.5}),
    Entry("nring_w5p0_h10p0_r0p5", RING, {"kind": "n", "width": 5.0, "height": 10.0, "ring": 0.5}),
    Entry("pring_w40p0_h40p0_r0p5", RING, {"kind": "p", "width": 40.0, "height": 40.0, "ring": 0.5}),
    Entry("nmirror_1to4_w1p0_l0p5_u2_d1", MIRROR,
          {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "ratio": (1, 4), "unit": 2, "dummies": 1}),
    Entry("nmirror_4to1_w0p5_l1p0_u2_d1", MIRROR,
          {"device": "nfet_01v8", "w": 0.5, "l": 1.0, "ratio": (4, 1), "unit": 2, "dummies": 1}),
    Entry("pmirror_2to3_w2p0_l0p5_u2_d1", MIRROR,
          {"device": "pfet_01v8", "w": 2.0, "l": 0.5, "ratio": (2, 3), "unit": 2, "dummies": 1}),
    Entry("npair_abba_w1p0_l0p5_f2_d1", PAIR,
          {"device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2, "style": "abba", "dummies": 1}),
    Entry("npair_cross_w0p5_l1p0_f2_d1", PAIR,
          {"device": "nfet_01v8", "w": 0.5, "l": 1.0, "fingers": 2, "style": "cross", "dummies": 1}),
    Entry("ppair_abba_w2p0_l0p5_f4_d1_sourcebody", PAIR,
          {"device": "pfet_01v8", "w": 2.0, "l": 0.5, "fingers": 4, "style": "abba", "dummies": 1,
           "body": "source"}),
    Entry("switch_wn1p0_wp2p0_l0p15_f1", SWITCH, {"wn": 1.0, "wp": 2.0, "l": 0.15, "fingers": 1}),
    Entry("switch_wn2p0_wp1p0_l0p15_f1", SWITCH, {"wn": 2.0, "wp": 1.0, "l": 0.15, "fingers": 1}),
    Entry("switch_wn4p0_wp8p0_l0p15_f4", SWITCH, {"wn": 4.0, "wp": 8.0, "l": 0.15, "fingers": 4}),

    # edge set: the minimum of each primitive, odd grid steps, the widest
    # single fingers, a wide cross pair and a 1:1 mirror
    Entry("nfet_w0p42_l0p15_f1", MOS, {"device": "nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1}),
    Entry("pring_w1p0_h1p0_r0p29", RING, {"kind": "p", "width": 1.0, "height": 1.0, "ring": 0.29}),
    Entry("nmirror_1to1_w0p42_l0p15_u2_d0", MIRROR,
          {"device": "nfet_01v8", "w": 0.42, "l": 0.15, "ratio": (1, 1), "unit": 2, "dummies": 0}),
    Entry("npair_abba_w0p42_l0p15_f2_d0", PAIR,
          {"device": "nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 2, "style": "abba", "dummies": 0}),
    Entry("switch_wn0p42_wp0p42_l0p15_f1", SWITCH, {"wn": 0.42, "wp": 0.42, "l": 0.15, "fingers": 1}),
    Entry("pmirror_3to5_w1p0_l1p005_u2_d1", MIRROR,
          {"device": "pfet_01v8", "w": 1.0, "l": 1.005, "ratio": (3, 5), "unit": 2, "dummies": 1}),
    Entry("nring_w6p0_h4p0_r0p745", RING, {"kind": "n", "width": 6.0, "height": 4.0, "ring": 0.745}),
    Entry("nfet_w20p0_l0p15_f1", MOS, {"device": "nfet_01v8", "w": 20.0, "l": 0.15, "fingers": 1}),
    Entry("pfet_w20p0_l0p15_f1", MOS, {"device": "pfet_01v8", "w": 20.0, "l": 0.15, "fingers": 1}),
    Entry("ppair_cross_w8p0_l0p5_f4_d1_sourcebody", PAIR,
          {"device": "pfet_01v8", "w": 8.0, "l": 0.5, "fingers": 4, "style": "cross", "dummies": 1,
           "body": "source"}),
    Entry("nmirror_1to1_w2p0_l1p0_u2_d1", MIRROR,
          {"device": "nfet_01v8", "w": 2.0, "l": 1.0, "ratio": (1, 1), "unit": 2, "dummies": 1}),

    # lvt devices: w and l exchanged between the first two nfets, and the
    # switches of the integrator's kind at both width orders
    Entry("nfet_lvt_w1p0_l0p5_f2", MOS, {"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "fingers": 2}),
    Entry("nfet_lvt_w0p5_l1p0_f4", MOS, {"device": "nfet_01v8_lvt", "w": 0.5, "l": 1.0, "fingers": 4}),
    Entry("pfet_lvt_w2p0_l0p35_f8", MOS, {"device": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "fingers": 8}),
    Entry("switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1", SWITCH,
          {"wn": 1.0, "wp": 2.0, "l": 0.15, "lp": 0.35, "fingers": 1,
           "nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt"}),
    Entry("switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1", SWITCH,
          {"wn": 2.0, "wp": 1.0, "l": 0.15, "lp": 0.35, "fingers": 1,
           "nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt"}),

    # cap_mim_m3_1 arrays
    Entry("mim3x3_w5p0_l5p0_g9_r1", MIM,
          {"w": 5.0, "l": 5.0, "rows": 3, "columns": 3, "groups": [(9, "T", "B")], "ring": 1, "dummy": "D"}),
    Entry("mim4x4_w4p0_l6p0_g7_8_1_r1", MIM,
          {"w": 4.0, "l": 6.0, "rows": 4, "columns": 4,
           "groups": [(7, "TA", "BA"), (8, "TB", "BB"), (1, "TC", "BC")], "ring": 1, "dummy": "D"}),
    Entry("mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop", MIM,
          {"w": 6.0, "l": 4.0, "rows": 6, "columns": 6,
           "groups": [(2, "T", "BA"), (4, "T", "BB"), (8, "T", "BC"), (16, "T", "BD"), (6, "T", "BE")],
           "ring": 1, "dummy": "D"}),

    # narrow arrays at odd widths, where the strap rule sets the column pitch
    Entry("mim6x2_w1p105_l2p935_g3_4_5_r1", MIM,
          {"w": 1.105, "l": 2.935, "rows": 6, "columns": 2,
           "groups": [(3, "TA", "BA"), (4, "TB", "BB"), (5, "TC", "BC")], "ring": 1, "dummy": "D"}),
    Entry("mim2x3_w1p025_l3p0_g6_r1", MIM,
          {"w": 1.025, "l": 3.0, "rows": 2, "columns": 3, "groups": [(6, "T", "B")], "ring": 1, "dummy": "D"}),
    Entry("mim3x3_w1p165_l3p5_g2_3_4_r1", MIM,
          {"w": 1.165, "l": 3.5, "rows": 3, "columns": 3,
           "groups": [(2, "TA", "BA"), (3, "TB", "BB"), (4, "TC", "BC")], "ring": 1, "dummy": "D"}),
]

CELLS = {entry.name: entry for entry in PRIMITIVES}


def names(generator=None):
    return [entry.name for entry in PRIMITIVES if generator in (None, entry.generator)]
