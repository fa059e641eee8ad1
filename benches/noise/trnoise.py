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


def switch(name, left, right, control, ohms, step=STEP, quiet=False):
    """Switch with its on-resistance's trnoise source in series.

    The conductance follows the 0 to 1 V control linearly over its edge.
    The ideal sw model stalls the timestep at every edge, and a smooth
    conductance does not.
    """
    middle = f"{name.lower()}_n"
    level = 0.0 if quiet else amplitude(ohms, step)
    return [f"B{name} {left} {middle} I = V({left},{middle}) * ({1 / ohms:.6e} * V({control}) + {OFF_SIEMENS:g})",
            f"Vn{name} {middle} {right} dc 0 trnoise({level:.6e} {step:.6e} 0 0)"]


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

BATCH = 50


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
