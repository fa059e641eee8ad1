# ----------------------------------------------------------------------------
# test_model_fourth.py   fourth-order loop, its design and impulses
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest
from pydsm.delsig import evalTF, simulateDSM

from mobstone.model import fourth, impulse, loop, second, spectrum, table

OSR = 16
SEEDS = (1, 2, 3, 4)
SAMPLES = 4096
FREQUENCIES = (0.0, 0.001, 0.005, 0.02, 0.05, 0.1, 0.2, 0.35, 0.5)
SNDR_TOLERANCE_DB = 2.0

# The fourth-order loop runs away near 2.5 steps, so the impulse test
# drives it with half of full scale.
WRAP_AMPLITUDE = 2.0


@pytest.fixture(scope="module")
def design():
    return fourth.design(OSR)


def residual(run, x, design):
    """P Y - B (X - D) - N E of one run, rebuilt outside the loop."""
    samples = x.shape[1]
    d = run.dac1_error + run.dac3_error
    worst = 0.0
    for lane in range(x.shape[0]):
        total = (np.convolve(design.denominator, run.y[lane].astype(float))[:samples]
                 - np.convolve(design.signal, x[lane] - d[lane])[:samples]
                 - np.convolve(design.numerator, run.error[lane])[:samples])
        worst = max(worst, np.max(np.abs(total)))
    return worst


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("osr", [8, 12, 16, 24])
def test_realised_ntf_matches_pydsm(osr):
    realised = fourth.design(osr)
    for frequency in FREQUENCIES:
        wanted = evalTF(realised.ntf, np.exp(2j * np.pi * frequency))
        assert abs(realised.noise(frequency) - wanted) <= 1e-9 * max(1.0, abs(wanted)), frequency

    # zeros on the unit circle, at the resonators' angles
    for product in (realised.c1 * realised.g1, realised.g2):
        angle = np.arccos(1 - product / 2)
        assert abs(realised.noise(angle / (2 * np.pi))) < 1e-9


def test_h1_summed_by_hand(design):
    # h(k) of pydsm's NTF from its zeros and poles, by the difference
    # equation, summed over 400 samples (the poles lie within 0.77)
    zeros, poles, _ = design.ntf
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    h = []
    for k in range(400):
        value = numerator[k] if k <= 4 else 0.0
        for i in range(1, min(k, 4) + 1):
            value -= denominator[i] * h[k - i]
        h.append(value)
    assert np.max(np.abs(poles)) < 0.77
    assert design.h1 == pytest.approx(np.sum(np.abs(h)), rel=1e-9)
    assert design.h1 == pytest.approx(4.698, abs=0.001)


# ----------------------------------------------------------------------------
# Identities
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dac", loop.DACS)
def test_identities_hold_with_mismatch(design, dac):
    units, dac3 = loop.mismatch(SEEDS, table.SIGMA)
    x = table.tone_input([0.4, 1.0, 1.6, 2.2], SAMPLES)
    run = loop.simulate(x, dac, units, dac3, parts=True, design=design)
    assert set(np.unique(run.y)) <= set(range(-loop.OFFSET, loop.ELEMENTS - loop.OFFSET + 1))
    assert np.all(run.u2_peak < loop.OFFSET + 0.5)
    assert residual(run, x, design) < loop.TOLERANCE
    if dac != "ideal":
        assert np.max(np.abs(run.dac1_error)) > 0


def test_garbled_design_breaks_the_loop_identity(design):
    garbled = dataclasses.replace(design, a3=design.a3 * 1.01)
    with pytest.raises(loop.IdentityError, match=r"P Y - B \(X - D\) - N E is not 0"):
        loop.simulate(table.tone_input([1.0], SAMPLES), "ideal", design=garbled)


def test_lanes_take_their_own_designs(design):
    designs = [fourth.design(8), design, design, fourth.design(24)]
    units, dac3 = loop.mismatch(SEEDS, table.SIGMA)
    x = table.tone_input([0.4, 1.0, 1.6, 2.2], SAMPLES)
    together = loop.simulate(x, "shaping", units, dac3, design=designs)
    for lane, entry in enumerate(designs):
        alone = loop.simulate(x[lane:lane + 1], "shaping", units[lane:lane + 1], dac3[lane:lane + 1], design=entry)
        for field in ("y", "error", "carry", "u1_peak", "u2_peak"):
            assert np.array_equal(getattr(together, field)[lane], getattr(alone, field)[0]), (lane, field)
    assert not np.array_equal(together.y[0], together.y[1])


