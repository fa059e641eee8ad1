# ----------------------------------------------------------------------------
# test_clocked_benches.py   clock drive and figures of the clocked benches
# ----------------------------------------------------------------------------

import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
sys.path.insert(0, str(BENCHES))

import current   # noqa: E402
import dacunit   # noqa: E402
import harness   # noqa: E402
import settling  # noqa: E402

from mobstone.integrator import probe, sizing  # noqa: E402
from mobstone.model import loop  # noqa: E402

REGISTERS = ROOT / "tests" / "cases" / "integrator" / "registers.spice"
LIMITS    = ROOT / "signoff" / "integrator.limits.toml"
VDD       = 1.8
GRID      = 10e-12

SEQUENCE = [
    harness.Sample(code=(1, 1, 0, 0, 0, 0, 0), differential=0.1),
    harness.Sample(code=(1, 1, 1, 1, 0, 0, 0), carry=1, differential=-0.2),
    harness.Sample(code=(1, 0, 0, 0, 0, 0, 0), carry=-1, differential=0.05),
    harness.Sample(code=(1, 1, 1, 1, 1, 1, 1), differential=0.3),
    harness.Sample(),
]


def wave(text):
    """Times and values of a pwl(...) source text."""
    fields = text[text.index("(") + 1:text.rindex(")")].split()
    return np.array(fields[0::2], dtype=float), np.array(fields[1::2], dtype=float)


def level(text, time):
    return float(np.interp(time, *wave(text)))


def moves(text):
    """(begin, end) of every ramp of a pwl source."""
    times, values = wave(text)
    return [(times[index], times[index + 1]) for index in range(len(times) - 1)
            if values[index] != values[index + 1]]


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------

def test_normal_period_edges():
    first, second = harness.timeline([harness.Sample()] * 2)
    assert first.start == 0.0
    assert first.p2_fall - first.start == pytest.approx(harness.HIGH, abs=1e-15)
    assert first.p1_rise - (first.p2_fall + harness.EDGE) == pytest.approx(harness.GAP, abs=1e-15)
    assert first.p1_fall - first.p1_rise == pytest.approx(harness.HIGH, abs=1e-15)
    assert first.p1_fall - first.p1e_fall == pytest.approx(harness.EARLY, abs=1e-15)
    assert second.start - (first.p1_fall + harness.EDGE) == pytest.approx(harness.GAP, abs=1e-15)


def test_normal_period_lasts_one_clock_period():
    periods = harness.timeline([harness.Sample()] * 3)
    for earlier, later in zip(periods, periods[1:]):
        assert later.start - earlier.start == pytest.approx(harness.PERIOD, abs=1e-15)


def test_phases_never_overlap():
    drive, periods = harness.clocked(VDD, SEQUENCE)
    times = np.arange(0.0, periods[-1].p1_fall + harness.EDGE, GRID)
    p1, p1e, p2 = (np.interp(times, *wave(drive[name])) for name in ("p1", "p1e", "p2"))
    assert not np.any((p1 > 0) & (p2 > 0))
    assert np.all(p1e <= p1)


def test_long_hold_shifts_later_periods():
    normal = harness.timeline([harness.Sample()] * 4)
    long = settling.FULL.long
    held = harness.timeline([harness.Sample(), harness.Sample(hold=long), harness.Sample(), harness.Sample()])
    shift = long - harness.HIGH
    assert held[1].p2_fall - held[1].start == pytest.approx(long, abs=1e-15)
    assert held[1].p1_fall - held[1].p1_rise == pytest.approx(harness.HIGH, abs=1e-15)
    assert [late.start - early.start for late, early in zip(held, normal)] == \
        pytest.approx([0.0, 0.0, shift, shift], abs=1e-15)


# ----------------------------------------------------------------------------
# Clocked drive
# ----------------------------------------------------------------------------

