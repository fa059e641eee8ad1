# ----------------------------------------------------------------------------
# impulse.py   error and input impulses of the linearized loop
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
from scipy.signal import lfilter

from mobstone.model import loop

SAMPLES = 4096
AMPLITUDE = 2.5
CYCLES = 7
SIZE = 1e-3


@dataclasses.dataclass
class Response:
    base: loop.Run
    delta: np.ndarray
    expected: np.ndarray
    at: int


def wrapping_input(samples=SAMPLES, amplitude=AMPLITUDE):
    """A slow sine, 2.5 steps unless told, which drives the accumulator past both ends many times."""
    steps = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * CYCLES / samples * steps)[None, :]


def response(path, size=SIZE, samples=SAMPLES, element=3, design=None, amplitude=AMPLITUDE):
    """Output change caused by one impulse, and the change that the loop should make.

    The loop is made linear by replaying the quantization error of a
    normal run, so that two replayed runs differ only by what is injected.
    On "dac1" the impulse is an error of `size` on unit `element` while it
    is on, at the first sample after the middle where it is: the DAC1
    output then moves by size (1 - z^-1), and the output by
    -size (1 - z^-1) z^-2. On "dac3" it is an error of `size` on DAC3 at
    the first carry after the middle: the output moves by -8 c size z^-2,
    unshaped. On "input" it is `size` added to the input at the sample
    that "dac1" would take, and the output moves by size z^-2.

    With a fourth-order `design`, the same impulses run in that loop, and
    the expected change is the stimulus filtered by its STF, B / P. Its
    loop runs away near 2.5 steps, so it takes a smaller `amplitude`.
    """
    if path not in ("dac1", "dac3", "input"):
        raise ValueError(f"path: {path!r} is not dac1, dac3 or input")
    x = wrapping_input(samples, amplitude)
    base = loop.simulate(x, "shaping", design=design)
    replayed = loop.simulate(x, "shaping", replay=base.error, design=design)

    # the accumulator state, rebuilt from the output and the carries
    state = np.cumsum(base.y[0].astype(float) - loop.CARRY_WEIGHT * base.carry[0])
    middle = samples // 2
    if path in ("dac1", "input"):
        candidates = np.flatnonzero((state > element) & (np.arange(samples) >= middle))
    else:
        candidates = np.flatnonzero((base.carry[0] != 0) & (np.arange(samples) >= middle))
    if candidates.size == 0 or candidates[0] + 3 >= samples:
        raise ValueError(f"{path}: no sample after the middle to place the impulse on")
    at = int(candidates[0])

    inject = np.zeros_like(x)
    pulse = np.zeros_like(x)
    expected = np.zeros(samples)
    if path == "dac1":
        inject[0, at] += size
        inject[0, at + 1] -= size
        expected[at + 2] = -size
        expected[at + 3] = size
    elif path == "dac3":
        weight = loop.CARRY_WEIGHT * base.carry[0, at]
        inject[0, at] = weight * size
        expected[at + 2] = -weight * size
    else:
        pulse[0, at] = size
        expected[at + 2] = size
    if design is not None:
        expected = lfilter(design.signal, design.denominator, pulse[0] - inject[0])

    perturbed = loop.simulate(x + pulse, "shaping", replay=base.error, inject=inject, design=design)
    return Response(base=base, delta=perturbed.y[0] - replayed.y[0], expected=expected, at=at)