# ----------------------------------------------------------------------------
# Impulse response
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def impulses(design):
    return {path: impulse.response(path, design=design, amplitude=WRAP_AMPLITUDE)
            for path in ("dac1", "dac3", "input")}


def test_fourth_impulse_input_wraps_both_ways(impulses):
    base = impulses["dac1"].base
    assert (base.carry[0] == 1).sum() > 0 and (base.carry[0] == -1).sum() > 0
    assert base.u2_peak[0] < loop.OFFSET + 0.5


@pytest.mark.parametrize("path", ["dac1", "dac3", "input"])
def test_fourth_impulse_follows_the_stf(impulses, path):
    found = impulses[path]
    assert np.max(np.abs(found.delta)) > 1e-5
    assert np.max(np.abs(found.delta - found.expected)) < loop.TOLERANCE


def test_fourth_impulse_on_dac1_is_first_order_shaped(impulses):
    # -(1 - z^-1) times the input impulse's response, equation (1) of the
    # reference with Xmis referred to the output
    dac1, signal = impulses["dac1"], impulses["input"]
    assert dac1.at == signal.at
    shaped = -(signal.delta - np.concatenate([[0.0], signal.delta[:-1]]))
    assert np.max(np.abs(dac1.delta - shaped)) < loop.TOLERANCE
    assert abs(dac1.delta.sum()) < loop.TOLERANCE
    assert abs(signal.delta.sum()) > 0.5 * impulse.SIZE


def test_fourth_impulse_on_dac3_enters_unshaped(impulses, design):
    dac3 = impulses["dac3"]
    carry = dac3.base.carry[0, dac3.at]
    assert carry != 0
    wanted = -loop.CARRY_WEIGHT * carry * impulse.SIZE * design.stf(0.0).real
    assert dac3.delta.sum() == pytest.approx(wanted, rel=1e-6)


# ----------------------------------------------------------------------------
# pydsm
# ----------------------------------------------------------------------------

def test_ideal_sndr_matches_pydsm(design):
    amplitude = loop.FULL_SCALE * 10 ** (-20.0 / 20)
    x = table.tone_input([amplitude], table.SAMPLES)
    run = loop.simulate(x, "ideal", design=design)
    model = spectrum.sndr_db(spectrum.band_powers(run.y[:, table.SETTLE:], table.TONE), table.TONE, OSR)[0]

    result = simulateDSM(second.PYDSM_STEP * (x[0] + second.LEVEL_SHIFT), design.ntf, nlev=second.PYDSM_LEVELS)
    output = np.asarray(result[0]).ravel()[table.SETTLE:] / second.PYDSM_STEP - second.LEVEL_SHIFT
    reference = spectrum.sndr_db(spectrum.band_powers(output, table.TONE), table.TONE, OSR)[0]

    gap = model - reference
    print(f"\nSNDR at -20 dBFS, OSR {OSR}: pydsm {reference:.2f} dB, model {model:.2f} dB, gap {gap:+.2f} dB")
    assert abs(gap) <= SNDR_TOLERANCE_DB


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("call, fragment", [
    (lambda design: fourth.design(0), "osr: 0"),
    (lambda design: fourth.design(2.5), "osr: 2.5"),
    (lambda design: fourth.design(1), "osr: 1 with h_inf 2.5 gives no NTF"),
    (lambda design: fourth.design(OSR, h_inf=1.0), "h_inf: 1.0"),
    (lambda design: fourth.design(OSR, h_inf=1.01), "h_inf: the NTF's impulse response"),
    (lambda design: loop.simulate(np.zeros((1, 64)), "nokit", design=design), "dac: 'nokit'"),
    (lambda design: loop.simulate(np.zeros((3, 64)), "ideal", design=[design, design]),
     "design: 2 designs given for 3 lanes"),
    (lambda design: loop.simulate(np.zeros((1, 64)), "ideal", design=object()), "design: an entry has no numeric c1"),
])
def test_wrong_argument_fails(design, call, fragment):
    with pytest.raises(ValueError, match=fragment):
        call(design)


def test_lowest_osr_realises():
    assert fourth.design(2).osr == 2
