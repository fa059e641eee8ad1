# ----------------------------------------------------------------------------
# test_model.py   identities, impulse response, floors and DR ordering
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mobstone.model import impulse, loop, spectrum, table

SHORT_SEEDS = (1, 2, 3, 4)
SHORT_OSRS = (table.HEADLINE_OSR, table.ORDERING_OSR)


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
# DR ordering, short form: 4 seeds at OSR 32 and 64, both tones
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def short_ranges():
    """DRs of the short form by tone, or the IdentityError that stopped the model."""
    try:
        stable = table.stable_dbfs(table.largest_stable(seeds=SHORT_SEEDS)[0])
        return {tone: table.dynamic_ranges(table.floors(seeds=SHORT_SEEDS, osrs=SHORT_OSRS, tone=tone), stable)
                for tone in table.TONES}
    except loop.IdentityError as error:
        return error


def gaps_of(short_ranges, osr):
    if isinstance(short_ranges, loop.IdentityError):
        pytest.fail(f"DR ordering not reached: the model stopped at {short_ranges}")
    gaps, reason = table.ordering(short_ranges[table.TONE], osr)
    if gaps is None:
        pytest.fail(f"DR ordering not reached: {reason}")
    return gaps


def test_ordering_at_osr_64(short_ranges):
    gaps = gaps_of(short_ranges, table.ORDERING_OSR)
    spread = table.resolution(short_ranges[table.TONES[0]], short_ranges[table.TONES[1]], table.ORDERING_OSR)
    print(f"OSR {table.ORDERING_OSR}: shaped - unshaped = {gaps['above_unshaped']:.2f} dB "
          f"(at least {table.ABOVE_UNSHAPED_DB:g}), shaped - ideal = {gaps['above_ideal']:.2f} dB "
          f"(at most the resolution {spread:.2f})")
    assert table.ordering_misses(gaps, spread) == []


@pytest.mark.parametrize("above_unshaped, above_ideal, misses", [
    (4.99, 0.0, ["shaped lies 4.99 dB above unshaped, not 5 dB"]),
    (5.00, 0.0, []),
    (8.00, 1.51, ["shaped lies 1.51 dB above ideal, more than the resolution 1.50 dB"]),
    (8.00, 1.50, []),
    (float("nan"), 0.0, ["shaped lies nan dB above unshaped, not 5 dB"]),
])
def test_ordering_limits_just_past(above_unshaped, above_ideal, misses):
    gaps = {"above_unshaped": above_unshaped, "above_ideal": above_ideal}
    assert table.ordering_misses(gaps, 1.5) == misses


@pytest.mark.xfail(strict=True, reason="miss:model_shaped_above_unshaped: in this second-order loop at "
                   "OSR 32 the unshaped mismatch floor lies near the in-band quantization noise, so shaping "
                   "wins back about 2 dB (1.9 dB median of 16 seeds), not 10 dB")
def test_ordering_shaped_above_unshaped_at_osr_32(short_ranges):
    gaps = gaps_of(short_ranges, table.HEADLINE_OSR)
    print(f"OSR {table.HEADLINE_OSR}: shaped - unshaped = {gaps['above_unshaped']:.2f} dB, at least "
          f"{table.HEADLINE_ABOVE_UNSHAPED_DB:g} dB")
    assert table.ordering_misses(gaps, float("inf"), table.HEADLINE_ABOVE_UNSHAPED_DB) == []


def test_ordering_of_a_missing_dac_is_a_message():
    ranges = {dac: {32: np.array([70.0])} for dac in ("ideal", "thermometer")}
    gaps, reason = table.ordering(ranges, 32)
    assert gaps is None
    assert reason == "no shaping DR was computed at OSR 32"
    gaps, reason = table.ordering({dac: {32: np.array([70.0])} for dac in loop.DACS}, 64)
    assert gaps is None and reason == "no ideal DR was computed at OSR 64"


