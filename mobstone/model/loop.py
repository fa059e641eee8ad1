# ----------------------------------------------------------------------------
# loop.py   second- or fourth-order loop with three feedback DACs
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

LEVELS = 8
OFFSET = 4
ELEMENTS = LEVELS - 1
CARRY_WEIGHT = LEVELS
FULL_SCALE = OFFSET
DACS = ("ideal", "thermometer", "shaping")
TOLERANCE = 1e-9

# Carries keep the accumulator in 0..7. Deciding them at half a code past
# each end keeps the decision unchanged by the small errors that the
# impulse test injects into a replayed run.
CARRY_UP = ELEMENTS + 0.5
CARRY_DOWN = -0.5

# fourth-order designs: coefficients, and polynomials of P Y = B (X - D) + N E
COEFFICIENTS = ("c1", "g1", "a2", "a3", "a4", "g2")
POLYNOMIALS = ("denominator", "signal", "numerator")
TAPS = 5

# A fourth-order loop that runs away grows u4 well past 1e6, where
# rounding alone breaks 1e-9. Its loop identity is therefore held to 1e-9
# or to 1e-15 of the size of its terms, whichever is larger.
ROUNDING = 1e-15


class IdentityError(Exception):
    pass


@dataclasses.dataclass
class Run:
    """Outputs of one simulation, lanes along the first axis."""

    y: np.ndarray
    error: np.ndarray
    carry: np.ndarray
    u1_peak: np.ndarray
    u2_peak: np.ndarray
    dac1_error: np.ndarray = None
    dac3_error: np.ndarray = None


def kinds(names, lanes):
    """DAC kind of every lane as an index into DACS."""
    if isinstance(names, str):
        names = [names] * lanes
    names = list(names)
    if len(names) != lanes:
        raise ValueError(f"dac: {len(names)} kinds given for {lanes} lanes")
    for name in names:
        if name not in DACS:
            raise ValueError(f"dac: {name!r} is not one of {', '.join(DACS)}")
    return np.array([DACS.index(name) for name in names])


def mismatch(seeds, sigma):
    """Relative errors of the seven DAC1 units and of DAC3, one row a seed."""
    if sigma < 0:
        raise ValueError(f"mismatch: {sigma} is negative")
    rows = []
    for seed in seeds:
        rng = np.random.default_rng(seed)
        rows.append(rng.normal(0.0, sigma, ELEMENTS + 1))
    rows = np.array(rows).reshape(len(rows), ELEMENTS + 1)
    return rows[:, :ELEMENTS], rows[:, ELEMENTS]


def lane_designs(design, lanes):
    """Fourth-order coefficients and identity taps of every lane, or None for the second order.

    `design` is one design for all lanes or a sequence of one per lane.
    taps[k % 5] weighs the last five y, x - d and E, held in slots k % 5,
    so that their sum is P Y - B (X - D) - N E at sample k.
    """
    if design is None:
        return None
    designs = list(design) if isinstance(design, (list, tuple)) else [design] * lanes
    if len(designs) != lanes:
        raise ValueError(f"design: {len(designs)} designs given for {lanes} lanes")

    values = {}
    for name in COEFFICIENTS + POLYNOMIALS:
        try:
            rows = [np.asarray(getattr(entry, name), dtype=float) for entry in designs]
        except (AttributeError, TypeError, ValueError):
            raise ValueError(f"design: an entry has no numeric {name}") from None
        shape, wanted = ((), "a finite number") if name in COEFFICIENTS else ((TAPS,), f"{TAPS} finite numbers")
        if any(row.shape != shape or not np.all(np.isfinite(row)) for row in rows):
            raise ValueError(f"design: {name} is not {wanted} in every entry")
        values[name] = np.array(rows).T if shape else np.array(rows)

    # rows: y, x - d and E; columns: the slot each sample sits in
    weights = np.stack([values["denominator"], -values["signal"], -values["numerator"]])
    taps = np.empty((TAPS, 3, TAPS, lanes))
    for slot in range(TAPS):
        for held in range(TAPS):
            taps[slot, :, held] = weights[:, (slot - held) % TAPS]
    values["taps"] = taps
    return values


