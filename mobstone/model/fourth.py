# ----------------------------------------------------------------------------
# fourth.py   fourth-order loop designs from pydsm's NTF
# ----------------------------------------------------------------------------

import dataclasses
import math
import numbers
import warnings

import numpy as np
from pydsm.delsig import evalTF, synthesizeNTF
from scipy.signal import lfilter

from mobstone.model import spectrum

ORDER = 4

# H_INF 2.5 gives ||h||_1 of 4.45 at OSR 8, 4.61 at OSR 12 and 4.70 at
# OSR 16, below 5. Schreier's sufficient condition ||h||_1 <= nlev + 1 -
# max|u| (pydsm's units, steps of 2) then keeps inputs up to half of full
# scale free of quantizer overload on pydsm's 8 levels. Note that the
# model's levels -4..3 lie half a step below pydsm's, which takes one of
# those units on the positive side, so there the condition holds only to
# about 1.65 steps (41 % of full scale) at OSR 16. At OSR 16 the loop was
# found to run away between -5 and -4 dBFS.
H_INF = 2.5

# realised NTF and STF against pydsm's, relative
MATCH = 1e-9
CHECK_FREQUENCIES = (0.0, 0.002, 0.01, 0.03, 0.1, 0.25, 0.5)

# ||h||_1 sums this many samples, and the tail must have died out
H1_SAMPLES = 4096
H1_TAIL = 1e-12


@dataclasses.dataclass(frozen=True, eq=False)
class Design:
    """One fourth-order loop: pydsm's NTF and the coefficients that realise it.

    u1' = u1 + (x - f) - g1 u2        u2' = u2 + c1 u1' - a2 y
    u3' = u3 + u2 - a3 y - g2 u4      u4' = u4 + u3' - a4 y

    The quantizer input is u4. The polynomials are in z^-1, lowest power
    first, built from the realised coefficients: P Y = B (X - D) + N E.
    """

    osr: int
    h_inf: float
    ntf: tuple
    c1: float
    g1: float
    a2: float
    a3: float
    a4: float
    g2: float
    denominator: np.ndarray
    numerator: np.ndarray
    signal: np.ndarray
    h1: float

    def stf(self, frequency):
        """Signal transfer at a frequency in units of fs."""
        return polynomial_at(self.signal, self.denominator, frequency)

    def noise(self, frequency):
        """Noise transfer at a frequency in units of fs."""
        return polynomial_at(self.numerator, self.denominator, frequency)


def polynomial_at(numerator, denominator, frequency):
    inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float))
    return (np.polynomial.polynomial.polyval(inverse, numerator)
            / np.polynomial.polynomial.polyval(inverse, denominator))


def check_h_inf(h_inf):
    if (isinstance(h_inf, bool) or not isinstance(h_inf, numbers.Real) or not math.isfinite(h_inf)
            or h_inf <= 1):
        raise ValueError(f"h_inf: {h_inf!r} is not a finite number above 1")
    return float(h_inf)


def resonator(product):
    """1 - (2 - product) z^-1 + z^-2, zeros at the angle whose 2 - 2 cos is `product`."""
    return np.array([1.0, product - 2.0, 1.0])


def zero_products(zeros):
    """2 - 2 cos(theta) of the two zero pairs, the lower angle first."""
    zeros = np.asarray(zeros, dtype=complex)
    if zeros.size != ORDER or np.max(np.abs(np.abs(zeros) - 1)) > MATCH:
        raise ValueError(f"ntf: zeros {zeros} are not {ORDER} zeros on the unit circle")
    angles = np.sort(np.abs(np.angle(zeros)))
    if np.max(np.abs(angles[0::2] - angles[1::2])) > MATCH or np.min(angles) <= 0:
        raise ValueError(f"ntf: zeros {zeros} are not two complex pairs")
    return 2 - 2 * np.cos(angles[0::2])


# ----------------------------------------------------------------------------
# Realisation
# ----------------------------------------------------------------------------

def polynomials(c1, g1, a2, a3, a4, g2):
    """Closed-loop denominator, NTF numerator and STF numerator in z^-1."""
    first = resonator(c1 * g1)
    second = resonator(g2)
    numerator = np.convolve(first, second)
    denominator = numerator.copy()
    denominator[2] += c1 + a2
    denominator[3] -= a2
    denominator[1:4] += a3 * first
    denominator[1:5] += a4 * np.convolve([1.0, -1.0], first)
    signal = np.array([0.0, 0.0, c1, 0.0, 0.0])
    return denominator, numerator, signal


