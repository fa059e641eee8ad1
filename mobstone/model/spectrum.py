# ----------------------------------------------------------------------------
# spectrum.py   in-band signal, noise and SNDR of output records
# ----------------------------------------------------------------------------

import numpy as np
from scipy.signal import windows

# A 4-term Blackman-Harris window keeps a tone within 4 bins of its own.
LOBE = 4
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


def band_edge(powers, tone, osr):
    """Last bin of the band up to fs / (2 osr), which must hold the tone's lobe."""
    osr = check_osr(osr)
    samples = 2 * (np.shape(powers)[-1] - 1)
    edge = samples // (2 * osr)
    if tone + LOBE > edge:
        raise ValueError(f"tone: bin {tone} is not inside the band of OSR {osr} (bins up to {edge})")
    return edge


def signal_power(powers, tone):
    """Power in the tone's main lobe, one value a lane."""
    return np.atleast_2d(powers)[:, tone - LOBE:tone + LOBE + 1].sum(axis=1)


def noise_power(powers, tone, osr):
    """In-band power of each lane with the DC lobe and the tone's lobe left out."""
    powers = np.atleast_2d(powers)
    edge = band_edge(powers, tone, osr)
    return powers[:, LOBE + 1:edge + 1].sum(axis=1) - signal_power(powers, tone)


def sndr_db(powers, tone, osr):
    """SNDR of each lane in the band up to fs / (2 osr), DC lobe left out."""
    noise = noise_power(powers, tone, osr)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(signal_power(powers, tone) / noise)


def level_db(power, reference):
    """Power in dB against a reference power, which both must be positive and finite."""
    power = np.asarray(power, dtype=float)
    if not np.isfinite(reference) or reference <= 0:
        raise ValueError(f"reference: {reference!r} is not a positive power")
    if power.size == 0 or not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ValueError("power: empty, not finite or not positive")
    return 10 * np.log10(power / reference)