def test_code_and_carry_of_next_sample_change_inside_p1():
    drive, periods = harness.clocked(VDD, SEQUENCE)
    for period, sample, following in zip(periods, SEQUENCE, SEQUENCE[1:]):
        for index, line in enumerate(harness.CODE):
            assert level(drive[line], period.p1_rise) == VDD * sample.code[index]
            assert level(drive[line], period.p1e_fall) == VDD * following.code[index]
        for line, sign in (("cup", 1), ("cdn", -1)):
            assert level(drive[line], period.p1_rise) == VDD * (sample.carry == sign)
            assert level(drive[line], period.p1e_fall) == VDD * (following.carry == sign)

    for line in (*harness.CODE, "cup", "cdn"):
        assert moves(drive[line])
        for begin, end in moves(drive[line]):
            assert any(period.p1_rise < begin and end < period.p1e_fall for period in periods), line


def test_input_of_next_sample_holds_through_p1():
    # The input moves in the p2 ahead of the p1 that samples it, while the
    # sampling switches are open.
    drive, periods = harness.clocked(VDD, SEQUENCE)
    for period, following in zip(periods, SEQUENCE[1:]):
        for time in (period.p1_rise, period.setup, period.p1e_fall, period.p1_fall + harness.EDGE):
            assert level(drive["inp"], time) == pytest.approx(harness.VCM_IN + following.differential / 2)
            assert level(drive["inn"], time) == pytest.approx(harness.VCM_IN - following.differential / 2)

    for name in ("inp", "inn"):
        assert moves(drive[name])
        for begin, end in moves(drive[name]):
            assert any(period.start < begin and end < period.p2_fall for period in periods), name


@pytest.mark.parametrize("carry, asserted, other", [(1, "cup", "cdn"), (-1, "cdn", "cup")])
def test_carry_asserts_one_line(carry, asserted, other):
    samples = [harness.Sample(), harness.Sample(carry=carry), harness.Sample()]
    drive, periods = harness.clocked(VDD, samples)
    assert level(drive[asserted], periods[1].start) == VDD
    assert level(drive[other], periods[1].start) == 0.0
    for period in (periods[0], periods[2]):
        assert level(drive[asserted], period.start) == 0.0
        assert level(drive[other], period.start) == 0.0

    still = harness.held(VDD, carry=carry)
    assert harness.initial(still[asserted]) == VDD
    assert harness.initial(still[other]) == 0.0


def test_reset_released_inside_the_following_p1():
    samples = [harness.Sample(reset=True)] * 2 + [harness.Sample()] * 2
    drive, periods = harness.clocked(VDD, samples)
    last = periods[1]
    assert harness.initial(drive["rst"]) == VDD
    assert level(drive["rst"], last.p2_fall + harness.EDGE) == VDD
    assert level(drive["rst"], last.p1e_fall) == 0.0
    [(begin, end)] = moves(drive["rst"])
    assert last.p1_rise < begin and end < last.p1e_fall


def test_run_without_reset_never_asserts_it():
    drive, _ = harness.clocked(VDD, SEQUENCE)
    assert harness.initial(drive["rst"]) == 0.0
    assert moves(drive["rst"]) == []


def test_sources_start_at_the_first_sample():
    drive, _ = harness.clocked(VDD, SEQUENCE)
    first = SEQUENCE[0]
    expected = {"p1": 0.0, "p1e": 0.0, "p2": VDD, "rst": 0.0, "cup": 0.0, "cdn": 0.0,
                "inp": harness.VCM_IN + first.differential / 2, "inn": harness.VCM_IN - first.differential / 2,
                **{line: VDD * bit for line, bit in zip(harness.CODE, first.code)}}
    assert set(drive) == set(expected)
    for name, text in drive.items():
        times, values = wave(text)
        assert times[0] == 0.0
        assert harness.initial(text) == pytest.approx(values[0])
        assert harness.initial(text) == pytest.approx(expected[name]), name


def test_pwl_steps_by_hand():
    text = harness.pwl([(0.0, 0.0), (1e-9, 1.8), (2e-9, 1.8), (3e-9, 0.0)])
    assert text == "pwl(0 0 1e-09 0 1.1e-09 1.8 3e-09 1.8 3.1e-09 0)"


@pytest.mark.parametrize("text, value", [("1.8", 1.8), ("0", 0.0), ("0.95", 0.95),
                                         ("pwl(0 0.4 1e-09 0.4 1.1e-09 1.8)", 0.4)])
