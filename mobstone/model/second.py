# ----------------------------------------------------------------------------
# second.py   pydsm and textbook checks of the ideal loop
# ----------------------------------------------------------------------------

import math
import numbers

import numpy as np
from pydsm.delsig import simulateDSM

from mobstone.model import loop, spectrum, table

# (1 - z^-1)^2 as zeros, poles and gain
NTF = ([1.0, 1.0], [0.0, 0.0], 1.0)

# pydsm places its 8 levels at the odd numbers -7..7, two apart, so the
# input is doubled and the output halved to give a step of one unit.
PYDSM_LEVELS = 8
PYDSM_STEP = 2.0

# Halved, pydsm's levels are -3.5..3.5, while the model's quantizer
# includes zero (-4..3). Both input and output are shifted by half a step
# to give pydsm the model's levels. Without the shift, the mid-rise levels
# dither small inputs and the DR at OSR 32 comes out about 5 dB higher.
LEVEL_SHIFT = 0.5


# ----------------------------------------------------------------------------
# pydsm simulation
# ----------------------------------------------------------------------------

def pydsm_curve(levels=table.LEVEL_COUNT, samples=table.SAMPLES, osr=table.HEADLINE_OSR, shift=LEVEL_SHIFT):
    """SNDR in dB against input level (dBFS) of pydsm's loop with the same NTF.

    The tone, settling samples and spectrum are those of table.sweep.
    `shift` (units) moves pydsm's levels down to the model's.
    """
    levels = table.input_levels(levels)
    samples = table.check_count("samples", samples, 1)
    osr = spectrum.check_osr(osr)
    amplitudes = loop.FULL_SCALE * 10 ** (levels / 20)
    inputs = table.tone_input(amplitudes, samples)

    outputs = np.empty((len(levels), samples))
    for row, signal in enumerate(inputs):
        result = simulateDSM(PYDSM_STEP * (signal + shift), NTF, nlev=PYDSM_LEVELS)
        outputs[row] = np.asarray(result[0]).ravel()[table.SETTLE:] / PYDSM_STEP - shift

    powers = spectrum.band_powers(outputs, table.TONE)
    return levels, spectrum.sndr_db(powers, table.TONE, osr)


def pydsm_dynamic_range(levels=table.LEVEL_COUNT, samples=table.SAMPLES, osr=table.HEADLINE_OSR,
                        shift=LEVEL_SHIFT):
    """DR in dB of pydsm's loop, and the reason where there is none."""
    return spectrum.dynamic_range(*pydsm_curve(levels, samples, osr, shift))


# ----------------------------------------------------------------------------
# Textbook SQNR
# ----------------------------------------------------------------------------

def textbook_sqnr_db(level_dbfs, osr):
    """Peak SQNR in dB of a second-order loop for a sine at the given level.

    The quantization error is taken as white with power step^2 / 12, and
    (1 - z^-1)^2 leaves step^2 / 12 times pi^4 / (5 osr^5) of it in band.
    The step is one unit, and full scale is a sine of 4 units.
    """
    osr = spectrum.check_osr(osr)
    if isinstance(level_dbfs, bool) or not isinstance(level_dbfs, numbers.Real) or not math.isfinite(level_dbfs):
        raise ValueError(f"level: {level_dbfs!r} is not a finite number of dBFS")

    amplitude = loop.FULL_SCALE * 10 ** (level_dbfs / 20)
    signal = amplitude ** 2 / 2
    noise = 1 / 12 * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(signal / noise)
