# ----------------------------------------------------------------------------
# noise.py   kT/C noise of the new and standard front ends
# ----------------------------------------------------------------------------

import dataclasses
import math
import numbers

import numpy as np

from mobstone.integrator import sizing

BOLTZMANN   = 1.380649e-23
TEMPERATURE = 300.15
OSR         = 32
FS          = 20e6
PERIOD      = 1 / FS
INTEGRATING = 23.8e-9

NAMES      = ("Cs", "CF", "C2", "C4")
FRONT_ENDS = ("new", "standard")

# Every switch is scaled with its capacitor, so every branch charges with
# the time constant of Cs on its 300 ohm switches.
SWITCH_OHM = 300.0

# OTA of the tt column, loop-gain bench on the schematic
DC_GAIN_DB = 74.91
UNITY_HZ   = 162.3e6


class CapacitorError(ValueError):
    pass


def checked(capacitors):
    """The four capacitors of the front end in farads, each finite and above zero."""
    if not isinstance(capacitors, dict):
        raise CapacitorError(f"capacitors must be a dict, got {type(capacitors).__name__}")
    values = {}
    for name in NAMES:
        if name not in capacitors:
            raise CapacitorError(f"capacitor {name} is missing")
        value = capacitors[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise CapacitorError(f"capacitor {name} = {value!r} is not a finite number")
        if value <= 0:
            raise CapacitorError(f"capacitor {name} = {value!r} F must be above zero")
        values[name] = float(value)
    return values


def project_capacitors():
    return checked(sizing.capacitors())


def kt_over(capacitance):
    return BOLTZMANN * TEMPERATURE / capacitance


# ----------------------------------------------------------------------------
# Capacitor by capacitor
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Term:
    capacitor: str
    phase: str       # sampling or integrating
    farads: float
    weight: float    # input-referred variance, kT/Cs
    shaped: bool     # by 1 - z^-1


def branches(capacitors, front_end):
    """Switched capacitors of one half: {name: (farads, shaped)}."""
    values = checked(capacitors)
    if front_end == "new":
        return {"Cs": (values["Cs"], False), "C4": (values["C4"], False), "C2": (values["C2"], True)}
    if front_end == "standard":
        # DAC of Fig. 13(b): C5 = C2 + C4, which equals Cs at the project's sizes
        return {"Cs": (values["Cs"], False), "C5": (values["C2"] + values["C4"], False)}
    raise ValueError(f"front end {front_end!r} is not one of {', '.join(FRONT_ENDS)}")


def terms(capacitors, front_end):
    """Input-referred kT/C of every capacitor and phase, with an ideal OTA.

    A charge of variance kT Cj moved onto CF gives (kT/Cj)(Cj/CF)^2 at the
    output, and (Cs/CF)^2 refers it to the input, so its weight is Cj/Cs.
    C2 stays wired to the virtual ground, so its bottom-plate noise is
    amplified and not integrated, which shapes it by 1 - z^-1 at the input.
    """
    values = checked(capacitors)
    rows = []
    for name, (farads, shaped) in branches(values, front_end).items():
        weight = farads / values["Cs"]
        if shaped:
            rows.append(Term(name, "both", farads, weight, True))
        else:
            rows.append(Term(name, "sampling", farads, weight, False))
            rows.append(Term(name, "integrating", farads, weight, False))
    return rows


def shaped_fraction(osr=OSR):
    """In-band power of white noise shaped by 1 - z^-1, over that of unshaped white noise."""
    if osr < 1:
        raise ValueError(f"osr = {osr} must be at least 1")
    edge = math.pi / osr
    return 2 * osr / math.pi * (edge - math.sin(edge))


def sampling_phase(capacitors, front_end, factors=None):
    """The figure of the reference: one kT/C of every unshaped capacitor, in kT/Cs.

    factors is {capacitor: fraction of its kT/C that the noise sources
    deliver}, 1 for white sources.
    """
    factors = factors or {}
    return sum(term.weight * factors.get(term.capacitor, 1.0)
               for term in terms(capacitors, front_end) if term.phase == "sampling")


def in_band(capacitors, front_end, osr=OSR, integrating_share=None, factors=None):
    """Input-referred in-band kT/C per sample over both phases, in kT/Cs of white noise.

    integrating_share is {capacitor: share of its kT/C left in the
    integrating phase}, 1 for an ideal OTA, and factors scales each
    capacitor's terms as in sampling_phase.
    """
    share = integrating_share or {}
    factors = factors or {}
    total = 0.0
    for term in terms(capacitors, front_end):
        factor = factors.get(term.capacitor, 1.0)
        if term.shaped:
            total += term.weight * factor * shaped_fraction(osr)
        elif term.phase == "integrating":
            total += term.weight * factor * share.get(term.capacitor, 1.0)
        else:
            total += term.weight * factor
    return total


def equal_full_scale(capacitors):
    """Both front ends at the full scale of the new one, in kT/Cs.

    DAC1 spans C2 of feedback charge. A seven-element DAC of the standard
    front end spans its whole capacitance, so at the same full scale it
    needs only C5 = C2.
    """
    values = checked(capacitors)
    return {"new": 1 + values["C4"] / values["Cs"], "standard": 1 + values["C2"] / values["Cs"]}


# ----------------------------------------------------------------------------
# Integrating phase with a finite OTA
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Ota:
    dc_gain_db: float = DC_GAIN_DB
    unity_hz: float = UNITY_HZ

    @property
    def gain(self):
        return 10 ** (self.dc_gain_db / 20)

    @property
    def pole(self):
        return 2 * math.pi * self.unity_hz / self.gain


def switch_ohms(capacitors, front_end, switch=SWITCH_OHM):
    """Series resistance of every branch: two switches, or one for C2 whose top plate is wired."""
    values = checked(capacitors)
    ohms = {}
    for name, (farads, shaped) in branches(values, front_end).items():
        single = switch * values["Cs"] / farads
        ohms[name] = single if shaped else 2 * single
    return ohms


def time_constants(capacitors, front_end, switch=SWITCH_OHM):
    """Time constant of every branch on its own switches: {capacitor: seconds}."""
    values = checked(capacitors)
    ohms = switch_ohms(values, front_end, switch)
    return {name: ohms[name] * farads for name, (farads, _) in branches(values, front_end).items()}


def integrating_network(capacitors, front_end, ota, switch=SWITCH_OHM):
    """State matrices of one half in the integrating phase.

    States: the voltage of every branch capacitor, the voltage on CF and
    the OTA's output. Inputs: one white noise source per branch of
    two-sided density 2 kT R.
    """
    values = checked(capacitors)
    parts = branches(values, front_end)
    ohms = switch_ohms(values, front_end, switch)
    names = list(parts)
    count = len(names)
    cf = values["CF"]
    a = np.zeros((count + 2, count + 2))
    b = np.zeros((count + 2, count))
    feedback, output = count, count + 1

    # branch current (e - u - vg) / R with vg = w + x
    for index, name in enumerate(names):
        farads, resistance = parts[name][0], ohms[name]
        for state in (index, feedback, output):
            a[index, state] -= 1 / (resistance * farads)
            a[feedback, state] -= 1 / (resistance * cf)
        b[index, index] = 1 / (resistance * farads)
        b[feedback, index] = 1 / (resistance * cf)

    # single pole: dx/dt = -p (x + A vg)
    a[output, output] -= ota.pole * (1 + ota.gain)
    a[output, feedback] -= ota.pole * ota.gain

    density = np.diag([2 * BOLTZMANN * TEMPERATURE * ohms[name] for name in names])
    return names, a, b, density


def covariance(a, b, density, duration):
    """State covariance after duration from a noiseless start.

    The integral of e^(at) D e^(a't) is taken on the eigenvectors of a,
    because the charge on the virtual ground is conserved, so a has a zero
    eigenvalue and no stationary solution.
    """
    values, vectors = np.linalg.eig(a)
    inverse = np.linalg.inv(vectors)
    drive = inverse @ (b @ density @ b.T) @ inverse.T
    rates = values[:, None] + values[None, :]
    small = np.abs(rates * duration) < 1e-9
    safe = np.where(small, 1.0, rates)
    growth = np.where(small, duration, np.expm1(safe * duration) / safe)
    return np.real(vectors @ (drive * growth) @ vectors.T)


def integrating_share(capacitors, front_end, ota=None, switch=SWITCH_OHM, duration=INTEGRATING):
    """Trapped noise charge of the integrating phase, over kT of the ideal OTA's count.

    Returns {capacitor: share} for the unshaped capacitors. The shares are
    those of their sum: the trapped charges of Cs and C4 (or C5) are
    correlated through the virtual ground, so the sum's variance is split
    in proportion to the ideal weights.
    """
    ota = ota or Ota()
    values = checked(capacitors)
    names, a, b, density = integrating_network(values, front_end, ota, switch)
    state = covariance(a, b, density, duration)
    parts = branches(values, front_end)
    switched = [name for name in names if not parts[name][1]]
    weights = np.array([parts[name][0] if name in switched else 0.0 for name in names] + [0.0, 0.0])
    trapped = float(weights @ state @ weights)
    ideal = BOLTZMANN * TEMPERATURE * sum(parts[name][0] for name in switched)
    return {name: trapped / ideal for name in switched}


# ----------------------------------------------------------------------------
# Summary and SNR
# ----------------------------------------------------------------------------

def summary(capacitors=None, osr=OSR, ota=None):
    """Every figure of the study's analysis, in kT/Cs."""
    values = checked(capacitors) if capacitors is not None else project_capacitors()
    ota = ota or Ota()
    figures = {}
    for front_end in FRONT_ENDS:
        share = integrating_share(values, front_end, ota)
        figures[front_end] = {
            "sampling": sampling_phase(values, front_end),
            "ideal_ota": in_band(values, front_end, osr),
            "share": next(iter(share.values())),
            "bench_ota": in_band(values, front_end, osr, share),
        }
    figures["equal_full_scale"] = equal_full_scale(values)
    return figures


def snr_db(weight, cs, amplitude, osr=OSR):
    """SNR against in-band kT/C alone, for a sine of the given peak differential amplitude.

    weight is the input-referred variance of one half, in kT/Cs. The two
    halves are independent, so the differential input sees twice that.
    """
    if weight <= 0 or cs <= 0 or amplitude <= 0:
        raise ValueError("weight, cs and amplitude must be above zero")
    noise = 2 * weight * kt_over(cs) / osr
    return 10 * math.log10(amplitude ** 2 / 2 / noise)
