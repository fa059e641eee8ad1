# ----------------------------------------------------------------------------
# spectrum.py   in-band SNDR and dynamic range of output records
# ----------------------------------------------------------------------------

import numpy as np
from scipy.signal import windows

# A 4-term Blackman-Harris window keeps a tone within 4 bins of its own.
LOBE = 4
NOISE_FLOOR_DB = 10.0
BELOW_PEAK_DB = 10.0
# A noise floor that grows with the signal, as the thermometer DAC's does
# when more codes toggle, makes the curve rise faster than 1 dB per dB.
SLOPE_RANGE = (0.7, 1.3)
CHUNK = 64


def check_osr(osr):
    if isinstance(osr, bool) or not isinstance(osr, (int, np.integer)) or osr < 1:
        raise ValueError(f"osr: {osr!r} is not a whole number of at least 1")
    return int(osr)


def band_powers(records, tone):
    """Windowed power spectrum of each record (lanes by samples), one row a lane."""
    records = np.atleast_2d(records)
    samples = records.shape[1]
    if not LOBE < tone < samples // 2 - LOBE:
        raise ValueError(f"tone: bin {tone} is not clear of DC and Nyquist in {samples} samples")
    window = windows.blackmanharris(samples, sym=False)
    powers = []
    for start in range(0, records.shape[0], CHUNK):
        chunk = records[start:start + CHUNK].astype(float)
        powers.append(np.abs(np.fft.rfft(chunk * window, axis=1)) ** 2)
    return np.concatenate(powers)


def sndr_db(powers, tone, osr):
    """SNDR of each lane in the band up to fs / (2 osr), DC lobe left out."""
    osr = check_osr(osr)
    samples = 2 * (powers.shape[1] - 1)
    edge = samples // (2 * osr)
    if tone + LOBE > edge:
        raise ValueError(f"tone: bin {tone} is not inside the band of OSR {osr} (bins up to {edge})")
    signal = powers[:, tone - LOBE:tone + LOBE + 1].sum(axis=1)
    noise = powers[:, LOBE + 1:edge + 1].sum(axis=1) - signal
    with np.errstate(divide="ignore"):
        return 10 * np.log10(signal / noise)


def dynamic_range(levels, sndr):
    """DR in dB from an SNDR curve, and the reason where there is none.

    DR runs from the input level of peak SNDR down to the level where a
    line fitted to the noise-limited part of the curve reaches 0 dB. The
    noise-limited part holds the points at least 10 dB below the peak's
    level whose SNDR is above 10 dB, because lower down a single record is
    noisy and idle tones of the loop can fall on the signal. A curve with
    fewer than three such points, or whose fit does not rise near 1 dB per
    dB, gives no DR.
    """
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if levels.shape != sndr.shape or levels.size < 3:
        raise ValueError(f"levels and sndr: shapes {levels.shape} and {sndr.shape}, at least 3 points each")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("levels: not rising")
    if not np.all(np.isfinite(sndr)):
        return None, "the SNDR curve holds a value that is not finite"

    peak = int(np.argmax(sndr))
    part = (levels <= levels[peak] - BELOW_PEAK_DB) & (sndr > NOISE_FLOOR_DB)
    if part.sum() < 3:
        return None, f"only {int(part.sum())} noise-limited points below the peak at {levels[peak]:g} dBFS"
    slope, intercept = np.polyfit(levels[part], sndr[part], 1)
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        return None, f"the noise-limited part rises {slope:.2f} dB per dB, not near 1"
    return float(levels[peak] + intercept / slope), None
