# ----------------------------------------------------------------------------
# table.py   noise floors, dynamic range and stable input
# ----------------------------------------------------------------------------

import dataclasses
import math
import numbers

import numpy as np

from mobstone.model import loop, spectrum

SAMPLES = 2 ** 16
SETTLE = 1024
SEEDS = tuple(range(1, 17))
SIGMA = 0.0025
OSRS = (8, 16, 32, 64, 128)
HEADLINE_OSR = 32
ORDERING_OSR = 64
FS = 20e6

# Both tones are coherent, prime and in band up to OSR 128. The first is the
# headline tone, and the DR's resolution is the spread between the two.
TONES = (127, 211)
TONE = TONES[0]

# small-signal floor
FLOOR_LEVELS = (-60.0, -55.0, -50.0, -45.0, -40.0)
PHASES = 4

# SNDR curves, printed and plotted only
LEVEL_COUNT = 21
LOWEST_DBFS = -100.0

# mid-level hump of the shaping DAC
HUMP_LEVELS = (-40.0, -35.0, -30.0, -25.0)

# comparison only: fourth-order loop of the reference, Section III-C
REFERENCE_DR = {"ideal": 91, "thermometer": 74, "shaping": 86}

# fourth-order variant, run at the candidate OSR whose ideal DR lies
# nearest the reference's
FOURTH_OSRS = (8, 10, 12, 14, 16, 18, 20, 24, 32)

# largest stable input
AMPLITUDES = tuple(np.round(np.arange(2.0, 3.6001, 0.05), 4))
FOURTH_AMPLITUDES = tuple(np.round(np.arange(1.0, 3.6001, 0.05), 4))
STABLE_SAMPLES = 2 ** 15
U1_BOUND = 4 * loop.FULL_SCALE
U2_BOUND = 2 * loop.FULL_SCALE

# circuit scaling: one DAC step is 2 Cu (vrefp - vrefn) of differential charge
CS = 1e-12
CF = 2e-12
CU = CS / 15
VREF = 0.8


def check_count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < minimum:
        raise ValueError(f"{name}: {value!r} is not a whole number of at least {minimum}")
    return int(value)


def check_seeds(seeds):
    seeds = tuple(seeds)
    if not seeds:
        raise ValueError("seeds: none given")
    return seeds


def input_levels(count=LEVEL_COUNT):
    """Input levels in dBFS from -100 to 0, `count` of them evenly spaced."""
    count = check_count("levels", count, 3)
    return np.linspace(LOWEST_DBFS, 0.0, count)


def start_phases(count=PHASES):
    """`count` start phases of the tone, evenly spaced over a period."""
    count = check_count("phases", count, 1)
    return 2 * np.pi * np.arange(count) / count


def tone_input(amplitudes, samples, tone=TONE, phases=None):
    """Coherent sines of the given amplitudes and start phases, one row each, settling samples first."""
    steps = np.arange(samples + SETTLE)
    amplitudes = np.asarray(amplitudes, dtype=float)
    phases = np.zeros(amplitudes.size) if phases is None else np.asarray(phases, dtype=float)
    return amplitudes[:, None] * np.sin(2 * np.pi * tone / samples * steps[None, :] + phases[:, None])


def amplitude(level_dbfs):
    return loop.FULL_SCALE * 10 ** (np.asarray(level_dbfs, dtype=float) / 20)


def full_scale_power(samples=SAMPLES, tone=TONE):
    """Lobe power of a 0 dBFS tone in the same window, the reference of every floor."""
    record = tone_input([loop.FULL_SCALE], samples, tone)[:, SETTLE:]
    return float(spectrum.signal_power(spectrum.band_powers(record, tone), tone)[0])


def signal_gain(samples, tone, design):
    """Power gain of the signal transfer at the tone, to refer output noise to the input."""
    if design is None:
        return 1.0
    return float(abs(design.stf(tone / samples)) ** 2)


def simulate(x, names, units, dac3, design=None, parts=False):
    options = {"parts": parts}
    if design is not None:
        options["design"] = design
    return loop.simulate(x, names, units, dac3, **options)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    dac: str
    seed: int
    units: np.ndarray
    dac3: float


