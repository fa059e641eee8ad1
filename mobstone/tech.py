# ----------------------------------------------------------------------------
# tech.py   SKY130 layers, grid and drawing rules
# ----------------------------------------------------------------------------

GRID = 0.005
DBU = 0.001

# ----------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "li1":      (67, 20),
    "li1.label": (67, 5),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via":      (68, 44),
    "met2":     (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "met5.label": (72, 5),
    "met5.pin": (72, 16),
    "capm":     (89, 44),
    "lvtn":     (125, 44),
    "boundary": (235, 4),
}

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")

# ----------------------------------------------------------------------------
# Rules in um, named as in the SKY130 rule manual
# ----------------------------------------------------------------------------

RULES = {
    "difftap.1":  0.15,    # diff or tap width
    "difftap.2":  0.42,    # transistor width, 1.8 V devices
    "difftap.3":  0.27,    # diff or tap spacing
    "difftap.8":  0.18,    # nwell enclosure of p-diff
    "difftap.9":  0.34,    # n-diff to nwell
    "difftap.10": 0.18,    # nwell enclosure of n-tap
    "difftap.11": 0.13,    # p-tap to nwell
    "nwell.1":    0.84,    # nwell width
    "nwell.2a":   1.27,    # nwell spacing
    "poly.1a":    0.15,    # poly width and gate length
    "poly.1b":    0.35,    # gate length of a pfet under lvtn
    "poly.2":     0.21,    # poly spacing
    "poly.4":     0.075,   # field poly to diff
    "poly.5":     0.055,   # field poly to tap
    "poly.7":     0.25,    # diff extension past gate
    "poly.8":     0.13,    # poly endcap past diff
    "licon.1":    0.17,    # contact size
    "licon.2":    0.17,    # contact spacing
    "licon.5a":   0.04,    # diff enclosure of contact
    "licon.5c":   0.06,    # diff enclosure of contact, one direction
    "licon.7":    0.12,    # tap enclosure of contact, one direction
    "licon.8":    0.05,    # poly enclosure of contact
    "licon.8a":   0.08,    # poly enclosure of contact, one direction
    "licon.9":    0.235,   # poly contact to p-diff, with psdm.5a
    "licon.11":   0.055,   # diff contact to gate
    "licon.14":   0.19,    # poly contact to diff
    "licon.15":   0.10,    # npc enclosure of poly contact
    "npc.1":      0.27,    # npc width
    "nsdm.1":     0.38,    # implant spacing
    "nsdm.2":     0.38,    # implant width
    "nsd.5a":     0.125,   # implant enclosure of diff or tap
    "li.1":       0.17,    # li width
    "li.3":       0.17,    # li spacing
    "li.5":       0.08,    # li enclosure of contact, one direction
    "li.6":       0.0561,  # li area, um2
    "ct.1":       0.17,    # mcon size
    "ct.2":       0.19,    # mcon spacing
    "met1.1":     0.14,    # met1 width
    "met1.2":     0.14,    # met1 spacing
    "met1.4":     0.03,    # met1 enclosure of mcon
    "met1.5":     0.06,    # met1 enclosure of mcon, one direction
    "met1.6":     0.083,   # met1 area, um2
    "via.1a":     0.15,    # via size
    "via.2":      0.17,    # via spacing
    "via.4a":     0.055,   # met1 enclosure of via
    "via.5a":     0.085,   # met1 enclosure of via, one direction
    "met2.1":     0.14,    # met2 width
    "met2.2":     0.14,    # met2 spacing
    "met2.4":     0.055,   # met2 enclosure of via
    "met2.5":     0.085,   # met2 enclosure of via, one direction
    "met2.6":     0.0676,  # met2 area, um2
    "via2.1a":    0.20,    # via2 size
    "via2.2":     0.20,    # via2 spacing
    "via2.4":     0.04,    # met2 enclosure of via2
    "via2.5":     0.085,   # met2 enclosure of via2, one direction
    "met3.1":     0.30,    # met3 width
    "met3.2":     0.30,    # met3 spacing
    "met3.4":     0.065,   # met3 enclosure of via2
    "via3.1":     0.20,    # via3 size
    "via3.2":     0.20,    # via3 spacing
    "via3.4":     0.06,    # met3 enclosure of via3
    "via3.5":     0.09,    # met3 enclosure of via3, one direction
    "met4.1":     0.30,    # met4 width
    "met4.2":     0.30,    # met4 spacing
    "met4.3":     0.065,   # met4 enclosure of via3
    "met4.5ab":   0.40,    # met4 spacing beside metal 3 um wide
    "via4.1":     0.80,    # via4 size
    "via4.2":     0.80,    # via4 spacing
    "via4.4":     0.19,    # met4 enclosure of via4
    "met5.1":     1.60,    # met5 width
    "met5.2":     1.60,    # met5 spacing
    "met5.3":     0.31,    # met5 enclosure of via4
    "met5.4":     4.0,     # met5 area, um2
    "capm.1":     1.00,    # capm width
    "capm.2a":    0.84,    # capm spacing
    "capm.2b":    1.20,    # bottom plate spacing, and to other met3
    "capm.3":     0.14,    # met3 enclosure of capm
    "capm.4":     0.14,    # capm enclosure of via3
    "capm.8":     0.10,    # via2 contact spacing to capm, Magic
    "capm.11":    1.34,    # capm spacing to other met3, Magic
    "lvtn.1a":    0.38,    # lvtn width
    "lvtn.2":     0.38,    # lvtn spacing
    "lvtn.3a":    0.18,    # lvtn to a gate outside it
    "lvtn.3b":    0.235,   # lvtn to a pfet outside it, along source and drain
    "lvtn.4b":    0.18,    # lvtn enclosure of gate
    "lvtn.10":    0.38,    # nwell enclosure of lvtn, coincident edges exempt
    "lvtn.13":    0.265,   # lvtn area, um2
    "LU.2":       15.0,    # n-diff to p-tap
    "LU.3":       15.0,    # p-diff to n-tap
}