@pytest.mark.parametrize("shaped, unshaped, ideal, above_unshaped, above_ideal", [
    (80.0, 70.0, 79.0, 10.0, 1.0),
    (70.0, 80.0, 69.0, -10.0, 1.0),
])
def test_ordering_gaps_in_both_orders(shaped, unshaped, ideal, above_unshaped, above_ideal):
    ranges = {"shaping": {64: np.array([shaped])}, "thermometer": {64: np.array([unshaped])},
              "ideal": {64: np.array([ideal])}}
    gaps, reason = table.ordering(ranges)
    assert reason is None
    assert gaps == {"above_unshaped": pytest.approx(above_unshaped), "above_ideal": pytest.approx(above_ideal)}


@pytest.mark.parametrize("values, median, worst", [
    ([60.0, 70.0, 66.0], 66.0, 60.0),
    ([70.0, 60.0, 66.0], 66.0, 60.0),
    ([66.0, 70.0, 60.0], 66.0, 60.0),
])
def test_median_and_worst_in_any_order(values, median, worst):
    assert table.summary(values) == (median, worst)


@pytest.mark.parametrize("values", [[], [70.0, float("nan")], [float("inf")]])
def test_summary_of_garbled_values_fails(values):
    with pytest.raises(ValueError, match="DR: no values"):
        table.summary(values)


@pytest.mark.parametrize("first, second, spread", [
    ((80.0, 70.0), (79.0, 73.0), 3.0),
    ((79.0, 73.0), (80.0, 70.0), 3.0),
    ((80.0, 73.0), (76.0, 72.0), 4.0),
])
def test_resolution_is_the_largest_change_in_both_orders(first, second, spread):
    one = {"ideal": {64: np.array([first[0]])}, "thermometer": {64: np.array([first[1]])}}
    two = {"ideal": {64: np.array([second[0]])}, "thermometer": {64: np.array([second[1]])}}
    assert table.resolution(one, two, 64) == pytest.approx(spread)


def test_resolution_needs_both_tones():
    one = {"ideal": {64: np.array([80.0])}}
    with pytest.raises(ValueError, match="no ideal DR at OSR 32"):
        table.resolution(one, one, 32)
    with pytest.raises(ValueError, match="no ideal DR at OSR 64 for both"):
        table.resolution(one, {}, 64)


# ----------------------------------------------------------------------------
# Floor and DR by hand
# ----------------------------------------------------------------------------

def floors_of(noise, reference=2.0, levels=(-60.0, -50.0)):
    """A Floors record with given noise powers, one case, levels by phases by one OSR."""
    noise = np.asarray(noise, dtype=float).reshape(1, len(levels), -1, 1)
    return table.Floors(tone=table.TONE, osrs=(32,), levels=levels, reference=reference,
                        noise={"ideal": noise}, seeds=(1,), units={"ideal": np.zeros((1, 7))})


def test_floor_is_the_power_mean_by_hand():
    # noise 1, 3 at -60 dBFS and 2, 6 at -50 dBFS: mean 3, reference 2e8,
    # so 10 log10(3 / 2e8) = -78.24 dBFS, and DR = -3 + 78.24 = 75.24 dB
    result = floors_of([1.0, 3.0, 2.0, 6.0], reference=2e8)
    assert table.floor_dbfs(result, "ideal")[0, 0] == pytest.approx(-78.239, abs=1e-3)
    assert table.floor_dbfs(result, "ideal", levels=[-60.0])[0, 0] == pytest.approx(-80.0, abs=1e-9)
    ranges = table.dynamic_ranges(result, -3.0)
    assert ranges["ideal"][32][0] == pytest.approx(75.239, abs=1e-3)


