# ----------------------------------------------------------------------------
# test_noise_benches.py   trnoise against .noise and a short transient
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import shutil
import sys

import numpy as np
import pytest

from conftest import load_bench

from mobstone.integrator import noise

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "noise"

STATIC_SEED    = 11
# trnoise follows no seed in ngspice 45, and its scale wanders within a run,
# so its static run is a printed score and the PWL twin carries the gate.
# Two 120 us runs of the score, before the monitor, read 1.009 and 0.902.
STATIC_LENGTH  = 12e-6
SHORT_SEED     = 31
SHORT_PERIODS  = 100
SIGNAL         = 0.002


def load(name):
    return load_bench("noise", name)


trnoise = load("trnoise")
static = load("static")
frontend = load("frontend")


@pytest.fixture(scope="module", autouse=True)
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(static.trnoise, "BUILD", tmp_path)
    monkeypatch.setattr(frontend.trnoise, "BUILD", tmp_path)
    return tmp_path


# ----------------------------------------------------------------------------
# Sampling branch, PWL twin and trnoise
# ----------------------------------------------------------------------------

def test_pwl_twin_against_exact_response_and_noise(build):
    figures = static.measure_twin("cs", STATIC_SEED, static.TWIN_COPIES, "twin")
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")

    # By hand: kT/C = 1.380649e-23 * 300.15 / 1.0005 pF = 4.1419e-9 V2 and
    # tau = 600 ohm * 1.0005 pF = 0.6003 ns, so the 25 ps step keeps about
    # 1 - (7/15) * 25 / 600.3 = 0.9806 of it (0.9809 by the integral), and
    # the twin should read about 4.062e-9 V2.
    switches, ohms, farads = static.branch("cs")
    tau = switches * ohms * farads
    assert figures["kt_over_c_v2"] == pytest.approx(4.1419e-9, rel=1e-4)
    assert figures["step_factor"] == pytest.approx(1 - 7 / 15 * trnoise.STEP / tau, abs=5e-4)
    assert figures["kt_over_c_v2"] * figures["step_factor"] == pytest.approx(4.062e-9, rel=1e-3)

    assert static.twin_faults(figures) == []


def test_trnoise_score_on_the_sampling_branch(build):
    # a printed score of one fresh draw, never a gate
    figures = static.measure("cs", STATIC_SEED, STATIC_LENGTH, "static")
    expected = figures["noise_v2"] * figures["step_factor"]
    print(f"\ntrnoise = {figures['trnoise_v2'] / expected:.4f} of .noise times the step factor, "
          f"monitor factor {figures['monitor_factor']:.4f} +- {figures['monitor_half']:.4f}, "
          f"score {figures['score']:.4f} +- {figures['score_half']:.4f} (95 %)")
    assert all(np.isfinite(value) for value in figures.values())


@pytest.mark.xfail(strict=True, reason="ngspice 45 draws trnoise from a generator seeded at start-up, "
                                      "which set rndseed does not reach (miss:noise_trnoise_seed)")
def test_trnoise_repeats_with_its_seed(build):
    def trace(seed, folder):
        trnoise.run(build / folder, "static", static.transient_deck("cs", seed, 0.2e-6))
        return trnoise.read_raw(build / folder / "static.raw")["v(top)"]

    first, again, other = trace(7, "first"), trace(7, "again"), trace(8, "other")
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


# ----------------------------------------------------------------------------
# Front end and failed runs
# ----------------------------------------------------------------------------

def test_short_transient_of_the_new_front_end(build):
    # Without noise, so that the gate follows no unseeded draw. The run still
    # holds every switch and the monitor, and must step through each edge.
    trnoise.run(build / "short", "frontend", frontend.deck("new", SHORT_PERIODS, SHORT_SEED, SIGNAL, quiet=True))
    vectors = trnoise.read_raw(build / "short" / "frontend.raw")
    rows = frontend.samples(vectors, "new")
    assert len(rows["output"]) == SHORT_PERIODS
    assert np.all(vectors[f"v({trnoise.MONITOR_NODE})"] == 0)

    # 2 mV on Cs moves the output up by Cs / CF of it every period
    values = noise.project_capacitors()
    step = np.mean(np.diff(rows["output"]))
    assert step == pytest.approx(SIGNAL * values["Cs"] / values["CF"], rel=0.02)


