# ----------------------------------------------------------------------------
# second.py   pydsm runs and hand estimates of the loop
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
# dither small inputs and the floor at OSR 32 comes out about 1.9 dB lower.
LEVEL_SHIFT = 0.5


# ----------------------------------------------------------------------------
# pydsm simulation
# ----------------------------------------------------------------------------

def pydsm_outputs(inputs, shift=LEVEL_SHIFT):
    """Outputs of pydsm's loop with the model's NTF and levels, settling samples dropped."""
    outputs = np.empty((len(inputs), inputs.shape[1] - table.SETTLE))
    for row, signal in enumerate(inputs):
        result = simulateDSM(PYDSM_STEP * (signal + shift), NTF, nlev=PYDSM_LEVELS)
        outputs[row] = np.asarray(result[0]).ravel()[table.SETTLE:] / PYDSM_STEP - shift
    return outputs


def pydsm_curve(levels=table.LEVEL_COUNT, samples=table.SAMPLES, osr=table.HEADLINE_OSR, shift=LEVEL_SHIFT):
    """SNDR in dB against input level (dBFS) of pydsm's loop with the same NTF.

    The tone, settling samples and spectrum are those of table.sweep.
    `shift` (units) moves pydsm's levels down to the model's.
    """
    levels = table.input_levels(levels)
    samples = table.check_count("samples", samples, 1)
    osr = spectrum.check_osr(osr)
    outputs = pydsm_outputs(table.tone_input(table.amplitude(levels), samples), shift)
    powers = spectrum.band_powers(outputs, table.TONE)
    return levels, spectrum.sndr_db(powers, table.TONE, osr)


def pydsm_floor_dbfs(samples=table.SAMPLES, osr=table.HEADLINE_OSR, tone=table.TONE, shift=LEVEL_SHIFT):
    """Small-signal floor of pydsm's loop in dBFS, over the levels and phases of table.floors."""
    samples = table.check_count("samples", samples, 1)
    osr = spectrum.check_osr(osr)
    points = [(level, phase) for level in table.FLOOR_LEVELS for phase in table.start_phases()]
    inputs = table.tone_input(table.amplitude([level for level, _ in points]), samples, tone,
                              [phase for _, phase in points])
    powers = spectrum.band_powers(pydsm_outputs(inputs, shift), tone)
    noise = spectrum.noise_power(powers, tone, osr).mean()
    return float(spectrum.level_db(noise, table.full_scale_power(samples, tone)))


# ----------------------------------------------------------------------------
# Textbook quantization noise
# ----------------------------------------------------------------------------

def check_level(level_dbfs):
    if isinstance(level_dbfs, bool) or not isinstance(level_dbfs, numbers.Real) or not math.isfinite(level_dbfs):
        raise ValueError(f"level: {level_dbfs!r} is not a finite number of dBFS")
    return float(level_dbfs)


def textbook_noise(osr):
    """In-band quantization noise of a second-order loop, in steps squared.

    The error is taken as white with power step^2 / 12, and (1 - z^-1)^2
    leaves pi^4 / (5 osr^5) of it in band.
    """
    osr = spectrum.check_osr(osr)
    return 1 / 12 * math.pi ** 4 / (5 * osr ** 5)


def sine_power():
    """Power of a 0 dBFS sine, in steps squared."""
    return loop.FULL_SCALE ** 2 / 2


def textbook_sqnr_db(level_dbfs, osr):
    """Peak SQNR in dB of a second-order loop for a sine at the given level."""
    osr = spectrum.check_osr(osr)
    level_dbfs = check_level(level_dbfs)
    return level_dbfs + 10 * math.log10(sine_power() / textbook_noise(osr))


def textbook_floor_dbfs(osr):
    """Floor of the ideal DAC in dBFS by the textbook noise."""
    return 10 * math.log10(textbook_noise(osr) / sine_power())


# ----------------------------------------------------------------------------
# Hand estimate of the unshaped floor
# ----------------------------------------------------------------------------

def code_zero_error(units):
    """Error of the thermometer DAC at y = 0 off the line through y = -1 and y = +1.

    Codes Y = 3, 4 and 5 switch on the units 0..2, then unit 3, then unit 4
    (counting from 0). The line through the errors at codes 3 and 5 is a
    gain and an offset, which leave the noise alone, and code 4 sits
    (e3 - e4) / 2 off it.
    """
    units = np.asarray(units, dtype=float)
    if units.shape != (loop.ELEMENTS,) or not np.all(np.isfinite(units)):
        raise ValueError(f"units: {loop.ELEMENTS} finite unit errors needed, got shape {units.shape}")
    return (units[3] - units[4]) / 2


def unshaped_floor_dbfs(units, osr, indicator=None):
    """Hand estimate of the thermometer DAC's floor at -60 dBFS, in dBFS.

    At -60 dBFS the loop toggles between y = -1, 0 and +1, so the DAC's
    noise is the code-0 error switched by the indicator of y = 0. Taken as
    white and on half of the time, the indicator has power 1/4, of which
    1 / OSR lies in band, so the error adds ((e3 - e4) / 2)^2 / (4 OSR) to
    the textbook quantization noise. `indicator` replaces 1 / (4 OSR) with
    a measured in-band power of the indicator, in steps squared.
    """
    osr = spectrum.check_osr(osr)
    share = 1 / (4 * osr) if indicator is None else float(indicator)
    if not math.isfinite(share) or share < 0:
        raise ValueError(f"indicator: {indicator!r} is not an in-band power")
    noise = textbook_noise(osr) + code_zero_error(units) ** 2 * share
    return 10 * math.log10(noise / sine_power())


def indicator_power(y, osr, tone=table.TONE):
    """In-band power of the indicator of y = 0, mean over records, in steps squared.

    The records (lanes by samples, settling dropped) are windowed as the
    floors are, and the indicator's mean and the tone's lobe are left out.
    """
    y = np.atleast_2d(y)
    if y.size == 0:
        raise ValueError("y: no records")
    indicator = (y == 0).astype(float)
    indicator -= indicator.mean(axis=1, keepdims=True)
    powers = spectrum.band_powers(indicator, tone)
    noise = spectrum.noise_power(powers, tone, osr).mean()
    return float(noise / table.full_scale_power(y.shape[1], tone) * sine_power())
