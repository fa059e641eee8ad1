# ----------------------------------------------------------------------------
# test_model.py   identities, impulse response and DR ordering
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mobstone.model import impulse, loop, spectrum, table

SHORT_SEEDS = (1, 2, 3, 4)


# ----------------------------------------------------------------------------
# Identities
# ----------------------------------------------------------------------------

def test_identities_hold_with_mismatch():
    units, dac3 = loop.mismatch(SHORT_SEEDS, table.SIGMA)
    x = table.tone_input([2.5] * 4, 4096)
    for dac in loop.DACS:
        run = loop.simulate(x, dac, units, dac3)
        assert run.y.shape == x.shape
        assert set(np.unique(run.y)) <= set(range(-loop.OFFSET, loop.ELEMENTS - loop.OFFSET + 1))


def test_shaping_without_mismatch_feeds_back_y_exactly():
    # Y = z^-2 X + (1 - z^-1)^2 E, read from the output and the recorded E
    x = table.tone_input([2.0], 2048)
    run = loop.simulate(x, "shaping")
    y, error = run.y[0].astype(float), run.error[0]
    expected = np.zeros_like(y)
    expected[2:] = x[0, :-2] + error[2:] - 2 * error[1:-1] + error[:-2]
    expected[:2] = error[:2] - np.concatenate([[0.0], 2 * error[:1]])
    assert np.max(np.abs(y - expected)) < loop.TOLERANCE


# ----------------------------------------------------------------------------
# Impulse response
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def dac1():
    return impulse.response("dac1")


@pytest.fixture(scope="module")
def dac3():
    return impulse.response("dac3")


def test_impulse_input_wraps_both_ways(dac1):
    carries = dac1.base.carry[0]
    assert (carries == 1).sum() > 0 and (carries == -1).sum() > 0


def test_impulse_on_dac1_is_shaped(dac1):
    # -e at k0 + 2 and +e at k0 + 3: -e (1 - z^-1) z^-2, equation (1) of the
    # reference with Xmis referred to the output through the feedback sign
    at, size = dac1.at, impulse.SIZE
    assert np.max(np.abs(dac1.delta - dac1.expected)) < loop.TOLERANCE
    assert dac1.delta[at + 2] == pytest.approx(-size, abs=loop.TOLERANCE)
    assert dac1.delta[at + 3] == pytest.approx(size, abs=loop.TOLERANCE)
    assert abs(dac1.delta.sum()) < loop.TOLERANCE


def test_impulse_on_dac3_enters_unshaped(dac3):
    # -8 c e at k0 + 2 only, with the signal's delay
    at, size = dac3.at, impulse.SIZE
    carry = dac3.base.carry[0, at]
    assert carry != 0
    assert np.max(np.abs(dac3.delta - dac3.expected)) < loop.TOLERANCE
    assert dac3.delta[at + 2] == pytest.approx(-8 * carry * size, abs=loop.TOLERANCE)
    assert abs(dac3.delta[at + 3]) < loop.TOLERANCE
    assert abs(dac3.delta.sum()) > 1e-3


def test_impulse_paths_differ(dac1, dac3):
    assert np.max(np.abs(dac1.expected - dac3.expected)) > 0


def test_impulse_path_must_be_known():
    with pytest.raises(ValueError, match="path: 'dac2'"):
        impulse.response("dac2")


# ----------------------------------------------------------------------------
# DR ordering, short form: 4 seeds at OSR 32
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def short_ranges():
    """DRs of the short form, or the IdentityError that stopped the model."""
    try:
        result = table.sweep(seeds=SHORT_SEEDS, osrs=(table.HEADLINE_OSR,))
    except loop.IdentityError as error:
        return error
    return table.dynamic_ranges(result)


def gaps_of(short_ranges):
    if isinstance(short_ranges, loop.IdentityError):
        pytest.fail(f"DR ordering not reached: the model stopped at {short_ranges}")
    gaps, reason = table.ordering(short_ranges)
    if gaps is None:
        pytest.fail(f"DR ordering not reached: {reason}")
    return gaps


def test_ordering_shaped_near_ideal(short_ranges):
    gap = gaps_of(short_ranges)["above_ideal"]
    margin = table.ABOVE_IDEAL_DB - gap
    print(f"shaped - ideal = {gap:.2f} dB, at most {table.ABOVE_IDEAL_DB} dB, margin {margin:.2f} dB")
    assert gap <= table.ABOVE_IDEAL_DB, f"DR ordering: shaped lies {gap:.2f} dB above ideal"


@pytest.mark.xfail(strict=True, reason="miss:model_shaped_above_unshaped: in this second-order loop at "
                   "OSR 32 the unshaped 0.25 % mismatch raises the noise floor by a few dB only, so the "
                   "shaped DR lies 4.6 dB (16 seeds) or 6.1 dB (short form) above unshaped, not 10 dB")
def test_ordering_shaped_above_unshaped(short_ranges):
    gap = gaps_of(short_ranges)["above_unshaped"]
    margin = gap - table.ABOVE_UNSHAPED_DB
    print(f"shaped - unshaped = {gap:.2f} dB, at least {table.ABOVE_UNSHAPED_DB} dB, margin {margin:.2f} dB")
    assert gap >= table.ABOVE_UNSHAPED_DB, f"DR ordering: shaped lies only {gap:.2f} dB above unshaped"