def cases(dacs, seeds, sigma):
    """Every case to run: the ideal DAC once, the others once a seed with that seed's errors.

    The thermometer and the shaping DAC take the same unit errors, and the
    shaping DAC's DAC3 takes the seed's own error of the same sigma.
    """
    seeds = check_seeds(seeds)
    loop.kinds(list(dacs), len(dacs))
    units, dac3 = loop.mismatch(seeds, sigma)
    found = []
    for dac in dacs:
        if dac == "ideal":
            found.append(Case(dac, 0, np.zeros(loop.ELEMENTS), 0.0))
            continue
        for index, seed in enumerate(seeds):
            found.append(Case(dac, seed, units[index], dac3[index] if dac == "shaping" else 0.0))
    return found


def run_cases(found, levels, phases, samples, tone, design=None, parts=False):
    """One loop run of every case at every level and phase, lanes case by case, level by level."""
    points = [(level, phase) for level in levels for phase in phases]
    lanes = [(case, level, phase) for case in found for level, phase in points]
    x = tone_input(amplitude([level for _, level, _ in lanes]), samples, tone, [phase for _, _, phase in lanes])
    run = simulate(x, [case.dac for case, _, _ in lanes], np.array([case.units for case, _, _ in lanes]),
                   np.array([case.dac3 for case, _, _ in lanes]), design, parts)
    return run, len(points)


def by_dac(values, found, per_case):
    """Split lane values into {dac: array of cases by points by ...}."""
    values = np.asarray(values)
    grouped = {}
    for start, case in enumerate(found):
        block = values[start * per_case:(start + 1) * per_case]
        grouped.setdefault(case.dac, []).append(block)
    return {dac: np.array(blocks) for dac, blocks in grouped.items()}


# ----------------------------------------------------------------------------
# Small-signal floor and dynamic range
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Floors:
    tone: int
    osrs: tuple
    levels: tuple
    reference: float   # lobe power of a 0 dBFS tone, output noise referred to the input
    noise: dict        # DAC -> in-band noise power, cases by levels by phases by OSRs
    seeds: tuple
    units: dict        # DAC -> unit errors of each case


def floors(dacs=loop.DACS, seeds=SEEDS, sigma=SIGMA, osrs=OSRS, samples=SAMPLES, tone=TONE,
           levels=FLOOR_LEVELS, phases=PHASES, design=None):
    """In-band noise of every DAC and seed at the small-signal levels and start phases.

    The noise leaves out the DC lobe and the tone's lobe and keeps
    everything else in band, harmonics included.
    """
    osrs = tuple(spectrum.check_osr(osr) for osr in osrs)
    levels = tuple(float(level) for level in levels)
    if not levels:
        raise ValueError("levels: none given")
    angles = start_phases(phases)
    seeds = check_seeds(seeds)
    found = cases(dacs, seeds, sigma)
    run, per_case = run_cases(found, levels, angles, samples, tone, design)

    powers = spectrum.band_powers(run.y[:, SETTLE:], tone)
    noise = np.stack([spectrum.noise_power(powers, tone, osr) for osr in osrs], axis=1)
    grouped = by_dac(noise, found, per_case)
    shaped = {dac: block.reshape(len(block), len(levels), len(angles), len(osrs)) for dac, block in grouped.items()}
    reference = full_scale_power(samples, tone) * signal_gain(samples, tone, design)
    units = {}
    for case in found:
        units.setdefault(case.dac, []).append(case.units)
    return Floors(tone=tone, osrs=osrs, levels=levels, reference=reference, noise=shaped, seeds=seeds,
                  units={dac: np.array(rows) for dac, rows in units.items()})


def floor_dbfs(result, dac, levels=None):
    """Floor of each case and OSR in dBFS: the power mean of the noise over levels and phases.

    The floor is the input level at which a tone's SNDR would be 0 dB.
    `levels` picks some of the floor levels (all by default).
    """
    if dac not in result.noise:
        raise ValueError(f"dac: no floor was run for {dac!r}")
    rows = list(range(len(result.levels)))
    if levels is not None:
        rows = []
        for level in levels:
            matches = [row for row, value in enumerate(result.levels) if math.isclose(value, level)]
            if not matches:
                raise ValueError(f"levels: {level:g} dBFS was not run")
            rows.extend(matches)
    noise = result.noise[dac][:, rows].mean(axis=(1, 2))
    return spectrum.level_db(noise, result.reference)


def dynamic_ranges(result, stable_dbfs):
    """DR of every DAC, case and OSR: the largest stable input less the floor, {dac: {osr: array}}."""
    if stable_dbfs is None or not math.isfinite(stable_dbfs):
        raise ValueError(f"stable input: {stable_dbfs!r} dBFS is no level")
    table = {}
    for dac in result.noise:
        below = stable_dbfs - floor_dbfs(result, dac)
        table[dac] = {osr: below[:, column] for column, osr in enumerate(result.osrs)}
    return table


