# ----------------------------------------------------------------------------
# test_swing.py   edge search of the swing bench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, load_bench

swing = load_bench("integrator", "swing")
harness = swing.harness

# Output per level of the synthetic circuit. The bench's DC loops give a
# little less than the offset too, though nearer 1.
SCALE = 0.999

# Output at the ends of the range, where a curve that never falls through
# the floor puts its bounds
END = round(SCALE * swing.LIMIT, 6)

FIGURE    = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FEWEST    = 1 + 2 * len(swing.outward())
BISECTION = 6


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


# ----------------------------------------------------------------------------
# Synthetic gain curves
# ----------------------------------------------------------------------------

def deck_lines(gain):
    """Bench nets driven by behavioural sources: the differential output is
    SCALE times the level, the gain from gate to output gain(x) in dB of that output."""
    level = "(v(dcn) - v(dcp))"
    decibels = gain.format(x=f"({SCALE:g} * {level})")
    small = f"0.5 * pow(10, ({decibels}) / 20) * (v(gatep) - v(gaten))"
    return [
        f"Vlp    dcp 0 {swing.BASE:g}",
        f"Vln    dcn 0 {swing.BASE:g}",
        "Vtdm0  gatep 0 dc 0 ac 0",
        "Vtdm1  gaten 0 dc 0 ac 0",
        f"Bp     outp 0 v = {SCALE / 2:g} * {level} + {small}",
        f"Bn     outn 0 v = -{SCALE / 2:g} * {level} - {small}",
    ]


def table(*pairs):
    """pwl gain of (output, dB) pairs, which must span every output because pwl extrapolates."""
    return "pwl({x}, " + ", ".join(f"{output:g}, {decibels:g}" for output, decibels in sorted(pairs)) + ")"


def tent(lower, upper, top=70.0):
    """Flat top over the 1 Vpp range, falling linearly to cross the floor at -lower and +upper."""
    drop = top - swing.FLOOR
    return table((-1.0, top - drop * (1.0 - swing.HALF) / (lower - swing.HALF)), (-swing.HALF, top),
                 (swing.HALF, top), (1.0, top - drop * (1.0 - swing.HALF) / (upper - swing.HALF)))


def run(folder, gain, grid=False):
    """Points and figures of the search (or the grid) on a synthetic curve."""
    control = swing.grid_control() if grid else swing.search_control()
    harness.simulate(folder, "swing", harness.deck("synthetic swing", deck_lines(gain), control))
    points = swing.read_gains(folder) if grid else swing.read_points(folder)
    return sorted(points), swing.figures_of(points)


def neighbours(points, at):
    """Outputs of the points either side of an edge."""
    below = max(output for output, _ in points if output <= at)
    above = min(output for output, _ in points if output >= at)
    return below, above


@pytest.mark.parametrize("lower, upper", [(0.62, 0.71), (0.71, 0.62)], ids=["lower_nearer", "upper_nearer"])
def test_unequal_edges_in_both_orders(ngspice, tmp_path, lower, upper):
    points, figures = run(tmp_path, tent(lower, upper))
    assert figures["swing_vpp"] == pytest.approx(lower + upper, abs=1e-4)
    assert figures["gain_at_1vpp_db"] == pytest.approx(70.0, abs=1e-3)
    assert len(points) == FEWEST + 2 * BISECTION

    # the ends of the 1 Vpp range set from the output short of the level
    for end in (-swing.HALF, swing.HALF):
        assert min(abs(output - end) for output, _ in points) < 1e-5

    # each edge bracketed to the resolution, in output
    for at in (-lower, upper):
        below, above = neighbours(points, at)
        assert above - below <= swing.RESOLUTION


@pytest.mark.parametrize("sign", [1, -1], ids=["upper", "lower"])
def test_edge_inside_the_1vpp_range(ngspice, tmp_path, sign):
    # one side crosses at 0.45 V, between the fixed points at 0.25 and 0.5 V
    gain = table((-sign * 1.0, 70), (0, 70), (sign * 0.25, 70), (sign * 0.5, 50), (sign * 1.0, 50))
    points, figures = run(tmp_path, gain)
    assert figures["swing_vpp"] == pytest.approx(0.45 + END, abs=1e-4)
    assert figures["gain_at_1vpp_db"] == pytest.approx(50.0, abs=0.05)
    assert len(points) == FEWEST + BISECTION


@pytest.mark.parametrize("end_gain, found", [(53.99, True), (54.01, False)], ids=["just_inside", "just_outside"])
def test_edge_at_the_end_of_the_range(ngspice, tmp_path, capsys, end_gain, found):
    # 70 dB over the 1 Vpp range, falling to end_gain at the last level's output
    slope = (70 - end_gain) / (END - swing.HALF)
    outer = 70 - slope * (1.0 - swing.HALF)
    gain = table((-1.0, outer), (-swing.HALF, 70), (swing.HALF, 70), (1.0, outer))
    points, figures = run(tmp_path, gain)
    noted = "lower bound" in capsys.readouterr().err

    if found:
        edge = swing.HALF + (70 - swing.FLOOR) / slope
        assert edge < END
        assert figures["swing_vpp"] == pytest.approx(2 * edge, abs=1e-4)
        assert len(points) == FEWEST + 2 * BISECTION
        assert not noted
    else:
        assert figures["swing_vpp"] == pytest.approx(2 * END, abs=1e-5)
        assert len(points) == FEWEST
        assert noted