def simulate(x, dac, units=None, dac3=None, replay=None, inject=None, parts=False, design=None):
    """Run the loop on input x (lanes by samples, in units of one DAC step).

    The output y(k) = Y(k) - 4 takes the quantizer's codes 0..7 less 4.
    Without `design`, both integrators delay, u1(k) = u1(k-1) + x(k-1) -
    f(k-1) and u2(k) = u2(k-1) + u1(k-1) - 2 y(k-1), so Y = z^-2 (X - D) +
    (1 - z^-1)^2 E, with E = y - u2 the quantization error and D = f - y
    the error of the fed-back value f.

    With a fourth-order `design` (one for all lanes, or one per lane), the
    same first integrator u1 is followed by three with ideal feedback of y,
    the quantizer reads u4, and P Y = B (X - D) + N E with the design's
    polynomials:

        u1' = u1 + x - f - g1 u2          u2' = u2 + c1 u1' - a2 y
        u3' = u3 + u2 - a3 y - g2 u4      u4' = u4 + u3' - a4 y

    `dac` names the feedback of each lane: "ideal" feeds back y, and
    "thermometer" the sum of Y unit elements. "shaping" keeps an
    accumulator s(k) = s(k-1) + y(k) - 8 c(k) in 0..7, feeds back the
    change of seven thermometer elements driven by s, and adds DAC3 of
    weight 8 driven by the signed carry c(k). `units` (lanes by 7) and
    `dac3` (lanes) are relative errors of the elements.

    With `replay` (lanes by samples), the quantizer is replaced by
    y = v + replay, v being the quantizer input, which makes the loop
    linear. `inject` adds a known error to the fed-back value. Every run
    checks that the DAC1 count change plus 8 c equals y at every sample,
    and that the loop identity of its order holds, to 1e-9, and raises
    IdentityError naming the first sample that breaks either. With
    `parts`, the run also returns the error fed back by DAC1 (or the
    thermometer DAC) and by DAC3 apart. u1_peak is the peak |u1| and
    u2_peak the peak |v| in either order.
    """
    x = np.atleast_2d(np.asarray(x, dtype=float))
    lanes, samples = x.shape
    kind = kinds(dac, lanes)
    units = np.zeros((lanes, ELEMENTS)) if units is None else np.asarray(units, dtype=float)
    dac3 = np.zeros(lanes) if dac3 is None else np.asarray(dac3, dtype=float)
    if units.shape != (lanes, ELEMENTS) or dac3.shape != (lanes,):
        raise ValueError(f"mismatch: errors of shape {units.shape} and {dac3.shape} for {lanes} lanes")
    if replay is not None:
        replay = np.asarray(replay, dtype=float)
        if replay.shape != x.shape:
            raise ValueError(f"replay: shape {replay.shape}, input {x.shape}")
        if np.any(units) or np.any(dac3):
            raise ValueError("replay: element errors need whole codes, so a replayed run has none")
    if inject is not None:
        inject = np.asarray(inject, dtype=float)
        if inject.shape != x.shape:
            raise ValueError(f"inject: shape {inject.shape}, input {x.shape}")
    fourth = lane_designs(design, lanes)

    # cumulative element error at each thermometer count 0..7
    cumulative = np.concatenate([np.zeros((lanes, 1)), np.cumsum(units, axis=1)], axis=1)
    with_errors = replay is None and (np.any(units) or np.any(dac3))
    lane = np.arange(lanes)
    shaping = (kind == DACS.index("shaping")).astype(float)
    thermometer = (kind == DACS.index("thermometer")).astype(float)
    others = 1.0 - shaping

    # time along the first axis, so that each step reads contiguous lanes
    x_steps = np.ascontiguousarray(x.T)
    replay_steps = None if replay is None else np.ascontiguousarray(replay.T)
    inject_steps = None if inject is None else np.ascontiguousarray(inject.T)
    y_out = np.zeros((samples, lanes), dtype=float if replay is not None else np.int8)
    error_out = np.zeros((samples, lanes))
    carry_out = np.zeros((samples, lanes), dtype=np.int8)
    count_check = np.zeros(samples)
    if parts:
        dac1_out = np.zeros((samples, lanes))
        dac3_out = np.zeros((samples, lanes))
    loop_check = np.zeros(samples)

    u1 = np.zeros(lanes)
    u2 = np.zeros(lanes)
    u3 = np.zeros(lanes)
    u4 = np.zeros(lanes)
    u1_peak = np.zeros(lanes)
    u2_peak = np.zeros(lanes)
    state = np.zeros(lanes)
    state_error = np.zeros(lanes)
    dac_error = np.zeros(lanes)
    x1 = x2 = d1 = d2 = e1 = e2 = np.zeros(lanes)
    if fourth is not None:
        c1, g1, a2, a3, a4, g2 = (fourth[name] for name in COEFFICIENTS)
        taps = fourth["taps"]
        history = np.zeros((3, TAPS, lanes))

    for k in range(samples):
        # quantizer
        v = u2 if fourth is None else u4
        if replay_steps is None:
            y = np.floor(v + 0.5)
            np.clip(y, -OFFSET, ELEMENTS - OFFSET, out=y)
        else:
            y = v + replay_steps[k]
        quantization = y - v

        # accumulator and signed carry
        total = state + y
        carry = np.subtract(total > CARRY_UP, total < CARRY_DOWN, dtype=float) * shaping
        carry_charge = CARRY_WEIGHT * carry
        new_state = (total - carry_charge) * shaping
        count = new_state - state + carry_charge

        # fed-back value and its error
        if with_errors:
            new_error = cumulative[lane, np.clip(new_state, 0, ELEMENTS).astype(np.intp)]
            code_error = cumulative[lane, (y + OFFSET).astype(np.intp)]
            dac1_error = shaping * (new_error - state_error) + thermometer * code_error
            dac3_error = shaping * carry_charge * dac3
            dac_error = dac1_error + dac3_error
            state_error = new_error
            if parts:
                dac1_out[k] = dac1_error
                dac3_out[k] = dac3_error
        if inject_steps is not None:
            dac_error = inject_steps[k] if not with_errors else dac_error + inject_steps[k]
        feedback = shaping * count + others * y + dac_error

        # identities
        count_check[k] = np.max(np.abs(shaping * (count - y)))
        if fourth is None:
            loop_check[k] = np.max(np.abs(y - x2 + d2 - quantization + 2 * e1 - e2))
            x2, x1 = x1, x_steps[k]
            d2, d1 = d1, dac_error
            e2, e1 = e1, quantization
        else:
            slot = k % TAPS
            history[0, slot] = y
            history[1, slot] = x_steps[k] - dac_error
            history[2, slot] = quantization
            terms = taps[slot] * history
            allowed = np.maximum(TOLERANCE, ROUNDING * np.abs(terms).sum(axis=(0, 1)))
            loop_check[k] = np.max(np.abs(terms.sum(axis=(0, 1))) / allowed) * TOLERANCE

        y_out[k] = y
        error_out[k] = quantization
        carry_out[k] = carry
        np.maximum(u1_peak, np.abs(u1), out=u1_peak)
        np.maximum(u2_peak, np.abs(v), out=u2_peak)

        # delaying integrators
        if fourth is None:
            u1, u2 = u1 + x_steps[k] - feedback, u2 + u1 - 2 * y
        else:
            u1, u3 = u1 + x_steps[k] - feedback - g1 * u2, u3 + u2 - a3 * y - g2 * u4
            u2, u4 = u2 + c1 * u1 - a2 * y, u4 + u3 - a4 * y
        state = new_state

    identity = "Y - z^-2 (X - D) - (1 - z^-1)^2 E" if fourth is None else "P Y - B (X - D) - N E"
    for name, check in (("DAC1 count change plus 8 c differs from y", count_check),
                        (f"{identity} is not 0", loop_check)):
        broken = np.flatnonzero(check > TOLERANCE)
        if broken.size:
            first = int(broken[0])
            raise IdentityError(f"sample {first}: {name} (by {check[first]:.3g})")

    run = Run(y=y_out.T, error=error_out.T, carry=carry_out.T, u1_peak=u1_peak, u2_peak=u2_peak)
    if parts:
        run.dac1_error, run.dac3_error = dac1_out.T, dac3_out.T
    return run
