# ----------------------------------------------------------------------------
# test_logic_layout.py   logic region: cells, ports, sizes and truth table
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import ROOT, load_bench
from mobstone import draw, tech
from mobstone.checks import latchup
from mobstone.integrator import logic_layout, sheets
from mobstone.primitives import row

CASES = ROOT / "tests" / "cases" / "logic"
EXTRACTED = ROOT / "build" / "extracted" / "integrator_logic.spice"
SCHEMATIC = ROOT / "build" / "xschem" / "integrator_logic.spice"
REGISTERS = 10


@pytest.fixture(scope="module")
def drawn():
    layout = draw.new_layout()
    return layout, logic_layout.logic(layout)


@pytest.fixture(scope="module")
def bench():
    return load_bench("integrator", "logic")


def region(cell, name):
    found = kdb.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), name)))
    found.merge()
    return found


def pins(cell):
    """{text: (metal, point)} of the pin-purpose texts of the cell itself."""
    found = {}
    for metal in ("met1", "met2", "met3"):
        for shape in cell.shapes(draw.layer(cell.layout(), f"{metal}.pin")).each(kdb.Shapes.STexts):
            assert shape.text.string not in found, shape.text.string
            found[shape.text.string] = (metal, kdb.Point(shape.text.x, shape.text.y))
    return found


def schematic_widths():
    """Summed w of the region's nfets and pfets, each register counted with its own sheet."""
    register = [part for _, parts in sheets.flip_flop().sections for part in parts]
    totals = {"nfet": 0.0, "pfet": 0.0}
    for part in logic_layout.region_parts():
        inside = register if part.symbol == "dffr.sym" else [part]
        for item in inside:
            totals[item.properties["model"][:4]] += float(item.properties["W"])
    return totals


# ----------------------------------------------------------------------------
# Region
# ----------------------------------------------------------------------------

def test_one_register_cell_placed_ten_times(drawn):
    layout, cell = drawn
    assert cell.name == logic_layout.NAME
    register = layout.cell(layout.cell_by_name(logic_layout.REGISTER))
    placed = [item for item in cell.each_inst() if item.cell_index == register.cell_index()]
    assert len(placed) == REGISTERS
    assert len(list(cell.each_inst())) == 46


def test_every_port_labelled_once_on_metal(drawn):
    _, cell = drawn
    found = pins(cell)
    assert sorted(found) == sorted(logic_layout.PORTS)
    for text, (metal, point) in found.items():
        touched = region(cell, metal).interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
        assert touched.count() == 1, text


def test_inputs_enter_below_and_outputs_leave_above(drawn):
    _, cell = drawn
    frame = cell.bbox()
    found = pins(cell)
    for net in logic_layout.REGION.inputs:
        metal, point = found[net]
        assert metal == "met1" and point.y - frame.bottom < draw.nm(logic_layout.PIN_LENGTH), net
    for net in logic_layout.REGION.outputs:
        metal, point = found[net]
        assert metal == "met1" and frame.top - point.y < draw.nm(logic_layout.PIN_LENGTH), net


def test_drawn_widths_match_the_schematic(drawn):
    _, cell = drawn
    channels = region(cell, "poly") & region(cell, "diff")
    well = region(cell, "nwell")
    widths = {"nfet": 0.0, "pfet": 0.0}
    for polygon in channels.each():
        kind = "pfet" if well.interacting(kdb.Region(polygon)).count() else "nfet"
        widths[kind] += polygon.bbox().height() * tech.DBU
    wanted = schematic_widths()
    assert widths == {kind: pytest.approx(value, abs=1e-6) for kind, value in wanted.items()}


def test_report_counts_every_transistor(drawn):
    fingers = logic_layout.report(drawn[1])
    assert len(fingers) == 78 + 22 * REGISTERS


def test_master_nets_named_without_pins(drawn):
    layout, cell = drawn
    texts = [shape.text.string for shape in cell.shapes(draw.layer(layout, "met2.label")).each(kdb.Shapes.STexts)]
    for line in sheets.CODE + ("cup", "cdn"):
        assert f"xr{line}_m" in texts
    assert "xrs_m" in texts
    assert {"qup", "qdn"} <= set(texts)
    assert not set(texts) & set(logic_layout.PORTS)