def test_initial_of_constant_and_pwl_text(text, value):
    assert harness.initial(text) == value


@pytest.mark.parametrize("text", ["", "pwl()", "pwl(0)", "pwl(0 high)", "dc"])
def test_initial_of_garbled_text_fails(text):
    with pytest.raises(harness.BenchError, match="cannot read the starting value"):
        harness.initial(text)


def test_run_without_samples_fails():
    with pytest.raises(harness.BenchError, match="no samples to run"):
        harness.clocked(VDD, [])


# ----------------------------------------------------------------------------
# Registers and supplies
# ----------------------------------------------------------------------------

def flattened(folder, dropped=None):
    text = probe.flatten(REGISTERS.read_text(), "integrator")
    if dropped:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(f"{dropped}_"))
    path = folder / "integrator_probed.spice"
    path.write_text(text)
    return path


def test_registers_start_at_the_first_sample(tmp_path):
    path = flattened(tmp_path)
    drive, _ = harness.clocked(VDD, [harness.Sample(code=(1, 1, 1, 0, 0, 0, 0), carry=1), harness.Sample()])
    levels = (("d1", "1.8"), ("d2", "1.8"), ("d3", "1.8"), ("d4", "0"), ("d5", "0"), ("d6", "0"),
              ("d7", "0"), ("cup", "1.8"), ("cdn", "0"))
    # the presence register holds one with either carry
    levels += (("s", "1.8"),)
    expected = [f"{kind} v(xdut.xr{line}_m)={value}" for line, value in levels for kind in (".nodeset", ".ic")]
    assert harness.registers(path, drive, clocked=True) == expected

    still = harness.held(VDD, code=(1, 1, 1, 0, 0, 0, 0), carry=1)
    assert harness.registers(path, still) == [f".nodeset v(xdut.xr{line}_m)={value}" for line, value in levels]


@pytest.mark.parametrize("carry, level", [(1, "1.8"), (-1, "1.8"), (0, "0")])
def test_presence_register_follows_either_carry(tmp_path, carry, level):
    lines = harness.registers(flattened(tmp_path), harness.held(VDD, carry=carry))
    assert f".nodeset v(xdut.xrs_m)={level}" in lines


@pytest.mark.parametrize("instance", ["xrd4", "xrcdn", "xrs"])
def test_registers_without_a_master_node_fail(tmp_path, instance):
    path = flattened(tmp_path, instance)
    with pytest.raises(harness.BenchError, match=f"no master node {instance}_m"):
        harness.registers(path, harness.held(VDD))


@pytest.mark.parametrize("name", ["p1e", "cdn", "inn"])
def test_supplies_name_a_missing_input(name):
    drive = harness.held(VDD)
    del drive[name]
    with pytest.raises(harness.BenchError, match=f"no drive for {name}$"):
        harness.supplies(VDD, drive)


def test_supplies_drive_every_input():
    lines = harness.supplies(VDD, harness.held(VDD))
    sources = {line.split()[0]: line.split()[1:] for line in lines}
    for name in ("inp", "inn", *harness.LOGIC):
        assert sources[f"V{name}"][:2] == [name, "0"]


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

WAVE = "time vout vgp\n 0.000000e+00 0.0 1.0\n 1.000000e-09 1.0 3.0\n 2.000000e-09 1.0 5.0\n"


def test_missing_wave_fails(tmp_path):
    with pytest.raises(harness.BenchError, match="settling_wave.txt was not written"):
        harness.read_wave(tmp_path / "settling_wave.txt")


