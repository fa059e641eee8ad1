# ----------------------------------------------------------------------------
# test_matched.py   limits and centroids of the mirror, pair and switch
# ----------------------------------------------------------------------------

import pytest

from mobstone import catalogue, draw, tech
from mobstone.primitives import diffpair, mirror, pattern, switch

DEVICE_NAMES = ", ".join(sorted(tech.DEVICES))


def step(value, steps):
    return round(value + steps * tech.GRID, 4)


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------

GENERATORS = {
    "mirror": (mirror.mirror,     mirror.name,   {"ratio": (1, 4)}),
    "pair":   (diffpair.diffpair, diffpair.name, {}),
    "switch": (switch.switch,     switch.name,   {}),
}


def generate(layout, kind, parameters):
    function, _, base = GENERATORS[kind]
    return function(layout, **{**base, **parameters})


def cell_name(kind, parameters):
    _, name, base = GENERATORS[kind]
    return name(**{**base, **parameters})


def check_refused(layout, error, parameter, value_text, limit_text):
    message = str(error.value)
    assert message.startswith(f"{parameter}: "), message
    assert value_text in message, message
    assert limit_text in message, message
    assert layout.cells() == 0


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

W_MIN = tech.rule("difftap.2")
L_MIN = tech.rule("poly.1a")
RATIO_MAX = mirror.RATIO_MAX
MIRROR_DUMMIES = mirror.DUMMIES_MAX
PAIR_DUMMIES = diffpair.DUMMIES_MAX
FINGERS_MAX = tech.FINGERS_MAX
PFET_SOURCE_BODY = {"device": "pfet_01v8", "body": "source"}
CROSS_EVEN = {"fingers": 4, "style": "cross"}
CROSS_ODD = {"fingers": 3, "style": "cross"}


def limit(kind, inside, past, parameter, value_text, limit_text):
    label = f"{kind}-{parameter}-{value_text}".replace(" ", "")
    return pytest.param(kind, inside, past, parameter, value_text, limit_text, id=label)


LIMITS = [
    limit("mirror", {"ratio": (1, 4)},               {"ratio": (0, 4)},               "ratio",   "0",                     "1"),
    limit("mirror", {"ratio": (2, RATIO_MAX)},       {"ratio": (2, RATIO_MAX + 1)},   "ratio",   str(RATIO_MAX + 1),      str(RATIO_MAX)),
    limit("mirror", {"ratio": (2, 4), "unit": 1},    {"unit": 0},                     "unit",    "0",                     "1"),
    limit("mirror", {"unit": 2},                     {"unit": 1},                     "unit",    "1",                     "even"),
    limit("mirror", {"unit": 4},                     {"unit": 3},                     "unit",    "3",                     "even"),
    limit("mirror", {"dummies": 0},                  {"dummies": -1},                 "dummies", "-1",                    "0"),
    limit("mirror", {"dummies": MIRROR_DUMMIES},     {"dummies": MIRROR_DUMMIES + 1}, "dummies", str(MIRROR_DUMMIES + 1), str(MIRROR_DUMMIES)),
    limit("mirror", {"w": W_MIN},                    {"w": step(W_MIN, -1)},          "w",       str(step(W_MIN, -1)),    str(W_MIN)),
    limit("mirror", {"l": L_MIN},                    {"l": step(L_MIN, -1)},          "l",       str(step(L_MIN, -1)),    str(L_MIN)),
    limit("pair",   {"fingers": 2},                  {"fingers": 1},                  "fingers", "1",                     "even"),
    limit("pair",   CROSS_EVEN,                      CROSS_ODD,                       "fingers", "3",                     "even"),
    limit("pair",   {"dummies": 0},                  {"dummies": -1},                 "dummies", "-1",                    "0"),
    limit("pair",   {"dummies": PAIR_DUMMIES},       {"dummies": PAIR_DUMMIES + 1},   "dummies", str(PAIR_DUMMIES + 1),   str(PAIR_DUMMIES)),
    limit("pair",   PFET_SOURCE_BODY,                {"body": "source"},              "body",    "source",                "well"),
    limit("pair",   {"w": W_MIN},                    {"w": step(W_MIN, -1)},          "w",       str(step(W_MIN, -1)),    str(W_MIN)),
    limit("pair",   {"l": L_MIN},                    {"l": step(L_MIN, -1)},          "l",       str(step(L_MIN, -1)),    str(L_MIN)),
    limit("switch", {"wn": W_MIN},                   {"wn": step(W_MIN, -1)},         "wn",      str(step(W_MIN, -1)),    str(W_MIN)),
    limit("switch", {"wp": W_MIN},                   {"wp": step(W_MIN, -1)},         "wp",      str(step(W_MIN, -1)),    str(W_MIN)),
    limit("switch", {"l": L_MIN},                    {"l": step(L_MIN, -1)},          "l",       str(step(L_MIN, -1)),    str(L_MIN)),
    limit("switch", {"fingers": 1},                  {"fingers": 0},                  "fingers", "0",                     "1"),
    limit("switch", {"fingers": FINGERS_MAX},        {"fingers": FINGERS_MAX + 1},    "fingers", str(FINGERS_MAX + 1),    str(FINGERS_MAX)),
]


