# ----------------------------------------------------------------------------
# test_noise.py   kT/C analysis, raw files and intervals of the noise study
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import struct
import sys

import numpy as np
import pytest

from conftest import load_bench

from mobstone.integrator import noise

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "noise"


def load(name):
    return load_bench("noise", name)


trnoise = load("trnoise")
study = load("study")

RUN = ROOT / "doc" / "noise_run.txt"

# Cs = 1 pF, CF = 2 pF, Cu = Cs / 15
HAND = {"Cs": 1e-12, "CF": 2e-12, "C2": 7e-12 / 15, "C4": 8e-12 / 15}


# ----------------------------------------------------------------------------
# Analysis against the hand calculation
# ----------------------------------------------------------------------------

def test_sampling_phase_by_hand():
    # (1 + 8/15) kT/Cs and (1 + 15/15) kT/Cs
    assert noise.sampling_phase(HAND, "new") == pytest.approx(23 / 15, rel=1e-9)
    assert noise.sampling_phase(HAND, "standard") == pytest.approx(2.0, rel=1e-9)


def test_project_capacitors_give_the_unit_ratios():
    values = noise.project_capacitors()
    assert values["Cs"] == pytest.approx(1e-12, rel=0.01)
    assert noise.sampling_phase(values, "new") == pytest.approx(1.5333, abs=1e-4)
    assert noise.sampling_phase(values, "standard") == pytest.approx(2.0, abs=1e-9)


def test_in_band_with_ideal_ota_by_hand():
    # both phases of Cs and C4, C2 shaped: pi^2 / (3 OSR^2) to first order
    shaped = math.pi ** 2 / (3 * 32 ** 2)
    assert noise.shaped_fraction(32) == pytest.approx(shaped, rel=1e-3)
    expected = 2 * (1 + 8 / 15) + 7 / 15 * shaped
    assert noise.in_band(HAND, "new", 32) == pytest.approx(expected, rel=1e-4)
    assert noise.in_band(HAND, "standard", 32) == pytest.approx(4.0, rel=1e-9)


def test_equal_full_scale_by_hand():
    fair = noise.equal_full_scale(HAND)
    assert fair["new"] == pytest.approx(23 / 15, rel=1e-9)
    assert fair["standard"] == pytest.approx(22 / 15, rel=1e-9)


def test_integrating_share_tends_to_one_with_a_fast_ota():
    fast = noise.Ota(dc_gain_db=200, unity_hz=1e13)
    for front_end in noise.FRONT_ENDS:
        share = noise.integrating_share(HAND, front_end, fast)
        assert all(value == pytest.approx(1.0, abs=1e-3) for value in share.values())


def test_integrating_share_with_a_frozen_ota_by_hand():
    # The virtual ground floats on CF, so the trapped charge of Cs and C5
    # has variance kT (Cs + C5) CF / (Cs + C5 + CF), a share of 2/4.
    frozen = noise.Ota(unity_hz=1e-3)
    share = noise.integrating_share(HAND, "standard", frozen)
    assert share["Cs"] == pytest.approx(0.5, rel=1e-3)


def test_snr_by_hand():
    # 2 x 1.5 x 4.1440e-21 / 1e-12 / 32 = 3.8850e-10 V2 against 0.3^2 / 2
    assert noise.snr_db(1.5, 1e-12, 0.3) == pytest.approx(10 * math.log10(0.045 / 3.8850e-10), abs=0.01)


@pytest.mark.parametrize("change", [
    {"C4": None},
    {"Cs": None},
    {"C2": -1e-13},
    {"CF": 0.0},
    {"Cs": float("nan")},
    {"C4": "5e-13"},
])
def test_missing_or_bad_capacitor_fails(change):
    values = dict(HAND)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(noise.CapacitorError):
        noise.summary(values)


def test_unknown_front_end_fails():
    with pytest.raises(ValueError):
        noise.sampling_phase(HAND, "thermometer")


# ----------------------------------------------------------------------------
# Limits of the study
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("measured, limit, inside", [
    (1.049, 0.05, True), (1.051, 0.05, False), (0.951, 0.05, True), (0.949, 0.05, False),
    (1.099, 0.10, True), (1.101, 0.10, False), (0.901, 0.10, True), (0.899, 0.10, False),
])
def test_agreement_just_inside_and_past_each_limit(measured, limit, inside):
    assert study.within(measured, 1.0, limit) is inside


def test_amplitude_by_hand():
    # 4 kT R one-sided up to 1 / (2 step): sqrt(2 kT R / step)
    assert trnoise.amplitude(300, 25e-12) == pytest.approx(math.sqrt(2 * 4.1440e-21 * 300 / 25e-12), rel=1e-4)
    with pytest.raises(ValueError):
        trnoise.amplitude(-300, 25e-12)


# ----------------------------------------------------------------------------
# Switch noise and the trnoise step
# ----------------------------------------------------------------------------

OHMS = 300.0
FARADS = 1e-12
EDGE = 0.1e-9