def test_every_diffusion_within_latchup_reach(drawn):
    layout, cell = drawn
    assert max(latchup.measure(layout, cell).values()) <= tech.LATCHUP_REACH


# ----------------------------------------------------------------------------
# Pieces, frame and tracks
# ----------------------------------------------------------------------------

def test_pieces_draw_every_finger_once():
    found, _ = logic_layout.cell_devices(logic_layout.REGISTER)
    n_side = [item for item in found if item.model.startswith("nfet")]
    drawn = sorted((tuple(sorted((strips[index], strips[index + 1]))), gate)
                   for gates, strips in logic_layout.pieces(n_side, 1.0) for index, gate in enumerate(gates))
    wanted = sorted((tuple(sorted((item.drain, item.source))), item.gate) for item in n_side)
    assert drawn == wanted


def test_wide_device_becomes_parallel_fingers():
    device = logic_layout.Device("XA", "nfet_01v8", "y", "a", "vss", 4.0, 0.15)
    assert logic_layout.pieces([device], 1.0) == [(["a"] * 4, ["y", "vss", "y", "vss", "y"])]


def test_piece_without_its_track_fails():
    layout = draw.new_layout()
    cell = layout.create_cell("piece")
    with pytest.raises(ValueError, match="no track for b"):
        row.draw_row(cell, "nfet_01v8", 1.0, 0.15, ["a", "b"], ["y", "vss", "y"], tracks=(["a"], ["y", "vss"]),
                     levels=2)


@pytest.mark.parametrize("levels, fails", [(1, True), (2, False)])
def test_pieces_keep_the_head_levels_they_need(levels, fails):
    layout = draw.new_layout()
    cell = layout.create_cell("piece")
    arguments = (cell, "nfet_01v8", 1.0, 0.15, ["a", "a"], ["y", "vss", "y"])
    if fails:
        with pytest.raises(ValueError, match="need 2 levels"):
            row.draw_row(*arguments, levels=levels)
    else:
        drawn = row.draw_row(*arguments, levels=levels)
        single = row.draw_row(cell, "nfet_01v8", 1.0, 0.15, ["a"], ["y", "vss"], x0=5.0, levels=levels)
        assert drawn.gate_tracks[0].y1 == single.gate_tracks[0].y1


@pytest.mark.parametrize("width", [0.995, 1.005, 2.005])
def test_width_off_the_finger_fails(width):
    device = logic_layout.Device("XA", "nfet_01v8", "y", "a", "vss", width, 0.15)
    with pytest.raises(ValueError, match="no whole number"):
        logic_layout.pieces([device], 1.0)


@pytest.mark.parametrize("names", [("dffr", "inverter_logic"), ("inverter_logic", "dffr")])
def test_frame_takes_the_most_tracks(names):
    assert logic_layout.frame_for(names) == logic_layout.frame_for(("dffr",))
    assert logic_layout.frame_for(("inverter_logic",)).n_gates < logic_layout.frame_for(names).n_gates


def test_spans_at_the_spacing_share_a_track():
    space = tech.rule("met2.2")
    found, count = logic_layout.pack([("a", 0.0, 1.0), ("b", 1.0 + space, 2.0)])
    assert count == 1 and found == {"a": 0, "b": 0}
    found, count = logic_layout.pack([("b", 1.0 + space - 0.005, 2.0), ("a", 0.0, 1.0)])
    assert count == 2 and found == {"a": 0, "b": 1}


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_crossing_columns_order_the_tracks(first, second):
    spans = [(first, 0.0, 1.0), (second, 2.0, 3.0)]
    found, count = logic_layout.pack(spans, [(first, second)])
    assert count == 2 and found[first] > found[second]
    found, count = logic_layout.pack(spans, [(second, first)])
    assert count == 2 and found[second] > found[first]


def test_crossing_columns_in_a_cycle_fail():
    with pytest.raises(ValueError, match="cycle"):
        logic_layout.pack([("a", 0.0, 1.0), ("b", 2.0, 3.0)], [("a", "b"), ("b", "a")])


def test_rows_hold_every_cell_once_and_only_upper_cells_drive_outputs():
    lower, upper = logic_layout.arranged(logic_layout.placements(logic_layout.region_parts()))
    assert len(lower) + len(upper) == 46
    for item in lower:
        assert not set(item.nets.values()) & set(logic_layout.REGION.outputs), item.name


