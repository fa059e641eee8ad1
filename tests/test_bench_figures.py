# ----------------------------------------------------------------------------
# test_bench_figures.py   figures that the OTA benches take from their curves
# ----------------------------------------------------------------------------

import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "integrator"))

import harness  # noqa: E402
import swing    # noqa: E402


def gains(shape):
    """(output, gain) at every level of the swing bench, gain from shape(output)."""
    return [(level, shape(level)) for level in swing.levels()]


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

def test_swing_edges_by_hand():
    # gain 70 dB falling 100 dB/V beyond 0.5 V: 54 dB at 0.66 V each side
    points = gains(lambda output: 70 - 100 * max(0.0, abs(output) - 0.5))
    figures = swing.figures_of(points)
    assert figures["swing_vpp"] == pytest.approx(1.32, abs=1e-6)
    assert figures["gain_at_1vpp_db"] == pytest.approx(70.0)


def test_swing_just_past_the_floor():
    # the centre point at 53.99 dB leaves no range at all
    points = gains(lambda output: 53.99 + abs(output))
    assert swing.figures_of(points)["swing_vpp"] == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_least_gain_over_one_volt_in_both_orders(sign):
    # one side droops to 60 dB at 0.5 V, the other keeps 68 dB
    points = gains(lambda output: 68 - (16 * (sign * output - 0.25) if sign * output > 0.25 else 0))
    figures = swing.figures_of(points)
    assert figures["gain_at_1vpp_db"] == pytest.approx(64.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_is_limited_by_the_nearer_edge_in_both_orders(sign):
    # one side reaches the floor at 0.3 V, the other never does
    points = gains(lambda output: 70 - 80 * max(0.0, sign * output - 0.1))
    figures = swing.figures_of(points)
    assert figures["swing_vpp"] == pytest.approx(0.8 + 0.3, abs=1e-6)


def test_outputs_short_of_half_a_volt_give_no_gain_figure():
    points = [(0.4 * level / 0.8, 70.0) for level in swing.levels()]
    assert "gain_at_1vpp_db" not in swing.figures_of(points)


def test_missing_gain_file_fails(tmp_path):
    (tmp_path / "swing_output.txt").write_text("0 0.0\n")
    with pytest.raises(harness.BenchError, match="swing_gain.txt was not written"):
        swing.read_gains(tmp_path)


def test_short_gain_file_fails(tmp_path):
    (tmp_path / "swing_output.txt").write_text("".join(f"{level:g} {level}\n" for level in swing.levels()))
    (tmp_path / "swing_gain.txt").write_text("frequency v(outp) v(outn) v(gatep) v(gaten)\n"
                                             "1000 1 0 -1 0 1e-3 0 -1e-3 0\n")
    with pytest.raises(harness.BenchError, match="1 gains and 33 outputs for 33 levels"):
        swing.read_gains(tmp_path)


# ----------------------------------------------------------------------------
# Unity crossing and phase margin
# ----------------------------------------------------------------------------

def two_pole(frequency, gain=1e4, first=1e4, second=200e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_by_hand():
    # unity near gain x first = 100 MHz, where the second pole adds atan(0.5):
    # phase margin 90 - 26.6 = 63.4 degrees
    frequency = [10 ** (3 + index / 40) for index in range(7 * 40 + 1)]
    ratio = [two_pole(value) for value in frequency]
    at, phase = harness.crossing(frequency, ratio)
    written = 1e8 / math.sqrt((1 + math.sqrt(1 + 4 * (1e8 / 200e6) ** 2)) / 2)
    assert at == pytest.approx(written, rel=0.01)
    assert 180 + phase == pytest.approx(90 - math.degrees(math.atan(written / 200e6)), abs=0.2)


def test_loop_below_unity_has_no_crossing():
    frequency = [1e3, 1e4, 1e5]
    assert harness.crossing(frequency, [0.5, 0.2, 0.1]) is None


def test_value_outside_the_analysis_fails():
    with pytest.raises(harness.BenchError, match="outside the analysis"):
        harness.value_at([1e3, 1e4], [1.0, 2.0], 1e5)


def test_unwrapped_phase_passes_minus_180():
    values = [cmath.rect(1, math.radians(angle)) for angle in (-170, -179, -181, -190)]
    assert harness.phases(values) == pytest.approx([-170, -179, -181, -190])