def trapped(density, ohms=OHMS, farads=FARADS, edge=EDGE, steps=20000):
    """Variance left on a capacitor, in kT/C, when its switch opens over one edge.

    Starts from kT/C with the switch on, and integrates the variance
    equation d var / dt = -2 G var / C + N0 / C^2 exactly over short steps,
    with the control falling linearly from 1 to 0 over the edge and then
    held at 0 for ten edges. density(control) gives N0, the two-sided
    density of the switch's noise current.
    """
    kt = noise.BOLTZMANN * noise.TEMPERATURE
    value = kt / farads
    times = np.linspace(0.0, 11 * edge, 11 * steps + 1)
    for start, stop in zip(times[:-1], times[1:]):
        control = max(1.0 - 0.5 * (start + stop) / edge, 0.0)
        rate = 2 * trnoise.conductance(control, ohms) / farads
        fixed = density(control) / (rate * farads ** 2)
        value = fixed + (value - fixed) * math.exp(-rate * (stop - start))
    return value / (kt / farads)


def test_switch_noise_follows_the_conductance_through_an_edge():
    # the deck's law: white noise of 2 kT R on the node, times noise_gain
    kt = noise.BOLTZMANN * noise.TEMPERATURE
    follows = trapped(lambda control: 2 * kt * OHMS * trnoise.noise_gain(control, OHMS) ** 2)

    # a source of fixed density in series, as the switch had before
    fixed = trapped(lambda control: 2 * kt * OHMS * trnoise.conductance(control, OHMS) ** 2)
    print(f"\ntrapped over kT/C: {follows:.5f} following the conductance, {fixed:.5f} in series")
    assert follows == pytest.approx(1.0, abs=0.005)
    assert fixed < 0.98


def test_switch_line_carries_the_noise_gain():
    line = trnoise.switch("cs", "a", "b", "p1", OHMS)[0]
    slope, offset = (float(value) for value in
                     line.split("sqrt(")[1].rstrip(")").replace("* V(p1)", "").split("+"))
    for control in (0.0, 0.3, 1.0):
        assert math.sqrt(slope * control + offset) == pytest.approx(trnoise.noise_gain(control, OHMS), rel=1e-6)


@pytest.mark.parametrize("control", [-0.01, 1.01, float("nan")])
def test_control_outside_its_levels_fails(control):
    with pytest.raises(ValueError, match="control"):
        trnoise.conductance(control, OHMS)


def triangle_response(step, tau, points=40000):
    """Response of an RC to a unit triangle of half-width `step`, exact, on a fine grid."""
    times = np.linspace(-step, step + 30 * tau, points)
    drive = np.interp(times, [-step, 0.0, step], [0.0, 1.0, 0.0])
    response = np.zeros_like(times)
    for index in range(1, len(times)):
        width = times[index] - times[index - 1]
        slope = (drive[index] - drive[index - 1]) / width
        decay = math.exp(-width / tau)
        response[index] = (drive[index] - slope * tau
                           + (response[index - 1] - drive[index - 1] + slope * tau) * decay)
    return times, response


@pytest.mark.parametrize("step, tau", [(25e-12, 0.6e-9), (25e-12, 0.3e-9), (10e-12, 0.6e-9)])
def test_step_factor_against_the_time_domain(step, tau):
    # samples of variance s^2 at spacing NT, interpolated: the output's mean
    # variance is (s^2 / NT) times the integral of g^2 for the triangle
    # response g, and the white figure is s^2 NT / (2 tau)
    times, response = triangle_response(step, tau)
    kept = 2 * tau / step ** 2 * np.trapezoid(response ** 2, times)
    assert trnoise.step_factor(step, tau) == pytest.approx(kept, rel=2e-4)


def test_step_factor_by_hand():
    # 1 - (7/15) NT / tau to first order, 0.999222 at 1 ps into 0.6 ns; at
    # 25 ps the first order gives 0.98056, and the next term adds 0.0003
    assert trnoise.step_factor(1e-12, 0.6e-9) == pytest.approx(1 - 7 / 15 / 600, abs=2e-6)
    assert trnoise.step_factor(25e-12, 0.6e-9) == pytest.approx(0.98084, abs=1e-5)


@pytest.mark.parametrize("step, tau", [(0.0, 1e-9), (25e-12, -1e-9), (float("nan"), 1e-9)])
def test_step_factor_refuses_garbled_input(step, tau):
    with pytest.raises(ValueError):
        trnoise.step_factor(step, tau)


def monitor_vectors(scale, samples=20000):
    values = np.random.default_rng(9).normal(0.0, math.sqrt(scale * trnoise.monitor_expected()), samples)
    return {"time": np.arange(samples) * 0.5e-9, f"v({trnoise.MONITOR_NODE})": values}


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_monitor_factor_reads_the_pools_scale(scale):
    factor, half = trnoise.monitor_factor(monitor_vectors(scale), 0.0)
    assert factor == pytest.approx(scale, rel=0.03)
    assert half < 0.03