def test_failed_run_is_never_a_figure(build):
    with pytest.raises(trnoise.BenchError):
        trnoise.run(build / "broken", "broken", "* broken\nX1 a 0 nosuch\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(trnoise.BenchError):
        trnoise.read_raw(build / "broken" / "frontend.raw")


# ----------------------------------------------------------------------------
# Checking code of the twin
# ----------------------------------------------------------------------------

def clean_figures():
    return {"noise_v2": 4.0e-9, "kt_over_c_v2": 4.0e-9, "step_factor": 0.98,
            "exact_v2": 3.92e-9, "twin_v2": 3.92e-9, "waveform_error": 5e-5}


# (twin scale, twin and exact scale, kT/C scale, waveform error, fault or None)
LIMIT_CASES = {
    "waveform inside":   (1, 1, 1, 0.99e-3, None),
    "waveform outside":  (1, 1, 1, 1.01e-3, "exact response by"),
    "variance high in":  (1.00099, 1, 1, 5e-5, None),
    "variance high out": (1.00101, 1, 1, 5e-5, "exact response's"),
    "variance low in":   (0.99901, 1, 1, 5e-5, None),
    "variance low out":  (0.99899, 1, 1, 5e-5, "exact response's"),
    "sizing high in":    (1, 1.0499, 1, 5e-5, None),
    "sizing high out":   (1, 1.0501, 1, 5e-5, "step factor"),
    "sizing low in":     (1, 0.9501, 1, 5e-5, None),
    "sizing low out":    (1, 0.9499, 1, 5e-5, "step factor"),
    "noise high in":     (1, 1, 1 / 1.0099, 5e-5, None),
    "noise high out":    (1, 1, 1 / 1.0101, 5e-5, "kT/C"),
    "noise low in":      (1, 1, 1 / 0.9901, 5e-5, None),
    "noise low out":     (1, 1, 1 / 0.9899, 5e-5, "kT/C"),
}


@pytest.mark.parametrize("case", LIMIT_CASES)
def test_twin_limits(case):
    twin, both, kt, waveform, fault = LIMIT_CASES[case]
    figures = clean_figures()
    figures["twin_v2"] *= twin * both
    figures["exact_v2"] *= both
    figures["kt_over_c_v2"] *= kt
    figures["waveform_error"] = waveform
    faults = static.twin_faults(figures)
    if fault is None:
        assert faults == []
    else:
        assert len(faults) == 1 and fault in faults[0]


@pytest.mark.parametrize("name", ["twin_v2", "step_factor", "waveform_error"])
def test_twin_figures_missing_or_garbled(name):
    figures = clean_figures()
    del figures[name]
    with pytest.raises(ValueError, match=name):
        static.twin_faults(figures)
    figures[name] = float("nan")
    with pytest.raises(ValueError, match=name):
        static.twin_faults(figures)


def test_exact_response_of_a_triangle():
    # up at slope s for 40 ns, then down: the ramp responses superposed
    step, tau, slope, peak = 25e-12, 0.6e-9, 1e6, 40e-9
    times = np.arange(3201) * step
    sequence = np.where(times < peak, slope * times, slope * (2 * peak - times))

    def ramp(t):
        t = np.maximum(t, 0)
        return slope * (t - tau * (1 - np.exp(-t / tau)))

    instants = np.sort(np.random.default_rng(3).uniform(0, times[-1], 500))
    instants = np.concatenate([[0.0], instants, times[::40]])
    expected = ramp(instants) - 2 * ramp(instants - peak)
    response = static.pwl_response(sequence, step, tau, instants)
    assert np.max(np.abs(response - expected)) < 1e-9 * slope * peak


def test_twin_sequences_repeat_with_their_seed():
    first = static.twin_sequences("cs", STATIC_SEED, copies=2)
    again = static.twin_sequences("cs", STATIC_SEED, copies=2)
    other = static.twin_sequences("cs", STATIC_SEED + 1, copies=2)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert not np.allclose(first[0, 0], first[0, 1])

    _, ohms, _ = static.branch("cs")
    assert np.std(first) == pytest.approx(static.trnoise.amplitude(ohms), rel=0.01)
    assert static.twin_deck("cs", first) == static.twin_deck("cs", again)


@pytest.mark.parametrize("shape", [(1, 2, 0), (1, 2, 1), (1, 2, 5002), (1, 1, 5001), (0, 2, 5001)])
def test_twin_deck_refuses_bad_sequences(shape):
    with pytest.raises(ValueError):
        static.twin_deck("cs", np.zeros(shape))


def test_exact_response_refuses_bad_input():
    with pytest.raises(ValueError):
        static.pwl_response([], 25e-12, 0.6e-9, [0.0])
    with pytest.raises(ValueError):
        static.pwl_response([0.0, 1.0], 25e-12, 0.6e-9, [30e-12])
    with pytest.raises(ValueError):
        static.pwl_response([0.0, float("nan")], 25e-12, 0.6e-9, [0.0])


def test_twin_figures_need_every_vector():
    sequences = static.twin_sequences("cs", STATIC_SEED, copies=2)
    switches, ohms, farads = static.branch("cs")
    instants = static.grid(sequences.shape[2])
    vectors = {"time": instants}
    for copy in range(2):
        vectors[f"v(top{copy})"] = static.pwl_response(sequences[copy].sum(axis=0), static.trnoise.STEP,
                                                       switches * ohms * farads, instants)
    figures = static.twin_figures("cs", sequences, vectors, 4.14e-9)
    assert figures["waveform_error"] == 0 and figures["variance_error"] == 0

    with pytest.raises(static.trnoise.BenchError, match="v\\(top1\\)"):
        static.twin_figures("cs", sequences, {key: value for key, value in vectors.items() if key != "v(top1)"}, 4.14e-9)
    with pytest.raises(static.trnoise.BenchError, match="time"):
        static.twin_figures("cs", sequences, {key: value for key, value in vectors.items() if key != "time"}, 4.14e-9)
    with pytest.raises(static.trnoise.BenchError, match="points"):
        static.twin_figures("cs", sequences[:, :, :4001], vectors, 4.14e-9)
    with pytest.raises(ValueError):
        static.twin_figures("cs", sequences[:, :1], vectors, 4.14e-9)