def test_gain_that_never_falls_below_the_floor(ngspice, tmp_path, capsys):
    points, figures = run(tmp_path, table((-1.0, 60), (0, 75), (1.0, 62)))
    assert figures["swing_vpp"] == pytest.approx(2 * END, abs=1e-5)
    assert figures["gain_at_1vpp_db"] == pytest.approx(67.5, abs=0.01)
    assert len(points) == FEWEST
    assert "lower bound" in capsys.readouterr().err


def test_centre_below_the_floor(ngspice, tmp_path):
    # a notch at the centre, above the floor everywhere else
    points, figures = run(tmp_path, table((-1.0, 70), (-0.1, 70), (0, 53.99), (0.1, 70), (1.0, 70)))
    assert figures["swing_vpp"] == 0.0
    assert figures["gain_at_1vpp_db"] == pytest.approx(53.99, abs=1e-3)
    assert len(points) == FEWEST


def test_search_agrees_with_the_grid_on_a_smooth_curve(ngspice, tmp_path):
    # uneven and curved: the edges fall near -0.665 V and +0.708 V
    gain = "73 + 3 * {x} - 12 * pow({x}, 2) - 60 * pow({x}, 4)"
    (tmp_path / "search").mkdir()
    (tmp_path / "grid").mkdir()
    _, search = run(tmp_path / "search", gain)
    _, grid = run(tmp_path / "grid", gain, grid=True)
    assert search["swing_vpp"] == pytest.approx(grid["swing_vpp"], abs=0.01)
    assert search["gain_at_1vpp_db"] == pytest.approx(grid["gain_at_1vpp_db"], abs=0.1)


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

GAIN_HEADER = "frequency v(outp) v(outp) v(outn) v(outn) v(gatep) v(gatep) v(gaten) v(gaten)\n"


def gain_row(gain):
    return f"1000 {gain / 2:g} 0 {-gain / 2:g} 0 0.5 0 -0.5 0\n"


def write_search(folder, outputs=None, gains=None):
    """Result files of a search over the fixed points, each point at 70 dB."""
    levels = [0.0] + [sign * magnitude for sign in (-1, 1) for magnitude in swing.outward()]
    if outputs is None:
        outputs = "".join(f"{level:g} {SCALE * level:g}\n" for level in levels)
    if gains is None:
        gains = "".join(GAIN_HEADER + gain_row(10 ** (70 / 20)) for _ in levels)
    (folder / "swing_output.txt").write_text(outputs)
    (folder / "swing_gain.txt").write_text(gains)


def test_complete_files_are_read(tmp_path):
    write_search(tmp_path)
    points = swing.read_points(tmp_path)
    assert len(points) == FEWEST
    assert all(gain == pytest.approx(70.0) for _, gain in points)


@pytest.mark.parametrize("name", ["swing_output.txt", "swing_gain.txt"])
def test_missing_file_fails(tmp_path, name):
    write_search(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(harness.BenchError, match=f"{name} was not written"):
        swing.read_points(tmp_path)


@pytest.mark.parametrize("outputs, gains, message", [
    ("0 0\n-0.25 -0.2497 extra\n", None, "unreadable line"),
    ("0 0\n-0.25 nan\n", None, "not finite"),
    ("0 0\n-0.25 $&output\n", None, "unreadable line"),
    (None, GAIN_HEADER + "1000 1 0 -1 0 0.5 0\n", "unreadable line"),
    (None, GAIN_HEADER + "1000 1 0 -1 0 0.5 0 -0.5 x\n", "unreadable line"),
    (None, GAIN_HEADER + "1000 1 0 -1 0 0.5 0 0.5 0\n", "no gain"),
], ids=["output_fields", "output_nan", "output_unset", "gain_fields", "gain_text", "gain_gates_equal"])
def test_garbled_file_fails(tmp_path, outputs, gains, message):
    write_search(tmp_path, outputs, gains)
    with pytest.raises(harness.BenchError, match=message):
        swing.read_points(tmp_path)


def test_short_search_fails(tmp_path):
    # the fixed points alone are the least a search can run
    write_search(tmp_path)
    text = (tmp_path / "swing_output.txt").read_text().splitlines(keepends=True)
    (tmp_path / "swing_output.txt").write_text("".join(text[:-1]))
    with pytest.raises(harness.BenchError, match=f"{FEWEST} gains and {FEWEST - 1} outputs"):
        swing.read_points(tmp_path)


def test_empty_files_fail(tmp_path):
    write_search(tmp_path, "", "")
    with pytest.raises(harness.BenchError, match="0 gains and 0 outputs"):
        swing.read_points(tmp_path)


def test_grid_with_other_levels_fails(tmp_path):
    outputs = "".join(f"{level + 0.01:g} {level:g}\n" for level in swing.levels())
    gains = "".join(GAIN_HEADER + gain_row(1e3) for _ in swing.levels())
    write_search(tmp_path, outputs, gains)
    with pytest.raises(harness.BenchError, match="levels differ from the grid"):
        swing.read_gains(tmp_path)


def test_unknown_argument_fails(capsys):
    assert swing.main(["--fine"]) == 1
    assert "unknown arguments --fine" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Search against the grid on the integrator
# ----------------------------------------------------------------------------

def bench(folder, header, netlist, *arguments):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "integrator" / "swing.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_search_on_the_bench_at_tt(ngspice, header, integrator_netlist, tmp_path):
    # make characterise holds these figures to the grid at tt and ss_hot
    search = bench(tmp_path / "search", header, integrator_netlist)
    assert search.returncode == 0, search.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(search.stdout)}
    assert set(figures) == {"swing_vpp", "gain_at_1vpp_db"}
    assert figures["swing_vpp"] > 1.0 and figures["gain_at_1vpp_db"] > 54.0
    assert len(swing.read_points(tmp_path / "search")) < len(swing.levels())
