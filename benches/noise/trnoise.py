# ----------------------------------------------------------------------------
# trnoise.py   decks, runs and raw files of the noise benches
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mobstone.integrator import noise  # noqa: E402

BUILD = ROOT / "build" / "noise"

# trnoise step, well below the fastest switch time constant of 0.3 ns
STEP = 25e-12
OFF_SIEMENS = 1e-12

# periods of sinc^4 integrated one by one in step_factor
STEP_PERIODS = 400

# samples in a batch of the variance's interval
BATCH = 50

SPICEINIT = """\
set ngbehavior=hsa
set num_threads=1
"""

FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"no such file|could not find|unknown|fatal",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def amplitude(ohms, step=STEP):
    """rms of trnoise samples with the one-sided density 4 kT R up to 1 / (2 step)."""
    if ohms <= 0 or step <= 0:
        raise ValueError(f"resistance {ohms} and step {step} must be above zero")
    return math.sqrt(2 * noise.BOLTZMANN * noise.TEMPERATURE * ohms / step)


def step_factor(step, tau):
    """Variance that a time constant tau keeps of trnoise's white noise at step NT.

    trnoise interpolates its samples linearly, so its density falls as
    sinc^4(f NT), and a first-order network keeps
    (4 tau / NT) * integral over x > 0 of sinc^4(x) / (1 + (2 pi x tau / NT)^2),
    about 1 - (7/15) NT / tau of the white variance kT / C.
    """
    if not (math.isfinite(step) and math.isfinite(tau)) or step <= 0 or tau <= 0:
        raise ValueError(f"step {step!r} and tau {tau!r} must be finite and above zero")
    import scipy.integrate

    ratio = tau / step

    def density(x):
        return np.sinc(x) ** 4 / (1 + (2 * math.pi * x * ratio) ** 2)

    # whole periods of the sinc, then the tail, which falls as x^-6
    total = sum(scipy.integrate.quad(density, start, start + 1, limit=200)[0] for start in range(STEP_PERIODS))
    tail = 1 / (math.pi ** 4 * (2 * math.pi * ratio) ** 2 * 5 * STEP_PERIODS ** 5) * 3 / 8
    return 4 * ratio * (total + tail)


def conductance(control, ohms):
    """Conductance of a switch at a control level from 0 to 1 V, linear over the edge.

    The controls are pulses from exactly 0 to 1 V, and the off conductance
    keeps the square root of noise_gain real.
    """
    if not 0 <= control <= 1:
        raise ValueError(f"control {control!r} V is outside 0 to 1 V")
    return control / ohms + OFF_SIEMENS


def noise_gain(control, ohms):
    """Current per volt of the switch's noise node, so that the noise follows the conductance.

    The node carries white noise of density 4 kT R at the on-resistance R,
    and the current density 4 kT R gain^2 equals 4 kT G at every control.
    """
    return math.sqrt(conductance(control, ohms) / ohms)


def switch(name, left, right, control, ohms, step=STEP, quiet=False):
    """Switch whose noise current follows its conductance, 4 kT G(t) at every instant.

    The conductance follows the 0 to 1 V control linearly over its edge.
    The ideal sw model stalls the timestep at every edge, and a smooth
    conductance does not. A noise source in series would hold its density
    while the conductance falls, and leave less than kT/C on the capacitor
    when the switch opens.
    """
    node = f"{name.lower()}_n"
    middle = f"{name.lower()}_m"
    current = f"V({left},{middle}) * ({1 / ohms:.6e} * V({control}) + {OFF_SIEMENS:g})"

    # A zero-volt source in series keeps ngspice's sparse solver from
    # finding a floating plate singular at the first clock edge.
    lines = [f"Vm{name} {middle} {right} dc 0"]
    if quiet:
        return [f"B{name} {left} {middle} I = {current}"] + lines
    level = amplitude(ohms, step)
    return ([f"B{name} {left} {middle} I = {current} + V({node}) * sqrt({1 / ohms ** 2:.6e} * V({control}) "
             f"+ {OFF_SIEMENS / ohms:.6e})"]
            + lines + [f"Vn{name} {node} 0 dc 0 trnoise({level:.6e} {step:.6e} 0 0)"])


# ----------------------------------------------------------------------------
# Monitor of the trnoise pool
# ----------------------------------------------------------------------------

