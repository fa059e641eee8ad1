# ----------------------------------------------------------------------------
# test_extracted_names.py   integrator benches on extracted device and net names
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import magic_renamed
from mobstone.integrator import match, oppoint, schematic, sizing

ROOT    = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import harness  # noqa: E402

AGREEMENT = 1e-6
CODE      = (1, 0, 1, 1, 0, 0, 1)
FET       = re.compile(r"sky130_fd_pr__[np]fet_01v8\b")
# Two ngspice runs at a time, which leaves the machine's third to the other
# test worker
PARALLEL  = 2


def split_fingers(text):
    """Copy of a flat netlist with every m=N transistor written as N fingers of m=1.

    Every other finger has its drain and source swapped, and all X lines
    are numbered afresh, as an extraction writes them.
    """
    lines = []
    count = 0
    for line in text.splitlines():
        if not line.startswith("X"):
            lines.append(line)
            continue
        fields = line.split(" ")
        if not FET.fullmatch(fields[5]):
            lines.append(" ".join([f"X{count}", *fields[1:]]))
            count += 1
            continue
        fingers = int(re.search(r"(?<=\sm=)\d+", line).group())
        rest = [re.sub(r"^(m|mult)=\d+$", r"\1=1", field) for field in fields[5:]]
        for index in range(fingers):
            drain, gate, source, bulk = fields[1:5]
            if index % 2:
                drain, source = source, drain
            lines.append(" ".join([f"X{count}", drain, gate, source, bulk, *rest]))
            count += 1
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def netlists(integrator_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    text = integrator_netlist.read_text()
    renamed, names = magic_renamed(text, harness.SUBCKT, harness.LABELLED)
    paths = {"original": integrator_netlist, "renamed": folder / "renamed.spice", "split": folder / "split.spice"}
    paths["renamed"].write_text(renamed)
    paths["split"].write_text(split_fingers(renamed))
    return paths, names


def copy_with(netlists, tmp_path, name, keep=harness.LABELLED, edit=None):
    text, names = magic_renamed(netlists[0]["original"].read_text(), harness.SUBCKT, keep)
    if edit:
        text = edit(text, names)
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


def bench(script, header, netlist, folder):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def same(first, second):
    assert set(first) == set(second)
    for name in first:
        assert second[name] == pytest.approx(first[name], rel=AGREEMENT, abs=1e-12), name


# ----------------------------------------------------------------------------
# The copies
# ----------------------------------------------------------------------------

def test_copy_has_extracted_names(netlists):
    paths, names = netlists
    text = paths["renamed"].read_text()
    assert "xota_XNSA" not in text and "xota_folda" not in text
    assert names["xota_folda"] in text
    for net in harness.LABELLED:
        assert f" {net} " in text, net
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert instances[:3] == ["X0", "X1", "X2"]


def test_every_saturated_device_binds_to_its_own_line(netlists):
    paths, names = netlists
    reference = {device.name: device for device in match.transistors(paths["original"].read_text(), harness.SUBCKT)}
    renamed = {device.name: device for device in match.transistors(paths["renamed"].read_text(), harness.SUBCKT)}
    targets = [f"{harness.OTA}_{name}" for name in oppoint.saturated(schematic.read_sizes(sizing.SCHEMATIC))]
    found = match.bind(list(reference.values()), list(renamed.values()), targets)
    assert list(found) == targets
    for name, binding in found.items():
        device = reference[name]
        (instance, swapped), = binding.fingers
        line = renamed[instance]
        nets = [names.get(net, net) for net in (device.drain, device.gate, device.source, device.bulk)]
        assert [line.drain, line.gate, line.source, line.bulk] == nets, name
        assert line.width == device.width and not swapped, name


# ----------------------------------------------------------------------------
# Figures on the renamed copies
# ----------------------------------------------------------------------------

def held_registers(header, netlist, folder):
    """Master nodes and outputs at the operating point of a held phase with code CODE."""
    folder.mkdir(parents=True, exist_ok=True)
    run = harness.Setting(header, netlist, folder, "tt", 1.8)
    lines, _ = harness.circuit(run, harness.held(run.vdd, code=CODE))
    nodes = [f"xdut.{node}" for node in harness.MASTERS] + ["outp", "outn", "xdut.qup", "xdut.qdn"]
    control = ["set numdgt=10", "op", *(f"print v({node}) >> registers.txt" for node in nodes)]
    harness.simulate(folder, "registers", harness.deck("held registers", lines, control))
    values = {}
    for line in (folder / "registers.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    assert set(values) == {f"v({node})" for node in nodes}
    return values


@pytest.fixture(scope="module")
def simulations(header, netlists, tmp_path_factory):
    """Every run of the comparisons, PARALLEL at a time, by (bench, copy)."""
    folder = tmp_path_factory.mktemp("runs")
    paths = netlists[0]
    jobs = {}
    for copy in ("original", "renamed", "split"):
        jobs["oppoint", copy] = (bench, "oppoint.py", header, paths[copy], folder / "oppoint" / copy)
    for copy in ("original", "renamed"):
        jobs["loopgain", copy] = (bench, "loopgain.py", header, paths[copy], folder / "loopgain" / copy)
        jobs["registers", copy] = (held_registers, header, paths[copy], folder / "registers" / copy)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {key: pool.submit(*job) for key, job in jobs.items()}
    return futures, folder


def figures(simulations, name, copy):
    result, found = simulations[0][name, copy].result()
    assert result.returncode == 0, f"{name} on the {copy} copy: {result.stderr}"
    return found


def points(simulations, copy):
    return oppoint.parse((simulations[1] / "oppoint" / copy / oppoint.OUTPUT).read_text())


def test_oppoint_same_on_renamed_copy(simulations):
    original, renamed = (figures(simulations, "oppoint", copy) for copy in ("original", "renamed"))
    assert set(original) == {"headroom_mv"}
    same(original, renamed)
    before, after = points(simulations, "original"), points(simulations, "renamed")
    assert list(after) == list(before)
    for name, point in before.items():
        for field in oppoint.FIELDS:
            assert getattr(after[name], field) == pytest.approx(getattr(point, field), rel=AGREEMENT), (name, field)


def test_oppoint_reads_every_finger(simulations):
    same(figures(simulations, "oppoint", "original"), figures(simulations, "oppoint", "split"))
    binding = (simulations[1] / "oppoint" / "split" / "oppoint_binding.txt").read_text()
    tail = schematic.read_sizes(sizing.SCHEMATIC)["XPT"]["m"]
    assert re.search(rf"^XPT\s+(X\d+~? ){{{tail - 1}}}X\d+~?$", binding, re.M), binding
    split = points(simulations, "split")
    for name, point in points(simulations, "original").items():
        # the bench reads each finger to six digits, so sums of forty differ in the last
        assert split[name].id == pytest.approx(point.id, rel=1e-5), name
        assert split[name].gm == pytest.approx(point.gm, rel=1e-5), name
        assert split[name].headroom == pytest.approx(point.headroom, rel=AGREEMENT), name


def test_loopgain_same_on_renamed_copy(simulations):
    original, renamed = (figures(simulations, "loopgain", copy) for copy in ("original", "renamed"))
    assert {"dc_gain_db", "loop_gain_db", "unity_mhz", "phase_margin_deg"} <= set(original)
    same(original, renamed)


def test_held_register_pulls_same_on_renamed_copy(simulations):
    original, renamed = (simulations[0]["registers", copy].result() for copy in ("original", "renamed"))
    for line, bit in zip(harness.CODE, CODE):
        assert original[f"v(xdut.xr{line}_m)"] == pytest.approx(1.8 * bit, abs=0.05), line
    same(original, renamed)


# ----------------------------------------------------------------------------
# Copies that the benches must refuse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net", [harness.CMFB, "vgp", "xrd3_m", "xrs_m"])
def test_needed_net_renamed_away(header, netlists, tmp_path, net):
    path = copy_with(netlists, tmp_path, "unlabelled", keep=[name for name in harness.LABELLED if name != net])
    run = harness.Setting(header, path, tmp_path / "run", "tt", 1.8)
    run.folder.mkdir()
    with pytest.raises(harness.BenchError, match=rf"\b{net}\b"):
        harness.circuit(run)


@pytest.mark.parametrize("script", ["oppoint.py", "loopgain.py"])
def test_bench_fails_without_cmfb_label(header, netlists, tmp_path, script):
    path = copy_with(netlists, tmp_path, "unlabelled", keep=[name for name in harness.LABELLED if name != harness.CMFB])
    result, figures = bench(script, header, path, tmp_path / "run")
    assert result.returncode == 1
    assert not figures
    assert re.search(rf"error: .*\b{harness.CMFB}\b", result.stderr), result.stderr


def test_oppoint_fails_on_a_sink_too_wide(header, netlists, tmp_path):
    sink = schematic.read_sizes(sizing.SCHEMATIC)["XNSA"]
    total = sink["w"] * sink["m"]
    # every finger 1.5 % wider, past the binding's 1 %
    wider = sink["w"] * 1.015

    def widen(text, names):
        pattern = re.compile(rf"^(X\d+ {re.escape(names['xota_folda'])} {harness.CMFB} vss vss "
                             rf"sky130_fd_pr__nfet_01v8 L=2) W={sink['w']:g} ", re.M)
        edited, count = pattern.subn(rf"\1 W={wider:g} ", text)
        assert count == 1
        return edited

    path = copy_with(netlists, tmp_path, "wide", edit=widen)
    result, figures = bench("oppoint.py", header, path, tmp_path / "run")
    assert result.returncode == 1
    assert not figures
    assert "1 of 18 transistors not bound" in result.stderr
    assert re.search(rf"xota_XNSA \(nfet_01v8 L=2 W total {total:g}, .*\) is unbound: its terminals fit X\d+ "
                     rf"W total {total * 1.015:g}, none within 1% of W total {total:g}", result.stderr), result.stderr
