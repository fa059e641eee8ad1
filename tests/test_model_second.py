# ----------------------------------------------------------------------------
# test_model_second.py   floors against pydsm, the textbook and hand
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mobstone.model import loop, second, table

OSR = 32
HAND_OSRS = (32, 64)
HAND_SEED = 1
FLOOR_TOLERANCE_DB = 2.0
SQNR_TOLERANCE_DB = 3.0
HAND_TOLERANCE_DB = 3.0
INDICATOR_TOLERANCE_DB = 1.0


@pytest.fixture(scope="module")
def model_curve():
    result = table.sweep(dacs=("ideal",), seeds=(1,), osrs=(OSR,))
    return result.levels, result.sndr["ideal"][0, :, 0]


@pytest.fixture(scope="module")
def hand_floors():
    return table.floors(dacs=("ideal", "thermometer"), seeds=(HAND_SEED,), osrs=HAND_OSRS)


# ----------------------------------------------------------------------------
# pydsm
# ----------------------------------------------------------------------------

def test_pydsm_floor_matches_model(hand_floors):
    model = table.floor_dbfs(hand_floors, "ideal")[0, HAND_OSRS.index(OSR)]
    check = second.pydsm_floor_dbfs(osr=OSR)
    gap = check - model
    print(f"\nfloor at OSR {OSR}: pydsm {check:.2f} dBFS, model {model:.2f} dBFS, gap {gap:+.2f} dB")
    assert abs(gap) <= FLOOR_TOLERANCE_DB


# ----------------------------------------------------------------------------
# Textbook quantization noise
# ----------------------------------------------------------------------------

def test_textbook_sqnr_matches_model(model_curve):
    levels, sndr = model_curve
    (index,) = np.flatnonzero(np.isclose(levels, -20.0))

    # in-band noise 1/12 * pi^4 / (5 * 32^5) = 4.84e-8, or -73.2 dB of a
    # step squared, and signal (4 * 0.1)^2 / 2 = 8e-2 at -20 dBFS, so
    # about 62.2 dB
    textbook = second.textbook_sqnr_db(-20.0, OSR)
    gap = sndr[index] - textbook
    print(f"\nSNDR at -20 dBFS, OSR {OSR}: textbook {textbook:.2f} dB, "
          f"model {sndr[index]:.2f} dB, gap {gap:+.2f} dB")
    assert abs(gap) <= SQNR_TOLERANCE_DB


def test_textbook_sqnr_hand_value():
    # 0 dBFS at OSR 64: signal 4^2 / 2 = 8, noise pi^4 / (60 * 64^5)
    # = 97.409 / 6.4425e10 = 1.5120e-9, and 10 log10(8 / 1.5120e-9)
    # = 10 log10(5.2910e9) = 97.235 dB
    assert second.textbook_sqnr_db(0.0, 64) == pytest.approx(97.235, abs=0.001)
    assert second.textbook_floor_dbfs(64) == pytest.approx(-97.235, abs=0.001)


@pytest.mark.parametrize("osr", HAND_OSRS)
def test_textbook_floor_matches_ideal(hand_floors, osr):
    model = table.floor_dbfs(hand_floors, "ideal")[0, HAND_OSRS.index(osr)]
    textbook = second.textbook_floor_dbfs(osr)
    gap = model - textbook
    print(f"\nideal floor at OSR {osr}: textbook {textbook:.2f} dBFS, model {model:.2f} dBFS, gap {gap:+.2f} dB")
    assert abs(gap) <= HAND_TOLERANCE_DB


@pytest.mark.parametrize("osr", [0, 32.5, True])
def test_textbook_sqnr_refuses_osr(osr):
    with pytest.raises(ValueError, match="osr"):
        second.textbook_sqnr_db(-20.0, osr)


def test_textbook_sqnr_refuses_level():
    with pytest.raises(ValueError, match="level"):
        second.textbook_sqnr_db(float("nan"), OSR)


# ----------------------------------------------------------------------------
# Unshaped floor by hand
# ----------------------------------------------------------------------------