# ngspice 45 draws every trnoise source of a deck from one pool whose scale
# wanders within a run, so every deck carries a monitor of known variance.
MONITOR_OHM = 600.0
MONITOR_FARADS = 1e-12
MONITOR_NODE = "mon"


def monitor(step=STEP, quiet=False):
    """A trnoise source at the deck's step into a known resistor and capacitor."""
    source = "dc 0" if quiet else f"dc 0 trnoise({amplitude(MONITOR_OHM, step):.6e} {step:.6e} 0 0)"
    return [f"Vmon {MONITOR_NODE}_n 0 {source}",
            f"Rmon {MONITOR_NODE}_n {MONITOR_NODE} {MONITOR_OHM:g} noisy=0",
            f"Cmon {MONITOR_NODE} 0 {MONITOR_FARADS:g}"]


def monitor_expected(step=STEP):
    """Variance of the monitor's capacitor, kT/C less what the step's interpolation takes away."""
    return (noise.BOLTZMANN * noise.TEMPERATURE / MONITOR_FARADS
            * step_factor(step, MONITOR_OHM * MONITOR_FARADS))


def monitor_factor(vectors, start, step=STEP, batch=BATCH):
    """The pool's scale over a run: the monitor's variance after `start` over its expected one.

    Returns the factor and its 95 % half-width.
    """
    name = f"v({MONITOR_NODE})"
    if name not in vectors or "time" not in vectors:
        raise BenchError(f"raw file has no {name} or no time vector")
    kept = vectors[name][vectors["time"] >= start]
    value, half = variance(kept, batch)
    expected = monitor_expected(step)
    if not value > 0:
        raise BenchError(f"the monitor's variance is {value:g}, so the run drew no noise")
    return value / expected, half / expected


def run(folder, name, text):
    """Write the deck and .spiceinit into their own folder and run ngspice once."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        tail = "\n".join(log.splitlines()[-20:])
        raise BenchError(f"{deck}: ngspice failed (status {done.returncode})\n{tail}")
    return log


# ----------------------------------------------------------------------------
# Binary raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """{vector: array} of a real binary raw file with one plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            listing = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            listing = True
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"{path}: header has no variable or point count") from error
    if "complex" in fields.get("flags", "").lower():
        raise BenchError(f"{path}: complex data, real expected")
    if len(names) != variables or points < 1:
        raise BenchError(f"{path}: {len(names)} names for {variables} variables, {points} points")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != variables * points * 8:
        raise BenchError(f"{path}: {len(body)} bytes of data, {variables * points * 8} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: data not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def at(vectors, instants, tolerance=1e-12):
    """Rows of the raw vectors at the given instants, which must lie on the output grid."""
    time = vectors.get("time")
    if time is None:
        raise BenchError("raw file has no time vector")
    index = np.searchsorted(time, instants - tolerance)
    if np.any(index >= len(time)) or np.any(np.abs(time[np.minimum(index, len(time) - 1)] - instants) > tolerance):
        raise BenchError("a sampling instant is not on the output grid")
    return {name: values[index] for name, values in vectors.items()}


# ----------------------------------------------------------------------------
# Variance and its interval
# ----------------------------------------------------------------------------



def interval(terms, batch=BATCH):
    """Mean of per-sample terms and the 95 % half-width from batch means."""
    import scipy.stats

    terms = np.asarray(terms, dtype=float)
    count = len(terms) // batch
    if count < 8:
        raise BenchError(f"{len(terms)} samples give {count} batches of {batch}, 8 at least")
    means = terms[:count * batch].reshape(count, batch).mean(axis=1)
    half = scipy.stats.t.ppf(0.975, count - 1) * means.std(ddof=1) / math.sqrt(count)
    return float(means.mean()), float(half)


def variance(samples, batch=BATCH):
    """Variance about the mean, with its 95 % half-width."""
    samples = np.asarray(samples, dtype=float)
    return interval((samples - samples.mean()) ** 2, batch)


def white_level(increments, batch=BATCH):
    """Density at zero frequency, as a white variance, of increments holding a differenced term.

    R(0) + 2 R(1) takes out a term of the form c(k) - c(k-1) with white c.
    """
    increments = np.asarray(increments, dtype=float)
    centred = increments - increments.mean()
    return interval(centred[1:] ** 2 + 2 * centred[1:] * centred[:-1], batch)
