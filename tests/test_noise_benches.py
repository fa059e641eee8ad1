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
# trnoise cannot be seeded in ngspice 45, so each run is a fresh draw. At
# 12 us its 95 % interval was +-2.1 % against a 1.2 % margin, and one CI run
# failed; 120 us narrows it to about +-0.7 %.
STATIC_LENGTH  = 120e-6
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


def test_trnoise_against_noise_on_the_sampling_branch(build):
    figures = static.measure("cs", STATIC_SEED, STATIC_LENGTH, "static")
    assert figures["noise_v2"] == pytest.approx(figures["kt_over_c_v2"], rel=0.01)
    assert figures["trnoise_v2"] == pytest.approx(figures["noise_v2"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="ngspice 45 draws trnoise from a generator seeded at start-up, "
                                      "which set rndseed does not reach (miss:noise_trnoise_seed)")
def test_trnoise_repeats_with_its_seed(build):
    def trace(seed, folder):
        trnoise.run(build / folder, "static", static.transient_deck("cs", seed, 0.2e-6))
        return trnoise.read_raw(build / folder / "static.raw")["v(top)"]

    first, again, other = trace(7, "first"), trace(7, "again"), trace(8, "other")
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_short_transient_of_the_new_front_end(build):
    trnoise.run(build / "short", "frontend", frontend.deck("new", SHORT_PERIODS, SHORT_SEED, SIGNAL))
    rows = frontend.samples(trnoise.read_raw(build / "short" / "frontend.raw"), "new")
    assert len(rows["output"]) == SHORT_PERIODS

    # 2 mV on Cs moves the output up by Cs / CF of it every period
    values = noise.project_capacitors()
    step = np.mean(np.diff(rows["output"]))
    assert step == pytest.approx(SIGNAL * values["Cs"] / values["CF"], rel=0.02)

    # The seed does not hold, so the bounds leave about 3 sigma of 100
    # samples and still fail a factor of 2 either way.
    unit = noise.BOLTZMANN * noise.TEMPERATURE * values["Cs"]
    analysis = noise.summary(values)["new"]
    sampling = np.var(rows["sampling"]) / unit / analysis["sampling"]
    per_sample = np.var(np.diff(rows["island"])) / unit / analysis["bench_ota"]
    assert 0.6 < sampling < 1.6
    assert 0.6 < per_sample < 1.6


def test_failed_run_is_never_a_figure(build):
    with pytest.raises(trnoise.BenchError):
        trnoise.run(build / "broken", "broken", "* broken\nX1 a 0 nosuch\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(trnoise.BenchError):
        trnoise.read_raw(build / "broken" / "frontend.raw")