@pytest.mark.parametrize("kind, inside, past, parameter, value_text, limit_text", LIMITS)
def test_past_limit_raises(kind, inside, past, parameter, value_text, limit_text):
    layout = draw.new_layout()
    with pytest.raises(ValueError) as error:
        generate(layout, kind, past)
    check_refused(layout, error, parameter, value_text, limit_text)


@pytest.mark.parametrize("kind, inside, past, parameter, value_text, limit_text", LIMITS)
def test_inside_limit_draws(kind, inside, past, parameter, value_text, limit_text):
    layout = draw.new_layout()
    cell = generate(layout, kind, inside)
    assert layout.cells() == 1
    assert cell.name == cell_name(kind, inside)
    assert not cell.bbox().empty()


# ----------------------------------------------------------------------------
# Types and choices
# ----------------------------------------------------------------------------

REFUSED = [
    pytest.param("mirror", {"ratio": (1, 2, 3)},         "ratio",   "(1, 2, 3)",     "pair",          id="mirror-ratio-triple"),
    pytest.param("mirror", {"ratio": 4},                 "ratio",   "4",             "pair",          id="mirror-ratio-number"),
    pytest.param("mirror", {"ratio": "1:4"},             "ratio",   "'1:4'",         "pair",          id="mirror-ratio-text"),
    pytest.param("mirror", {"ratio": (1.0, 4)},          "ratio",   "1.0",           "whole number",  id="mirror-ratio-float"),
    pytest.param("mirror", {"device": "nokit_nfet"},     "device",  "'nokit_nfet'",  DEVICE_NAMES,    id="mirror-device"),
    pytest.param("pair",   {"style": "diagonal"},        "style",   "'diagonal'",    "abba, cross",   id="pair-style"),
    pytest.param("pair",   {"body": "well"},             "body",    "'well'",        "tap, source",   id="pair-body"),
    pytest.param("pair",   {"device": "nokit_nfet"},     "device",  "'nokit_nfet'",  DEVICE_NAMES,    id="pair-device"),
    pytest.param("switch", {"wn": "1.0"},                "wn",      "'1.0'",         "number of um",  id="switch-wn-text"),
]


@pytest.mark.parametrize("kind, parameters, parameter, value_text, limit_text", REFUSED)
def test_bad_parameter_raises(kind, parameters, parameter, value_text, limit_text):
    layout = draw.new_layout()
    with pytest.raises(ValueError) as error:
        generate(layout, kind, parameters)
    check_refused(layout, error, parameter, value_text, limit_text)


RATIOS = [(a, b) for a in range(1, 9) for b in range(1, 9)]


@pytest.mark.parametrize("unit", [1, 2, 3])
def test_mirror_draws_every_even_ratio(unit):
    for ratio in RATIOS:
        counts = (ratio[0] * unit, ratio[1] * unit)
        layout = draw.new_layout()
        if counts[0] % 2 or counts[1] % 2:
            with pytest.raises(ValueError, match=f"^unit: {unit} fingers at {ratio[0]}:{ratio[1]} gives "
                                                 f"A {counts[0]} and B {counts[1]} fingers"):
                mirror.mirror(layout, ratio=ratio, unit=unit, dummies=0)
            assert layout.cells() == 0
            continue

        text = mirror.mirror(layout, ratio=ratio, unit=unit, dummies=0).property("pattern")
        assert (text.count("A"), text.count("B")) == counts, (ratio, text)
        assert text == text[::-1], (ratio, text)
        assert pattern.centroids(text) == pytest.approx({"A": 0.0, "B": 0.0}), (ratio, text)