def test_full_scale_reference_against_the_window():
    # a sine of amplitude 4 puts (4 / 2)^2 sum(w)^2 into its peak bin; the
    # whole lobe holds (4 / 2)^2 N sum(w^2), Parseval over the window's
    # transform
    from scipy.signal import windows
    window = windows.blackmanharris(table.SAMPLES, sym=False)
    expected = 4.0 * table.SAMPLES * np.sum(window ** 2)
    assert table.full_scale_power() == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("call, fragment", [
    (lambda: table.floor_dbfs(floors_of([1.0, 1.0]), "shaping"), "no floor was run for 'shaping'"),
    (lambda: table.floor_dbfs(floors_of([1.0, 1.0]), "ideal", levels=[-55.0]), "-55 dBFS was not run"),
    (lambda: table.floor_dbfs(floors_of([1.0, 0.0]), "ideal", levels=[-50.0]), "not positive"),
    (lambda: table.floor_dbfs(floors_of([1.0, float("nan")]), "ideal"), "not finite"),
    (lambda: table.floor_dbfs(floors_of([1.0, 1.0], reference=0.0), "ideal"), "reference: 0.0"),
    (lambda: table.dynamic_ranges(floors_of([1.0, 1.0]), None), "stable input: None"),
    (lambda: table.stable_dbfs(None), "runs away at every amplitude"),
])
def test_garbled_floor_input_fails(call, fragment):
    with pytest.raises(ValueError, match=fragment):
        call()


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
    (lambda: table.floors(levels=()), "levels: none"),
    (lambda: table.floors(phases=0), "phases: 0"),
    (lambda: table.floors(osrs=(256,)), "not inside the band of OSR 256"),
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


# ----------------------------------------------------------------------------
# DAC1 and DAC3 parts of the fed-back error
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def parted():
    units, dac3 = loop.mismatch((1,), table.SIGMA)
    x = table.tone_input([2.5], 4096)
    return x, loop.simulate(x, "shaping", units, dac3, parts=True), dac3[0]


def test_dac_parts_add_to_the_fed_back_error(parted):
    # D(k - 2) = X(k - 2) - Y(k) + E(k) - 2 E(k - 1) + E(k - 2), read from
    # the loop's identity instead of from the DACs
    x, run, _ = parted
    y, error = run.y[0].astype(float), run.error[0]
    fed_back = x[0, :-2] - y[2:] + error[2:] - 2 * error[1:-1] + error[:-2]
    parts = run.dac1_error[0] + run.dac3_error[0]
    assert np.max(np.abs(parts[:-2] - fed_back)) < loop.TOLERANCE
    assert np.max(np.abs(run.dac1_error[0])) > 0 and np.max(np.abs(run.dac3_error[0])) > 0


def test_dac3_part_is_the_carry_times_its_error(parted):
    _, run, dac3 = parted
    assert (run.carry[0] != 0).sum() > 10
    assert np.max(np.abs(run.dac3_error[0] - loop.CARRY_WEIGHT * run.carry[0] * dac3)) < loop.TOLERANCE


def test_hump_splits_the_shaping_error():
    found = table.hump(seeds=(1, 2), levels=(-40.0, -30.0), osrs=(32,), samples=2 ** 14)
    parts = found[32]
    assert set(parts) == {"ideal", "noise", "dac1", "dac3", "dac"}
    assert all(len(values) == 2 for values in parts.values())
    assert np.all(np.isfinite(parts["ideal"])) and np.all(np.isfinite(parts["dac1"]))
    assert parts["dac"][1] >= max(parts["dac1"][1], parts["dac3"][1]) - 3.0


# ----------------------------------------------------------------------------
# OSR of the fourth-order variant
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, chosen", [
    ({16: 85.4, 18: 89.9, 20: 94.0}, 18),
    ({20: 94.0, 18: 89.9, 16: 85.4}, 18),
    ({16: 88.0, 20: 94.0}, 16),
    ({20: 94.0, 16: 88.0}, 16),
    ({16: 89.0, 20: 93.0}, 16),
    ({20: 93.0, 16: 89.0}, 16),
])
def test_nearest_osr_in_both_orders(values, chosen):
    assert table.nearest(values, 91.0) == chosen


@pytest.mark.parametrize("values, fragment", [
    ({}, "no values"),
    ({16: None, 18: 90.0}, "16 has no finite value"),
    ({16: float("nan")}, "16 has no finite value"),
])
def test_nearest_of_garbled_values_fails(values, fragment):
    with pytest.raises(ValueError, match=fragment):
        table.nearest(values, 91.0)