@pytest.mark.parametrize("text", ["time vout\n\n", "time vout\n0 0.5\n"])
def test_wave_without_rows_fails(tmp_path, text):
    path = tmp_path / "settling_wave.txt"
    path.write_text(text)
    with pytest.raises(harness.BenchError, match="no waveform"):
        harness.read_wave(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "settling_wave.txt"
    path.write_text(WAVE + " 3.000000e-09 1.0 5..0\n")
    with pytest.raises(harness.BenchError, match="unreadable line"):
        harness.read_wave(path)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_row_without_a_finite_value_fails(tmp_path, value):
    path = tmp_path / "settling_wave.txt"
    path.write_text(WAVE + f" 3.000000e-09 {value} 5.0\n")
    with pytest.raises(harness.BenchError):
        harness.read_wave(path)


def test_value_at_time_by_hand(tmp_path):
    path = tmp_path / "settling_wave.txt"
    path.write_text(WAVE)
    rows = harness.read_wave(path)
    assert harness.value_at_time(rows, 2, 0.25e-9) == pytest.approx(1.5)
    assert harness.value_at_time(rows, 1, 1.5e-9) == pytest.approx(1.0)
    assert harness.value_at_time(rows, 2, 2e-9) == pytest.approx(5.0)


@pytest.mark.parametrize("time", [-1e-12, 2.001e-9])
def test_time_outside_the_run_fails(time):
    rows = [[0.0, 0.0], [1e-9, 1.0], [2e-9, 1.0]]
    with pytest.raises(harness.BenchError, match="lies outside the run"):
        harness.value_at_time(rows, 1, time)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

START = 5e-9
STOP  = START + harness.HIGH


def exponential(tau, step, bump=None):
    """Rows of a step at START with time constant tau, and an optional late
    triangular bump (time, height) of 0.1 ns half width, heading away from
    the final value."""
    rows = []
    for index in range(round((STOP + 1e-9) / GRID) + 1):
        time = index * GRID
        value = 0.0 if time < START else step * (1 - math.exp(-(time - START) / tau))
        if bump:
            at, height = bump
            value += math.copysign(height, step) * max(0.0, 1 - abs(time - at) / 0.1e-9)
        rows.append([time, value])
    return rows


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_exponential_settles_at_tau_log_band(tau):
    settled, step, final = settling.settle_time(exponential(tau, 0.4), START, STOP)
    assert settled == pytest.approx(tau * math.log(1 / settling.BAND), rel=0.01)
    assert step == pytest.approx(0.4, rel=1e-4)
    assert final == pytest.approx(0.4, rel=1e-4)


def test_step_down_settles_as_step_up():
    rising, _, _ = settling.settle_time(exponential(1e-9, 0.4), START, STOP)
    falling, step, _ = settling.settle_time(exponential(1e-9, -0.4), START, STOP)
    assert step < 0
    assert falling == pytest.approx(rising, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, late", [(1.01, True), (0.99, False)])
def test_late_bump_past_the_band_sets_the_time(sign, factor, late):
    at = START + 18e-9
    step = sign * 0.4
    rows = exponential(1e-9, step, (at, factor * settling.BAND * 0.4))
    settled, _, _ = settling.settle_time(rows, START, STOP)
    if late:
        assert at - START <= settled <= at - START + GRID
    else:
        assert settled == pytest.approx(1e-9 * math.log(1 / settling.BAND), rel=0.01)


def test_zero_step_fails():
    rows = [[index * 1e-9, 0.25] for index in range(40)]
    with pytest.raises(harness.BenchError, match="no step"):
        settling.settle_time(rows, START, STOP)


def test_too_few_points_fail():
    rows = [[0.0, 0.0], [10e-9, 0.0], [20e-9, 1.0], [40e-9, 1.0]]
    with pytest.raises(harness.BenchError, match="too few points"):
        settling.settle_time(rows, 15e-9, 25e-9)


@pytest.mark.parametrize("factor, inside", [(1.01, True), (0.99, False)])
def test_band_against_a_packet_just_past(factor, inside):
    # a 0.1 V step with a bump of 1 mV at 18 ns: 0.1 % of a 1 V packet
    # holds it just inside or just outside
    at = START + 18e-9
    rows = exponential(1e-9, 0.1, (at, 1e-3))
    settled, _, _ = settling.settle_time(rows, START, STOP, reference=factor)
    if inside:
        assert settled < 10e-9
    else:
        assert at - START <= settled <= at - START + GRID


@pytest.mark.parametrize("reference", [0.0, -1.0, float("nan")])
def test_band_against_no_packet_fails(reference):
    with pytest.raises(harness.BenchError, match="no size"):
        settling.settle_time(exponential(1e-9, 0.4), START, STOP, reference=reference)


def test_kick_is_the_largest_move_in_both_directions():
    # columns: time, vout, vgp, vgn; the differential virtual ground ends at
    # 0.01 V and moves to 0.05 V and to -0.08 V on the way
    rows = [[0.0, 0, 0.30, 0.30], [1e-9, 0, 0.35, 0.30], [2e-9, 0, 0.22, 0.30], [3e-9, 0, 0.31, 0.30],
            [4e-9, 0, 0.31, 0.30]]
    assert settling.kick(rows, 0.0, 4.5e-9) == pytest.approx(0.09)
    flipped = [[time, out, minus, plus] for time, out, plus, minus in rows]
    assert settling.kick(flipped, 0.0, 4.5e-9) == pytest.approx(0.09)
    with pytest.raises(harness.BenchError, match="no points"):
        settling.kick(rows, 1.2e-9, 1.3e-9)


def test_model_wraps_cover_both_carries():
    found, missing = settling.wraps()
    assert {wrap.carry for wrap in found} == {-1, 1}
    assert len({wrap.name for wrap in found}) == len(found)
    for wrap in found:
        # the accumulator wraps, so the count jumps against the carry
        step = sum(wrap.code) - sum(wrap.before) + loop.CARRY_WEIGHT * wrap.carry
        assert -loop.OFFSET <= step <= loop.ELEMENTS - loop.OFFSET
        assert wrap.carry * (sum(wrap.code) - sum(wrap.before)) < 0
        assert wrap.packet == loop.CARRY_WEIGHT
        nearest = min(settling.WRAP_INPUTS, key=lambda target: abs(target - wrap.input))
        assert abs(wrap.input - nearest) <= settling.WRAP_WITHIN
    # at the top of the sine the accumulator only climbs, at the bottom it only falls
    assert (2.8, -1) in missing and (-2.8, 1) in missing


def test_wrap_runs_after_a_period_that_sets_its_code():
    wrap = settling.wraps()[0][0]
    ahead, step = wrap.samples(settling.LEAN.wrap_hold)
    assert not ahead.reset and ahead.code == wrap.before and ahead.carry == 0
    assert ahead.differential == 0
    assert step.code == wrap.code and step.carry == wrap.carry
    assert step.differential == pytest.approx(wrap.input * settling.VOLTS_PER_STEP)
    assert step.hold == settling.LEAN.wrap_hold


def test_budget_adds_the_wiring_of_the_plan():
    lines = settling.budget_lines()
    values = {line.split()[1]: (line.split()[2], float(line.split()[3])) for line in lines[1:]}
    assert values == {"vgp": ("0", 60e-15), "vgn": ("0", 60e-15), "outp": ("0", 100e-15),
                      "outn": ("0", 100e-15)}


@pytest.mark.parametrize("argv", [["--budgets"], ["--budget", "--budget"], ["--budget", "--full"], ["extra"]])
def test_settling_refuses_unknown_arguments(argv, capsys):
    assert settling.main(argv) == 1
    assert "unknown arguments" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# DAC1 units
# ----------------------------------------------------------------------------

def dac_limit():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == "dac_unit")


@pytest.mark.parametrize("resets", sorted(set(dacunit.RESETS.values())))
def test_unit_run_raises_each_line_alone(resets):
    run = dacunit.alone(resets)
    first = resets + 1
    assert len(run) == first + 2 * dacunit.UNITS
    assert [sample.reset for sample in run[:resets]] == [True] * resets
    for index, sample in enumerate(run[resets:], resets):
        raised = index >= first and (index - first) % 2 == 0
        if raised:
            line = (index - first) // 2
            assert sample.code == tuple(int(bit == line) for bit in range(dacunit.UNITS))
        else:
            assert sum(sample.code) == 0
        assert sample.carry == 0 and sample.differential == 0.0


@pytest.mark.parametrize("values", [[0.996, 1.0, 1.001, 1.003], [1.003, 1.001, 1.0, 0.996]])
def test_worst_deviation_in_both_orders(values):
    assert dacunit.worst_deviation(values) == pytest.approx(0.4, rel=1e-9)


def test_worst_deviation_of_zero_mean_fails():
    with pytest.raises(harness.BenchError, match="transfer no charge"):
        dacunit.worst_deviation([0.05, -0.05])


def units_of(half_p, half_n):
    return {(line, half): value for half, values in (("p", half_p), ("n", half_n))
            for line, value in enumerate(values, 1)}


@pytest.mark.parametrize("swap", [False, True])
def test_unit_figures_by_hand(swap):
    # differential 0.6 %, half p 0.2 %, half n 0.1 %, 50 mV at 2 pF is 100 fC
    differential = [0.0497, 0.0503, 0.05, 0.05, 0.05, 0.05, 0.05]
    half_p = [66.8e-15, 66.53333e-15] + [66.66667e-15] * 5
    half_n = [66.66667e-15] * 5 + [66.73333e-15, 66.6e-15]
    if swap:
        half_p, half_n = half_n, half_p
    figures = dacunit.figures_of(differential, 2e-12, units_of(half_p, half_n))
    assert figures["unit_error_pct"] == pytest.approx(0.6, rel=1e-6)
    assert figures["half_error_pct"] == pytest.approx(0.2, rel=1e-4)
    assert figures["unit_charge_fc"] == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("factor, past", [(1.01, True), (0.99, False)])
def test_unit_error_at_the_limit(factor, past):
    limit = dac_limit()
    deviation = factor * limit / 100
    differential = [0.05 * (1 + deviation), 0.05 * (1 - deviation)] + [0.05] * (dacunit.UNITS - 2)
    figure = dacunit.figures_of(differential, 2e-12, units_of([1e-15] * 7, [1e-15] * 7))["unit_error_pct"]
    assert figure == pytest.approx(factor * limit, rel=1e-6)
    assert (figure > limit) == past


# ----------------------------------------------------------------------------
# Supply current run
# ----------------------------------------------------------------------------

def test_volts_per_step_by_hand():
    # one step is 2 Cu (vrefp - vrefn) over Cs = 15 Cu
    assert settling.VOLTS_PER_STEP == pytest.approx(2 * 0.8 / 15, abs=1e-12)
    written = 2 * (harness.VREFP - harness.VREFN) / sizing.UNITS["Cs"]
    assert settling.VOLTS_PER_STEP == pytest.approx(written, abs=1e-12)


@pytest.mark.parametrize("samples, amplitude, tone",
                         [(settling.RUN_IN + settling.AVERAGE, settling.STABLE_STEPS, settling.TONE),
                          (32, settling.STABLE_STEPS, settling.TONE),
                          (24, 1.5, 7)])
def test_operation_follows_the_model(samples, amplitude, tone):
    found = settling.operation(samples, amplitude, tone)
    x = amplitude * np.sin(2 * math.pi * np.arange(samples) / tone)
    y = loop.simulate(x[np.newaxis, :], "shaping").y[0]
    assert len(found) == samples

    count = 0
    for k, sample in enumerate(found):
        ones = sum(sample.code)
        assert sample.code == (1,) * ones + (0,) * (loop.ELEMENTS - ones), k
        assert ones - count + loop.CARRY_WEIGHT * sample.carry == y[k], k
        assert sample.differential == pytest.approx(x[k] * settling.VOLTS_PER_STEP, abs=1e-15)
        count = ones


def test_phase_drive_by_hand(tmp_path):
    # 100 fF on p1 takes 100 fF x 1.8 V at each rising edge, 3.6 uA at
    # 20 MHz from a driver on vdd. 1 Mohm on p2 draws 1.8 uA over its ramp
    # (half) and its flat top, 0.1 / 2 + 23.8 ns of each 50 ns, 0.8586 uA.
    # Integrating the low intervals instead would give nothing.
    drive, periods = harness.clocked(VDD, [harness.Sample()] * 8)
    lines = [harness.element(f"V{phase}", phase, "0", drive[phase]) for phase in settling.PHASES]
    lines += [harness.element("Cp1", "p1", "0", "100f"), harness.element("Rp2", "p2", "0", "1meg"),
              harness.element("Vdd", "vdd", "0", "1.8"), harness.element("Rdd", "vdd", "0", "1k")]
    averaged, start, stop = settling.supply_window(periods, average=4)
    harness.simulate(tmp_path, "drive", harness.deck("phase drive", lines, current.control(start, stop)))
    figures = settling.supply_figures(tmp_path, averaged, start, stop)
    assert figures["phase_drive_ua"] == pytest.approx(3.6 + 1.8 * (0.05 + 23.8) / 50, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(1.8, rel=1e-6)


def test_high_intervals_start_at_each_rising_ramp():
    period = harness.timeline([harness.Sample()] * 2)[1]
    intervals = {phase: (rise, fall) for phase, rise, fall in settling.high_intervals(period)}
    assert intervals["p2"] == (period.start, period.p2_fall)
    assert intervals["p1"] == (period.p1_rise, period.p1_fall)
    assert intervals["p1e"] == (period.p1_rise, period.p1e_fall)
    assert set(intervals) == set(settling.PHASES)


def test_delivered_charge_needs_points_at_both_edges():
    rows = [[0.0, -1e-6], [1e-9, -1e-6], [2e-9, -1e-6]]
    assert settling.delivered(rows, 1, 0.0, 2e-9) == pytest.approx(2e-15)
    # each point carries the mean current of the step ending at it
    assert settling.delivered([[0.0, -5e-6], [1e-9, -1e-6], [2e-9, -3e-6]], 1, 0.0, 2e-9) == pytest.approx(4e-15)
    with pytest.raises(harness.BenchError, match="no time points"):
        settling.delivered(rows, 1, 0.0, 2.5e-9)


def test_operation_carries_both_ways():
    carries = {sample.carry for sample in settling.operation(32)}
    assert carries == {-1, 0, 1}


# ----------------------------------------------------------------------------
# Held phase
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level, fails", [(0.1 * VDD + 0.01, True), (0.1 * VDD - 0.01, False)])
def test_carry_register_at_one_fails_the_held_phase(level, fails):
    import loopgain
    values = {"qup": 0.0, "qdn": level}
    if fails:
        with pytest.raises(harness.BenchError, match="carry register qdn"):
            loopgain.check_carry(values, VDD)
    else:
        loopgain.check_carry(values, VDD)


def test_carry_register_missing_from_the_operating_point_fails():
    import loopgain
    with pytest.raises(harness.BenchError, match="no qup"):
        loopgain.check_carry({"qdn": 0.0}, VDD)


def test_held_run_pulls_each_master_to_its_level(tmp_path):
    path = flattened(tmp_path)
    lines = harness.registers(path, harness.held(VDD, code=(1, 0, 0, 0, 0, 0, 0)))
    assert not [line for line in lines if line.startswith(".ic")]
    text = path.read_text()
    assert "rpull_d1 xrd1_m vdd 1000" in text
    assert "rpull_cup xrcup_m vss 1000" in text
    assert "rpull_present xrs_m vss 1000" in text
    assert text.index("rpull_d1") < text.lower().rindex(".ends")


# ----------------------------------------------------------------------------
# Supply current after the wraps
# ----------------------------------------------------------------------------

def test_supply_window_covers_ordinary_periods():
    samples = settling.step_samples(settling.LEAN) + settling.in_operation()
    periods = harness.timeline(samples)
    window, start, stop = settling.supply_window(periods)
    assert stop - start == pytest.approx(settling.AVERAGE * harness.PERIOD, abs=1e-15)
    assert window == periods[-settling.AVERAGE:]
    assert all(period.p2_fall - period.start == pytest.approx(harness.HIGH, abs=1e-15) for period in window)


def test_supply_follows_a_reset():
    appended = settling.in_operation()
    assert [sample.reset for sample in appended[:settling.RESET]] == [True] * settling.RESET
    assert not any(sample.reset for sample in appended[settling.RESET:])
    assert len(appended) - settling.RESET == settling.RUN_IN + settling.AVERAGE


def supply_files(folder, idd="idd 8.8e-04\n", wave=True):
    periods = harness.timeline([harness.Sample()] * 3)
    averaged, start, stop = settling.supply_window(periods, average=2)
    (folder / "supply.txt").write_text(idd)
    if wave:
        # 0.2 uA out of every phase source at every instant
        times = sorted({start, stop, *(edge for period in averaged
                                       for _, rise, fall in settling.high_intervals(period) for edge in (rise, fall))})
        (folder / "supply_wave.txt").write_text("".join(f"{time:.12e} -2e-7 -2e-7 -2e-7\n" for time in times))
    return averaged, start, stop


def test_supply_figures_by_hand(tmp_path):
    averaged, start, stop = supply_files(tmp_path)
    figures = settling.supply_figures(tmp_path, averaged, start, stop)
    # each phase is high for its share of the period, p1e 0.5 ns less
    high = (3 * harness.HIGH - harness.EARLY) / harness.PERIOD
    assert figures["idd_ma"] == pytest.approx(0.88)
    assert figures["phase_drive_ua"] == pytest.approx(0.2 * high)
    assert figures["idd_with_drive_ma"] == pytest.approx(0.88 + 0.2e-3 * high)


@pytest.mark.parametrize("idd, wave, fragment", [("phases 9.8e-06\n", True, "no idd"), ("", True, "no idd"),
                                                 ("idd 8.8e-04\n", False, "supply_wave.txt was not written")])
def test_supply_figures_need_both_files(tmp_path, idd, wave, fragment):
    averaged, start, stop = supply_files(tmp_path, idd, wave)
    with pytest.raises(harness.BenchError, match=fragment):
        settling.supply_figures(tmp_path, averaged, start, stop)


def test_supply_figures_missing_file_fails(tmp_path):
    periods = harness.timeline([harness.Sample()] * 3)
    with pytest.raises(harness.BenchError, match="was not written"):
        settling.supply_figures(tmp_path, *settling.supply_window(periods, average=2))


# ----------------------------------------------------------------------------
# Runs shared between benches
# ----------------------------------------------------------------------------

def shared_setting(tmp_path, bench, point="tt", header=".lib models tt\n"):
    # signoff writes the bench's name into the netlist's first line
    folder = tmp_path / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {point}\n{header}")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt integrator\n")
    return harness.Setting(folder / "header.spice", folder / "cells.spice", folder, point, VDD)


def test_shared_run_simulates_once_for_two_benches(tmp_path):
    calls = []

    def body(run):
        calls.append(run.folder)
        return {"settle_ns": 12.5, "idd_ma": 0.88}

    def simulated(run):
        (run.folder / "settling_wave.txt").write_text("0 0\n")
        return body(run)

    first = harness.shared(shared_setting(tmp_path, "settling"), "settling", simulated)
    second = harness.shared(shared_setting(tmp_path, "current"), "settling", simulated)
    assert first == second == {"settle_ns": 12.5, "idd_ma": 0.88}
    assert calls == [tmp_path / "spec" / "settling" / "tt"]
    # the second bench's folder shows the run's files
    assert (tmp_path / "spec" / "current" / "tt" / "settling_wave.txt").read_text() == "0 0\n"


def test_shared_run_keeps_corners_variants_and_headers_apart(tmp_path):
    calls = []

    def body(run):
        calls.append(run.folder)
        return {"settle_ns": float(len(calls))}

    harness.shared(shared_setting(tmp_path, "settling", "tt"), "settling", body)
    harness.shared(shared_setting(tmp_path, "current", "ss_hot"), "settling", body)
    harness.shared(shared_setting(tmp_path, "settling_budget", "tt"), "settling--budget", body)
    # the same point name with another header is another circuit
    harness.shared(shared_setting(tmp_path, "current", "tt", header=".option seed=2\n"), "settling", body)
    assert len(calls) == 4


def test_shared_run_keeps_no_failed_run(tmp_path):
    def failing(run):
        raise harness.BenchError("ngspice failed")

    with pytest.raises(harness.BenchError, match="ngspice failed"):
        harness.shared(shared_setting(tmp_path, "settling"), "settling", failing)
    figures = harness.shared(shared_setting(tmp_path, "current"), "settling", lambda run: {"idd_ma": 0.9})
    assert figures == {"idd_ma": 0.9}


def test_run_outside_a_signoff_folder_is_not_shared(tmp_path):
    calls = []
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    run = harness.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", folder, "tt", VDD)
    for _ in range(2):
        harness.shared(run, "settling", lambda setting: calls.append(1) or {})
    assert len(calls) == 2
