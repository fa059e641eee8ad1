# ----------------------------------------------------------------------------
# test_model_second.py   ideal loop against pydsm and the textbook
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mobstone.model import second, spectrum, table

OSR = 32
DR_TOLERANCE_DB = 2.0
SQNR_TOLERANCE_DB = 3.0


@pytest.fixture(scope="module")
def model_curve():
    result = table.sweep(dacs=("ideal",), seeds=(1,), osrs=(OSR,))
    return result.levels, result.sndr["ideal"][0, :, 0]


# ----------------------------------------------------------------------------
# pydsm
# ----------------------------------------------------------------------------

def test_pydsm_dr_matches_model(model_curve):
    levels, sndr = model_curve
    model_dr, model_reason = spectrum.dynamic_range(levels, sndr)
    pydsm_dr, pydsm_reason = second.pydsm_dynamic_range(len(levels), table.SAMPLES, OSR)
    assert model_dr is not None, model_reason
    assert pydsm_dr is not None, pydsm_reason

    gap = pydsm_dr - model_dr
    print(f"\nDR at OSR {OSR}: pydsm {pydsm_dr:.2f} dB, model {model_dr:.2f} dB, gap {gap:+.2f} dB")
    assert abs(gap) <= DR_TOLERANCE_DB


# ----------------------------------------------------------------------------
# Textbook SQNR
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


@pytest.mark.parametrize("osr", [0, 32.5, True])
def test_textbook_sqnr_refuses_osr(osr):
    with pytest.raises(ValueError, match="osr"):
        second.textbook_sqnr_db(-20.0, osr)


def test_textbook_sqnr_refuses_level():
    with pytest.raises(ValueError, match="level"):
        second.textbook_sqnr_db(float("nan"), OSR)