def test_ordering_of_a_collapsed_loop_is_a_message():
    flat = [(None, "the noise-limited part rises 0.10 dB per dB, not near 1")]
    ranges = {dac: {32: flat} for dac in loop.DACS}
    gaps, reason = table.ordering(ranges)
    assert gaps is None
    assert reason.startswith("no DR for ideal at OSR 32: the noise-limited part rises 0.10")


@pytest.mark.parametrize("shaped, unshaped, ideal, above_unshaped, above_ideal", [
    (80.0, 70.0, 79.0, 10.0, 1.0),
    (70.0, 80.0, 69.0, -10.0, 1.0),
])
def test_ordering_gaps_in_both_orders(shaped, unshaped, ideal, above_unshaped, above_ideal):
    ranges = {"shaping": {32: [(shaped, None)]}, "thermometer": {32: [(unshaped, None)]},
              "ideal": {32: [(ideal, None)]}}
    gaps, reason = table.ordering(ranges)
    assert reason is None
    assert gaps == {"above_unshaped": pytest.approx(above_unshaped), "above_ideal": pytest.approx(above_ideal)}


@pytest.mark.parametrize("values, median, worst", [
    ([60.0, 70.0, 66.0], 66.0, 60.0),
    ([70.0, 60.0, 66.0], 66.0, 60.0),
    ([66.0, 70.0, 60.0], 66.0, 60.0),
])
def test_median_and_worst_in_any_order(values, median, worst):
    assert table.summary([(value, None) for value in values]) == (median, worst, None)


def test_seed_without_dr_is_named():
    assert table.summary([(70.0, None), (None, "only 2 noise-limited points")]) == (
        None, None, "only 2 noise-limited points")


# ----------------------------------------------------------------------------
# DR estimator
# ----------------------------------------------------------------------------

LEVELS = np.arange(-100.0, 1.0, 5.0)


def curve(slope, peak_level=-5.0, offset=80.0):
    """SNDR rising at `slope` to a peak at `peak_level`, then collapsing."""
    sndr = slope * (LEVELS - peak_level) + offset
    sndr[LEVELS > peak_level] = 0.0
    return sndr


def test_dynamic_range_by_hand():
    # 1 dB per dB, 80 dB at -5 dBFS: 0 dB at -85 dBFS, so 80 dB of DR
    dr, reason = spectrum.dynamic_range(LEVELS, curve(1.0))
    assert reason is None
    assert dr == pytest.approx(80.0)


@pytest.mark.parametrize("slope, passes", [
    (0.69, False), (0.71, True), (1.29, True), (1.31, False),
])
def test_slope_just_past_its_limits(slope, passes):
    dr, reason = spectrum.dynamic_range(LEVELS, curve(slope))
    assert (dr is not None) == passes, reason


@pytest.mark.parametrize("lowest, points", [(10.0, 2), (10.1, 3)])
def test_noise_floor_just_past(lowest, points):
    # three points at least 10 dB below the peak's level, the lowest at `lowest`
    levels = np.array([-40.0, -35.0, -30.0, -10.0])
    sndr = np.array([lowest, lowest + 5.0, lowest + 10.0, 40.0])
    dr, reason = spectrum.dynamic_range(levels, sndr)
    if points == 2:
        assert dr is None and reason.startswith("only 2 noise-limited points"), reason
    else:
        assert reason is None
        assert dr == pytest.approx(-10.0 + 40.0 + lowest)


def test_garbled_curves_fail():
    with pytest.raises(ValueError, match="not rising"):
        spectrum.dynamic_range(LEVELS[::-1], curve(1.0))
    with pytest.raises(ValueError, match="at least 3 points"):
        spectrum.dynamic_range([0.0, 1.0], [1.0, 2.0])
    dr, reason = spectrum.dynamic_range(LEVELS, np.full(LEVELS.size, np.nan))
    assert dr is None and "not finite" in reason


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("call, fragment", [
    (lambda: table.sweep(osrs=(0,)), "osr: 0"),
    (lambda: table.sweep(osrs=(32.5,)), "osr: 32.5"),
    (lambda: table.sweep(sigma=-0.001), "mismatch: -0.001 is negative"),
    (lambda: table.sweep(dacs=("ideal", "nokit")), "dac: 'nokit'"),
    (lambda: table.sweep(levels=20.5), "levels: 20.5"),
    (lambda: table.sweep(levels=2), "levels: 2"),
    (lambda: table.sweep(seeds=()), "seeds: none"),
])
def test_wrong_argument_fails(call, fragment):
    with pytest.raises(ValueError, match=fragment):
        call()


# ----------------------------------------------------------------------------
# Stable input and circuit scaling
# ----------------------------------------------------------------------------

def test_largest_stable_input_stops_at_the_first_runaway():
    amplitude, swing = table.largest_stable(seeds=(1, 2), amplitudes=(2.8, 2.9, 3.0, 3.1), samples=2 ** 14)
    assert amplitude == pytest.approx(2.9)
    assert 4.0 < swing < table.U1_BOUND


def test_circuit_scaling_by_hand():
    # 2 Cu (vrefp - vrefn) / Cs = 2 x 66.67 fF x 0.8 V / 1 pF, and / 2 pF
    assert table.volts_per_step_input() == pytest.approx(0.10667, rel=1e-4)
    assert table.volts_per_step_integrator() == pytest.approx(0.05333, rel=1e-4)