def state_space(c1, g1, a2, a3, a4, g2):
    """State matrix, input and feedback columns of the loop filter, u1' folded in."""
    matrix = np.array([[1.0, -g1, 0.0, 0.0],
                       [c1, 1 - c1 * g1, 0.0, 0.0],
                       [0.0, 1.0, 1.0, -g2],
                       [0.0, 1.0, 1.0, 1 - g2]])
    into = np.array([1.0, c1, 0.0, 0.0])
    feedback = np.array([0.0, -a2, -a3, -(a3 + a4)])
    return matrix, into, feedback


def solve(poles, first, second):
    """c1, a2, a3, a4 that place the closed-loop poles, with c1 g1 and g2 held."""
    target = np.real(np.poly(poles))
    rest = target - np.convolve(resonator(first), resonator(second))

    # columns: what c1, a2, a3 and a4 each add to the z^-1..z^-4 terms
    columns = np.array([[0.0, 1.0, 0.0, 0.0],
                        [0.0, 1.0, -1.0, 0.0],
                        [1.0, first - 2.0, 1.0, 0.0],
                        [1.0, first - 3.0, 3.0 - first, -1.0]]).T
    return np.linalg.solve(columns, rest[1:])


def verify(realised, ntf):
    """Raise ValueError unless the state-space loop gives pydsm's NTF and the design's own STF."""
    matrix, into, feedback = state_space(realised.c1, realised.g1, realised.a2, realised.a3,
                                         realised.a4, realised.g2)
    output = np.array([0.0, 0.0, 0.0, 1.0])
    closed = matrix + np.outer(feedback - into, output)
    for frequency in CHECK_FREQUENCIES:
        z = np.exp(2j * np.pi * frequency)
        wanted = evalTF(ntf, z)
        got = np.linalg.det(z * np.eye(ORDER) - matrix) / np.linalg.det(z * np.eye(ORDER) - closed)
        stf = output @ np.linalg.solve(z * np.eye(ORDER) - closed, into)
        for name, value, reference in (("NTF", got, wanted), ("NTF polynomials", realised.noise(frequency), wanted),
                                       ("STF", realised.stf(frequency), stf)):
            if not abs(value - reference) <= MATCH * max(1.0, abs(reference)):
                raise ValueError(f"osr {realised.osr}: realised {name} at f = {frequency} fs is {value:.6g}, "
                                 f"not {reference:.6g}")


def impulse_l1(numerator, denominator):
    """||h||_1 of N / P, from its first H1_SAMPLES samples."""
    drive = np.zeros(H1_SAMPLES)
    drive[0] = 1.0
    response = lfilter(numerator, denominator, drive)
    if np.max(np.abs(response[-64:])) > H1_TAIL:
        raise ValueError(f"h_inf: the NTF's impulse response has not died out in {H1_SAMPLES} samples")
    return float(np.sum(np.abs(response)))


def design(osr, h_inf=H_INF):
    """Fourth-order design for an OSR, with the NTF of pydsm's synthesizeNTF (opt=1)."""
    osr = spectrum.check_osr(osr)
    h_inf = check_h_inf(h_inf)

    # pydsm only warns, and sets every pole to zero, where H_inf cannot be met
    with warnings.catch_warnings():
        warnings.simplefilter("error", UserWarning)
        try:
            ntf = synthesizeNTF(order=ORDER, osr=osr, opt=1, H_inf=h_inf, f0=0)
        except UserWarning as warning:
            raise ValueError(f"osr: {osr} with h_inf {h_inf:g} gives no NTF ({warning})") from None

    first, second = zero_products(ntf[0])
    c1, a2, a3, a4 = solve(ntf[1], first, second)
    if c1 == 0:
        raise ValueError(f"osr: {osr} leaves c1 at zero")
    coefficients = dict(c1=c1, g1=first / c1, a2=a2, a3=a3, a4=a4, g2=second)
    coefficients = {name: float(value) for name, value in coefficients.items()}
    denominator, numerator, signal = polynomials(**coefficients)

    realised = Design(osr=osr, h_inf=h_inf, ntf=ntf, **coefficients, denominator=denominator,
                      numerator=numerator, signal=signal, h1=impulse_l1(numerator, denominator))
    verify(realised, ntf)
    return realised