def test_gate_of_another_size_fails():
    parts = sheets.inverter("IQ9", "x", "y", "logic")
    parts[0].properties["W"] = "1.5"
    with pytest.raises(ValueError, match="no inverter or nor"):
        logic_layout.recognise("IQ9", parts)


def test_floorplan_without_a_gate_fails():
    found = logic_layout.placements(logic_layout.region_parts())
    with pytest.raises(ValueError, match="differ from the floorplan"):
        logic_layout.arranged([item for item in found if item.name != "BQS"])


# ----------------------------------------------------------------------------
# Truth-table bench
# ----------------------------------------------------------------------------

def test_pattern_puts_every_register_through_every_transition(bench):
    seen = bench.coverage(bench.pattern())
    events = ("d rises before p2 rises", "d falls before p2 rises", "d rises while p2 is high",
              "d falls while p2 is high", "d rises while p2 is low", "d falls while p2 is low", "q rises")
    registers = [f"xr{line}" for line in sheets.CODE + ("cup", "cdn")] + ["xrs"]
    for register in registers:
        for event in events:
            assert (register, event) in seen, (register, event)
    for register in registers:
        last = "cleared while d is high" if register in ("xrcup", "xrcdn", "xrs") else "q falls"
        assert (register, last) in seen, register


def test_model_clears_on_p1_and_captures_on_p2(bench):
    rows = bench.expected(bench.pattern())
    names = [name for name, _ in rows]
    captured = dict(rows[names.index("c0 p2 rises")][1])
    assert captured["qd1d"] == 0 and captured["qd2d"] == 1 and captured["qsd"] == 1 and captured["enup"] == 1
    cleared = dict(rows[names.index("c1 p1 rises")][1])
    assert cleared["qsd"] == 0 and cleared["enup"] == 0 and cleared["qd2d"] == 1


def test_extracted_region_follows_its_truth_table(bench, tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; make extract writes it")
    misses, checked = bench.run(EXTRACTED, tmp_path)
    assert misses == []
    assert checked > 1000


def test_wrong_expected_pattern_fails(bench, tmp_path, capsys):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC.relative_to(ROOT)} is missing; make schematics writes it")
    status = bench.main([str(SCHEMATIC), "--expected", str(CASES / "wrong_expected.txt"), "--out", str(tmp_path)])
    assert status == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("  step")]
    assert len(lines) == 1 and "qd3d" in lines[0] and "step 20 " in lines[0]


@pytest.mark.parametrize("netlist, expected, message", [
    ("absent.spice", None, "no such netlist"),
    ("missing_port.spice", None, "has no port qsb"),
    ("broken.spice", None, "ngspice failed"),
])
def test_bench_that_cannot_run_fails(bench, tmp_path, capsys, netlist, expected, message):
    arguments = [str(CASES / netlist), "--out", str(tmp_path)]
    if expected:
        arguments += ["--expected", str(CASES / expected)]
    assert bench.main(arguments) == 2
    assert message in capsys.readouterr().err


def test_garbled_expected_pattern_fails(bench, tmp_path, capsys):
    arguments = [str(SCHEMATIC), "--expected", str(CASES / "garbled_expected.txt"), "--out", str(tmp_path)]
    assert bench.main(arguments) == 2
    assert "row 11 is garbled" in capsys.readouterr().err


@pytest.mark.parametrize("offset, wanted", [(0.0, 1), (-0.005, None)])
def test_high_level_at_its_limit(bench, offset, wanted):
    assert bench.level(bench.HIGH + offset) == wanted


@pytest.mark.parametrize("offset, wanted", [(0.0, 0), (0.005, None)])
def test_low_level_at_its_limit(bench, offset, wanted):
    assert bench.level(bench.LOW + offset) == wanted


def test_waveform_without_an_output_fails(bench):
    with pytest.raises(bench.BenchError, match=r"no column v\(qsb\)"):
        bench.read_wave(CASES / "wave_without_qsb.txt", bench.REGION.outputs)


def test_waveform_that_ends_early_fails(bench):
    header, rows = bench.read_wave(CASES / "wave_without_qsb.txt", ["qsd"])
    assert bench.value_at(rows, header.index("v(qsd)"), 0.5e-9) == pytest.approx(0.9)
    with pytest.raises(bench.BenchError, match="waveform ends"):
        bench.value_at(rows, header.index("v(qsd)"), 2e-9)