# Magic grows 14.915 um from each tap contact for LU.2 and LU.3, so the
# generators keep every diffusion within 14.5 um of a tap contact.
LATCHUP_REACH = 14.5

# ----------------------------------------------------------------------------
# Contact and via cuts: layer below, cut, layer above
# ----------------------------------------------------------------------------

CUTS = {
    "licon": {"size": "licon.1", "space": "licon.2", "below": None, "above": "li1"},
    "mcon":  {"size": "ct.1", "space": "ct.2", "below": "li1", "above": "met1"},
    "via":   {"size": "via.1a", "space": "via.2", "below": "met1", "above": "met2"},
    "via2":  {"size": "via2.1a", "space": "via2.2", "below": "met2", "above": "met3"},
    "via3":  {"size": "via3.1", "space": "via3.2", "below": "met3", "above": "met4"},
    "via4":  {"size": "via4.1", "space": "via4.2", "below": "met4", "above": "met5"},
}

# enclosure of a cut by the layer below and above: (all sides, one direction)
ENCLOSURE = {
    ("mcon", "li1"):  (0.0, 0.0),
    ("mcon", "met1"): ("met1.4", "met1.5"),
    ("via", "met1"):  ("via.4a", "via.5a"),
    ("via", "met2"):  ("met2.4", "met2.5"),
    ("via2", "met2"): ("via2.4", "via2.5"),
    ("via2", "met3"): ("met3.4", "met3.4"),
    ("via3", "met3"): ("via3.4", "via3.5"),
    ("via3", "met4"): ("met4.3", "met4.3"),
}


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# The lvt limits are the bin edges of the kit's models (libs.ref/sky130_fd_pr/
# spice/sky130_fd_pr__*_01v8_lvt__*.pm3.spice). No nfet_01v8_lvt is modelled
# under 0.42 um wide and no pfet_01v8_lvt under 0.35 um long, the values of
# difftap.2 and poly.1b.
DEVICES = {
    "nfet_01v8": {
        "model":   "sky130_fd_pr__nfet_01v8",
        "implant": "nsdm",
        "well":    None,
        "tap":     "psdm",
        "marker":  None,
        "flavour": None,
        "w_min":   "difftap.2",
        "l_min":   "poly.1a",
        "w_max":   100.0,
        "l_max":   100.0,
    },
    "pfet_01v8": {
        "model":   "sky130_fd_pr__pfet_01v8",
        "implant": "psdm",
        "well":    "nwell",
        "tap":     "nsdm",
        "marker":  None,
        "flavour": None,
        "w_min":   "difftap.2",
        "l_min":   "poly.1a",
        "w_max":   100.0,
        "l_max":   100.0,
    },
    "nfet_01v8_lvt": {
        "model":   "sky130_fd_pr__nfet_01v8_lvt",
        "implant": "nsdm",
        "well":    None,
        "tap":     "psdm",
        "marker":  "lvtn",
        "flavour": "lvt",
        "w_min":   "difftap.2",
        "l_min":   "poly.1a",
        "w_max":   100.0,
        "l_max":   100.0,
    },
    "pfet_01v8_lvt": {
        "model":   "sky130_fd_pr__pfet_01v8_lvt",
        "implant": "psdm",
        "well":    "nwell",
        "tap":     "nsdm",
        "marker":  "lvtn",
        "flavour": "lvt",
        "w_min":   "difftap.2",
        "l_min":   "poly.1b",
        "w_max":   100.0,
        "l_max":   100.0,
    },
}

FINGERS_MAX = 200


def rule(name):
    return RULES[name]


def to_dbu(value):
    return int(round(value / DBU))


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6