def test_monitor_without_noise_or_vector_fails():
    vectors = monitor_vectors(1.0)
    vectors[f"v({trnoise.MONITOR_NODE})"][:] = 0.0
    with pytest.raises(trnoise.BenchError, match="drew no noise"):
        trnoise.monitor_factor(vectors, 0.0)
    with pytest.raises(trnoise.BenchError, match="no v\\(mon\\)"):
        trnoise.monitor_factor({"time": np.zeros(3)}, 0.0)


def test_branch_time_constants_and_factors_by_hand():
    # two 300 ohm switches on Cs, and one of 300 x 15/7 ohm on C2
    taus = noise.time_constants(HAND, "new")
    assert taus["Cs"] == pytest.approx(600e-12 * 1.0, rel=1e-9)
    assert taus["C4"] == pytest.approx(600e-12, rel=1e-9)
    assert taus["C2"] == pytest.approx(300e-12, rel=1e-9)

    # the sampling phase keeps (1 x 0.9 + 8/15 x 0.8) kT/Cs
    assert noise.sampling_phase(HAND, "new", {"Cs": 0.9, "C4": 0.8}) == pytest.approx(0.9 + 0.8 * 8 / 15)


# ----------------------------------------------------------------------------
# Raw files and intervals
# ----------------------------------------------------------------------------

def write_raw(path, names, rows, points=None, trim=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - trim])
    return path


def test_raw_file_is_read(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(out)"], [(0.0, 1.0), (1e-9, 2.0), (2e-9, 3.0)])
    vectors = trnoise.read_raw(path)
    assert list(vectors["v(out)"]) == [1.0, 2.0, 3.0]
    rows = trnoise.at(vectors, np.array([1e-9]))
    assert rows["v(out)"][0] == 2.0


@pytest.mark.parametrize("kind", ["missing", "short", "count", "garbled", "nan"])
def test_bad_raw_file_fails(tmp_path, kind):
    rows = [(0.0, 1.0), (1e-9, 2.0)]
    path = tmp_path / "a.raw"
    if kind == "short":
        write_raw(path, ["time", "v(out)"], rows, trim=4)
    elif kind == "count":
        write_raw(path, ["time", "v(out)"], rows, points=5)
    elif kind == "garbled":
        path.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(32))
    elif kind == "nan":
        write_raw(path, ["time", "v(out)"], [(0.0, float("nan")), (1e-9, 2.0)])
    with pytest.raises(trnoise.BenchError):
        trnoise.read_raw(path)


def test_instant_off_the_grid_fails(tmp_path):
    vectors = trnoise.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(out)"], [(0.0, 1.0), (1e-9, 2.0)]))
    with pytest.raises(trnoise.BenchError):
        trnoise.at(vectors, np.array([0.4e-9]))


def test_interval_needs_enough_batches():
    with pytest.raises(trnoise.BenchError):
        trnoise.variance(np.ones(350))


def test_white_level_takes_out_a_differenced_term():
    generator = np.random.default_rng(3)
    white = generator.normal(0, math.sqrt(1.5), 200001)
    shaped = generator.normal(0, math.sqrt(0.5), 200001)
    increments = white[1:] + shaped[1:] - shaped[:-1]
    level, half = trnoise.white_level(increments)
    assert level == pytest.approx(1.5, rel=0.03)
    assert half < 0.03 * level
    plain, _ = trnoise.variance(increments)
    assert plain == pytest.approx(2.5, rel=0.03)


# ----------------------------------------------------------------------------
# Recorded run of make noise
# ----------------------------------------------------------------------------

def recorded(label):
    """Figures of one row of the recorded table: [(value, half-width or None)] for new and standard."""
    if not RUN.is_file():
        pytest.fail(f"{RUN.relative_to(ROOT)} is missing")
    for line in RUN.read_text().splitlines():
        if line.startswith(label + " ") or line.startswith(label + "\t"):
            rest = line[len(label):].split()
            cells = []
            while rest and len(cells) < 2:
                value = float(rest.pop(0))
                half = None
                if rest and rest[0] == "+-":
                    rest.pop(0)
                    half = float(rest.pop(0))
                cells.append((value, half))
            if len(cells) == 2:
                return cells
    pytest.fail(f"{RUN.relative_to(ROOT)} has no row '{label}'")


def test_recorded_intervals_are_within_five_percent():
    for value, half in recorded("per sample, transient"):
        assert half <= 0.05 * value


@pytest.mark.parametrize("index, front_end", [(0, "new"), (1, "standard")])
def test_recorded_sampling_phase_against_the_analysis(index, front_end):
    value, _ = recorded("sampling phase, transient")[index]
    assert study.within(value, noise.sampling_phase(noise.project_capacitors(), front_end), 0.10)


def test_recorded_standard_front_end_against_the_analysis():
    value, _ = recorded("per sample, transient")[1]
    assert study.within(value, noise.summary()["standard"]["bench_ota"], 0.10)


def test_recorded_new_front_end_against_the_analysis():
    value, _ = recorded("per sample, transient")[0]
    assert study.within(value, noise.summary()["new"]["bench_ota"], 0.10)


def test_recorded_run_names_its_monitor():
    for value, half in recorded("monitor factor"):
        assert 0.8 < value < 1.2 and half is not None