@pytest.mark.parametrize("ratio, expected", [
    ((1, 1), "ABBA"),
    ((7, 1), "AAAAAAABBAAAAAAA"),
    ((3, 5), "BBBAABBAABBAABBB"),
    ((5, 5), "ABBAABBAABBAABBAABBA"),
    ((1, 4), "BBBBAABBBB"),
], ids=str)
def test_mirror_patterns_at_unit_two(ratio, expected):
    assert "".join(mirror.finger_pattern(ratio, 2)) == expected


def test_mirror_defaults_draw():
    layout = draw.new_layout()
    cell = mirror.mirror(layout)
    assert layout.cells() == 1
    assert cell.name == mirror.name()


# ----------------------------------------------------------------------------
# Centroids of the drawn fingers
# ----------------------------------------------------------------------------

MATCHED = [pytest.param(entry, id=entry.name) for entry in catalogue.PRIMITIVES
           if entry.generator in (catalogue.MIRROR, catalogue.PAIR)]

PATTERN_NETS = {"A": "DA", "B": "DB", "X": pattern.DUMMY}


def test_catalogue_has_matched_cells():
    assert {entry.values[0].generator for entry in MATCHED} == {catalogue.MIRROR, catalogue.PAIR}


# Placement itself is judged from the drawn wiring in test_placement.py.
@pytest.mark.parametrize("entry", MATCHED)
def test_pattern_matches_catalogue(entry):
    layout = draw.new_layout()
    text = entry.build(layout).property("pattern")
    counts = {PATTERN_NETS[label]: text.count(label) for label in "ABX"}
    expected = {net: fingers for _, _, _, fingers, net in entry.expected()}
    assert counts == {**expected, pattern.DUMMY: expected.get(pattern.DUMMY, 0)}


# ----------------------------------------------------------------------------
# Pattern functions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("counts, expected", [
    ((1, 4), "BBABB"),
    ((4, 1), "AABAA"),
    ((2, 3), "BABAB"),
    ((2, 2), "ABBA"),
], ids=str)
def test_symmetric(counts, expected):
    assert "".join(pattern.symmetric({"A": counts[0], "B": counts[1]})) == expected


@pytest.mark.parametrize("counts", [(1, 1), (1, 3), (3, 5)], ids=str)
def test_symmetric_refuses_two_odd_counts(counts):
    with pytest.raises(ValueError, match=r"^pattern: A and B both have an odd count"):
        pattern.symmetric({"A": counts[0], "B": counts[1]})


def test_symmetric_centroids_meet():
    for a in range(1, 13):
        for b in range(1, 13):
            if a % 2 and b % 2:
                continue
            sequence = pattern.symmetric({"A": a, "B": b})
            assert (sequence.count("A"), sequence.count("B")) == (a, b)
            assert pattern.centroids(sequence) == pytest.approx({"A": 0.0, "B": 0.0}), (a, b)


def test_centroids_of_unequal_sequences():
    assert pattern.centroids("AAB") == pytest.approx({"A": -0.5, "B": 1.0})
    assert pattern.centroids("BAA") == pytest.approx({"A": 0.5, "B": -1.0})
    assert pattern.centroids("AABBB", pitch=0.5) == pytest.approx({"A": -0.75, "B": 0.5})
    assert pattern.centroids("BBBAA", pitch=0.5) == pytest.approx({"A": 0.75, "B": -0.5})


@pytest.mark.parametrize("fingers, expected", [
    ("ABBA", ["DA", "S", "DB", "S", "DA"]),
    ("AABB", ["S", "DA", "S", "DB", "S"]),
    ("AB",   ["DA", "S", "DB"]),
])
def test_strip_nets(fingers, expected):
    assert pattern.strip_nets(list(fingers), {"A": "DA", "B": "DB"}, "S") == expected


@pytest.mark.parametrize("fingers", ["ABA", "ABAB", "AABAA"])
def test_strip_nets_refuses_shared_drain(fingers):
    with pytest.raises(ValueError, match=f"^pattern: {fingers} cannot share its strips"):
        pattern.strip_nets(list(fingers), {"A": "DA", "B": "DB"}, "S")