def summary(values):
    """Median and worst of the DRs over cases."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("DR: no values, or a value that is not finite")
    return float(np.median(values)), float(values.min())


def resolution(first, second, osr):
    """Spread of the estimate at one OSR: the largest change of a median DR between two tones."""
    spread = None
    for dac in first:
        if dac not in second or osr not in first[dac] or osr not in second[dac]:
            raise ValueError(f"resolution: no {dac} DR at OSR {osr} for both tones")
        change = abs(summary(first[dac][osr])[0] - summary(second[dac][osr])[0])
        spread = change if spread is None else max(spread, change)
    if spread is None:
        raise ValueError("resolution: no DR given")
    return spread


# ----------------------------------------------------------------------------
# Ordering of the three DACs
# ----------------------------------------------------------------------------

# Shaped must lie at least 5 dB above unshaped at OSR 64, where the unshaped
# mismatch floor lies well above the quantization noise, and no more than
# the resolution above ideal.
ABOVE_UNSHAPED_DB = 5.0

# The first ordering asked for, at OSR 32, which this loop cannot give.
HEADLINE_ABOVE_UNSHAPED_DB = 10.0


def ordering(ranges, osr=ORDERING_OSR):
    """Gaps of the median DRs at one OSR: shaped less unshaped, and shaped less ideal.

    Returns ({"above_unshaped": dB, "above_ideal": dB}, None), or
    (None, reason) where a DAC has no DR at that OSR.
    """
    medians = {}
    for dac in ("ideal", "thermometer", "shaping"):
        if dac not in ranges or osr not in ranges[dac]:
            return None, f"no {dac} DR was computed at OSR {osr}"
        medians[dac] = summary(ranges[dac][osr])[0]
    return {"above_unshaped": medians["shaping"] - medians["thermometer"],
            "above_ideal": medians["shaping"] - medians["ideal"]}, None


def ordering_misses(gaps, spread, above_unshaped=ABOVE_UNSHAPED_DB):
    """What the gaps miss: shaped too close to unshaped, or further above ideal than the resolution."""
    misses = []
    if not gaps["above_unshaped"] >= above_unshaped:
        misses.append(f"shaped lies {gaps['above_unshaped']:.2f} dB above unshaped, not {above_unshaped:g} dB")
    if not gaps["above_ideal"] <= spread:
        misses.append(f"shaped lies {gaps['above_ideal']:.2f} dB above ideal, more than the resolution "
                      f"{spread:.2f} dB")
    return misses


# ----------------------------------------------------------------------------
# SNDR curves and their peaks
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Sweep:
    levels: np.ndarray
    osrs: tuple
    sndr: dict     # DAC -> array of SNDR in dB, cases by levels by OSRs


def sweep(dacs=loop.DACS, seeds=SEEDS, sigma=SIGMA, levels=LEVEL_COUNT, osrs=OSRS, samples=SAMPLES,
          tone=TONE, design=None):
    """SNDR against input level of each DAC, every case in one run of the loop."""
    levels = input_levels(levels)
    osrs = tuple(spectrum.check_osr(osr) for osr in osrs)
    found = cases(dacs, seeds, sigma)
    run, per_case = run_cases(found, levels, [0.0], samples, tone, design)
    powers = spectrum.band_powers(run.y[:, SETTLE:], tone)
    by_osr = np.stack([spectrum.sndr_db(powers, tone, osr) for osr in osrs], axis=1)
    return Sweep(levels=levels, osrs=osrs, sndr=by_dac(by_osr, found, per_case))


def peak(result, dac, osr):
    """Level (dBFS) and value (dB) of the peak of the median SNDR curve."""
    curve = np.median(result.sndr[dac][:, :, result.osrs.index(osr)], axis=0)
    index = int(np.argmax(curve))
    return float(result.levels[index]), float(curve[index])


# ----------------------------------------------------------------------------
# Mid-level hump of the shaping DAC
# ----------------------------------------------------------------------------

def hump(seeds=SEEDS, sigma=SIGMA, levels=HUMP_LEVELS, osrs=OSRS, samples=SAMPLES, tone=TONE, design=None):
    """In-band error at mid levels, split into the parts that DAC1 and DAC3 feed back.

    Returns {osr: {"noise", "dac", "dac1", "dac3", "ideal": dBFS by level}},
    each the median over seeds (the ideal DAC runs once), where "dac" is
    the whole fed-back error. The DAC errors enter the loop beside the
    input, so their in-band power is referred to the input as it stands.
    """
    osrs = tuple(spectrum.check_osr(osr) for osr in osrs)
    found = cases(("ideal", "shaping"), seeds, sigma)
    run, per_case = run_cases(found, levels, [0.0], samples, tone, design, parts=True)
    reference = full_scale_power(samples, tone)
    gain = signal_gain(samples, tone, design)

    records = {"noise": run.y[:, SETTLE:], "dac1": run.dac1_error[:, SETTLE:], "dac3": run.dac3_error[:, SETTLE:]}
    records["dac"] = records["dac1"] + records["dac3"]
    powers = {name: spectrum.band_powers(record, tone) for name, record in records.items()}
    found_table = {}
    for osr in osrs:
        parts = {}
        for name, power in powers.items():
            grouped = by_dac(spectrum.noise_power(power, tone, osr), found, per_case)
            scale = reference * gain if name == "noise" else reference
            if name == "noise":
                parts["ideal"] = spectrum.level_db(grouped["ideal"][0], scale)
            with np.errstate(divide="ignore"):
                parts[name] = 10 * np.log10(np.median(grouped["shaping"], axis=0) / scale)
        found_table[osr] = parts
    return found_table


# ----------------------------------------------------------------------------
# Largest stable input and circuit scaling
# ----------------------------------------------------------------------------

def largest_stable(seeds=SEEDS, sigma=SIGMA, amplitudes=AMPLITUDES, samples=STABLE_SAMPLES, design=None):
    """Largest input amplitude (DAC steps) below which the shaping loop stays bounded for every seed.

    A run is bounded where the first integrator stays within 16 and the
    quantizer input within 8 steps. Returns the amplitude and the peak of
    the first integrator over the seeds at it, or (None, None) where even
    the smallest amplitude runs away.
    """
    seeds = check_seeds(seeds)
    units, dac3 = loop.mismatch(seeds, sigma)
    rows = [(value, index) for value in amplitudes for index in range(len(seeds))]
    run = simulate(tone_input([value for value, _ in rows], samples), "shaping",
                   units[[index for _, index in rows]], dac3[[index for _, index in rows]], design)
    bounded = (run.u1_peak <= U1_BOUND) & (run.u2_peak <= U2_BOUND)

    best, swing = None, None
    for value in sorted(set(amplitudes)):
        lanes = [lane for lane, (candidate, _) in enumerate(rows) if candidate == value]
        if not bounded[lanes].all():
            break
        best, swing = float(value), float(run.u1_peak[lanes].max())
    return best, swing


def stable_dbfs(stable):
    if stable is None:
        raise ValueError("stable input: the loop runs away at every amplitude tried")
    return 20 * math.log10(stable / loop.FULL_SCALE)


def volts_per_step_input():
    """Peak differential input, in volts, of one DAC step."""
    return 2 * CU * VREF / CS


def volts_per_step_integrator():
    """Differential first-integrator output, in volts, of one step of u1."""
    return 2 * CU * VREF / CF


# ----------------------------------------------------------------------------
# Fourth-order variant
# ----------------------------------------------------------------------------

def nearest(values, target):
    """Key whose value lies nearest the target; the lower key where two lie equally near."""
    if not values:
        raise ValueError("nearest: no values given")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"nearest: {key} has no finite value ({value!r})")
    return min(sorted(values), key=lambda key: abs(values[key] - target))


def ideal_ranges(designs, seeds=SEEDS, sigma=SIGMA, samples=SAMPLES, tone=TONE, amplitudes=FOURTH_AMPLITUDES):
    """Ideal DR and largest stable input (dBFS) of each design, {osr: (dr, stable)}.

    The stable input is that of the shaping DAC over the seeds, as for the
    second-order loop, and the floor is the ideal DAC's at the design's OSR.
    """
    found = {}
    for design in designs:
        stable = stable_dbfs(largest_stable(seeds=seeds, sigma=sigma, amplitudes=amplitudes, design=design)[0])
        result = floors(dacs=("ideal",), seeds=seeds, sigma=sigma, osrs=(design.osr,), samples=samples,
                        tone=tone, design=design)
        found[design.osr] = (float(stable - floor_dbfs(result, "ideal")[0, 0]), stable)
    return found