def test_unshaped_floor_hand_value():
    # e3 - e4 = 0.005, so (0.0025)^2 / (4 x 32) = 4.883e-8 on top of
    # 4.844e-8 of quantization noise, and 10 log10(9.727e-8 / 8) = -79.15
    units = np.zeros(loop.ELEMENTS)
    units[3], units[4] = 0.003, -0.002
    assert second.code_zero_error(units) == pytest.approx(0.0025)
    assert second.unshaped_floor_dbfs(units, 32) == pytest.approx(-79.150, abs=0.005)


def test_code_zero_error_takes_units_3_and_4_in_both_orders():
    units = np.arange(loop.ELEMENTS) * 1e-3
    assert second.code_zero_error(units) == pytest.approx(-0.5e-3)
    assert second.code_zero_error(units[::-1]) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("units, indicator, fragment", [
    (np.zeros(6), None, "units: 7 finite"),
    (np.full(7, np.nan), None, "units: 7 finite"),
    (np.zeros(7), -1.0, "indicator: -1.0"),
    (np.zeros(7), float("nan"), "indicator: nan"),
])
def test_unshaped_estimate_refuses_garbled_input(units, indicator, fragment):
    with pytest.raises(ValueError, match=fragment):
        second.unshaped_floor_dbfs(units, 32, indicator)


@pytest.mark.xfail(strict=True, reason="miss:model_unshaped_floor_by_hand: the indicator of code 0 is not "
                   "white at small inputs, because it follows the tone's slow swing; its in-band power at "
                   "-60 dBFS is 5.6 (OSR 32) and 11 (OSR 64) times the white share, so the estimate reads "
                   "5.3 and 8.3 dB below the thermometer floor of seed 1")
@pytest.mark.parametrize("osr", HAND_OSRS)
def test_unshaped_floor_by_hand(hand_floors, osr):
    model = table.floor_dbfs(hand_floors, "thermometer")[0, HAND_OSRS.index(osr)]
    hand = second.unshaped_floor_dbfs(hand_floors.units["thermometer"][0], osr)
    gap = model - hand
    print(f"\nthermometer floor at OSR {osr}, seed {HAND_SEED}: hand {hand:.2f} dBFS, "
          f"model {model:.2f} dBFS, gap {gap:+.2f} dB")
    assert abs(gap) <= HAND_TOLERANCE_DB


@pytest.fixture(scope="module")
def small_signal_codes():
    units, _ = loop.mismatch((HAND_SEED,), table.SIGMA)
    lanes = len(table.start_phases())
    x = table.tone_input(table.amplitude([-60.0] * lanes), table.SAMPLES, table.TONE, table.start_phases())
    run = loop.simulate(x, "thermometer", np.repeat(units, lanes, axis=0), np.zeros(lanes))
    return units[0], run.y[:, table.SETTLE:]


@pytest.mark.parametrize("osr", HAND_OSRS)
def test_unshaped_floor_with_the_indicators_own_power(hand_floors, small_signal_codes, osr):
    # the same estimate with the indicator's in-band power measured on the
    # run instead of taken as white: the decomposition itself must hold
    units, codes = small_signal_codes
    model = table.floor_dbfs(hand_floors, "thermometer", levels=[-60.0])[0, HAND_OSRS.index(osr)]
    power = second.indicator_power(codes, osr)
    estimate = second.unshaped_floor_dbfs(units, osr, power)
    print(f"\nOSR {osr}: indicator in band {power:.4f} against {1 / (4 * osr):.4f} if white, "
          f"estimate {estimate:.2f} dBFS, model at -60 dBFS {model:.2f} dBFS")
    assert abs(model - estimate) <= INDICATOR_TOLERANCE_DB


def test_indicator_power_of_a_white_indicator_by_hand():
    # a fair coin's indicator has power 1/4, and 1/32 of it in band at OSR 16
    codes = np.random.default_rng(5).integers(0, 2, size=(4, table.SAMPLES))
    assert second.indicator_power(codes, 16) == pytest.approx(1 / 64, rel=0.05)


def test_indicator_power_needs_records():
    with pytest.raises(ValueError, match="y: no records"):
        second.indicator_power(np.zeros((1, 0)), 32)
