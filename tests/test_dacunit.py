# ----------------------------------------------------------------------------
# test_dacunit.py   DAC1 units by net, small-signal and transient forms
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import load_bench, magic_renamed
from mobstone.integrator import sizing

ROOT    = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"

dacunit = load_bench("integrator", "dacunit")

import harness  # noqa: E402

SWING            = harness.VREFP - harness.VREFN
UNIT             = sizing.capacitors()["unit_f"]
FREQUENCY        = 1e3
SEED             = 1
# Signed steps of two forms, relative
AGREEMENT        = 1e-4
# unit_error_pct against the full transient, in % absolute
SMALL_SIGNAL_GAP = 0.01

# The kit's tt_mm library as signoff writes a sample's header, paths under $PDK_ROOT
MODELS = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    figures: dict
    steps: list
    halves: dict
    values: dict


def bench(folder, header, netlist, *arguments, seed=None):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    environment.pop("SIGNOFF_SEED", None)
    if seed is not None:
        environment["SIGNOFF_SEED"] = str(seed)
    return subprocess.run([sys.executable, str(BENCHES / "dacunit.py"), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def finished(folder, header, netlist, *arguments, seed=None):
    result = bench(folder, header, netlist, *arguments, seed=seed)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    rows = [row.split(",") for row in (folder / "dacunit.csv").read_text().splitlines()[1:]]
    steps = [float(row[1]) for row in rows]
    halves = {(line, side): float(row[column]) for line, row in enumerate(rows, 1)
              for side, column in (("p", 2), ("n", 3))}
    return Run(figures, steps, halves, dacunit.read_values(folder / dacunit.VALUES))


@pytest.fixture(scope="module")
def seeded_header(tmp_path_factory):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    combined = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in MODELS if not (combined / name).is_file()]
    if missing:
        pytest.fail(f"{combined} lacks {' '.join(missing)}")
    lines = [f"* tt sample {SEED}", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in MODELS]
    lines += [f".option seed={SEED}", ".temp 27", ".param vdd=1.8"]
    path = tmp_path_factory.mktemp("seeded") / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def transients(header, seeded_header, integrator_netlist, tmp_path_factory):
    """The two transient runs, side by side."""
    folder = tmp_path_factory.mktemp("transient")
    # make characterise holds the lean form to the full one at tt and ss_hot
    jobs = {
        "seeded": (folder / "seeded", seeded_header, "--transient"),
        "lean": (folder / "lean", header),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(finished, path, deck, integrator_netlist, *arguments,
                                     seed=SEED if name == "seeded" else None)
                   for name, (path, deck, *arguments) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def small_signal(seeded_header, integrator_netlist, tmp_path_factory):
    return finished(tmp_path_factory.mktemp("small_signal"), seeded_header, integrator_netlist, seed=SEED)


# ----------------------------------------------------------------------------
# Forms against each other
# ----------------------------------------------------------------------------

def test_small_signal_against_transient_on_a_seeded_run(small_signal, transients):
    full = transients["seeded"]
    # signed steps, so a lost factor or sign shows
    assert small_signal.steps == pytest.approx(full.steps, rel=AGREEMENT)
    assert abs(small_signal.figures["unit_error_pct"] - full.figures["unit_error_pct"]) <= SMALL_SIGNAL_GAP
    assert small_signal.figures["unit_charge_fc"] == pytest.approx(full.figures["unit_charge_fc"], rel=AGREEMENT)

    # both forms draw the same mismatch, and the p column holds XC{k}P
    assert small_signal.halves == full.halves
    for line in range(1, 8):
        for side in ("p", "n"):
            assert small_signal.halves[(line, side)] == pytest.approx(small_signal.values[f"xc{line}{side}"], rel=1e-9)
    assert full.figures["half_error_pct"] > 0.01


def test_unit_charge_by_hand(transients):
    charge = 2 * UNIT * SWING
    # finite loop gain takes a few parts in 10^4
    assert transients["lean"].figures["unit_charge_fc"] == pytest.approx(charge * 1e15, rel=2e-3)


def test_systematic_error_without_mismatch(transients):
    figures = transients["lean"].figures
    assert figures["unit_error_pct"] < 0.05
    # without mismatch every unit capacitance is the same
    assert figures["half_error_pct"] < 1e-9


def transfer(header, netlist, folder, capacitor, level):
    """Small-signal transfer at FREQUENCY from one capacitor's bottom plate to outp - outn."""
    folder.mkdir(parents=True, exist_ok=True)
    run = harness.Setting(header, netlist, folder, "tt", 1.8)
    lines, path = harness.circuit(run)

    # Cut the bottom plate from its switches and drive it at its held level
    text = path.read_text()
    pattern = re.compile(rf"^({capacitor} \S+ )(\S+)( )", re.MULTILINE | re.IGNORECASE)
    edited, count = pattern.subn(r"\1bottom_probe\3", text)
    assert count == 1, f"no line for {capacitor}"
    edited = edited.replace(".subckt integrator ", ".subckt integrator bottom_probe ", 1)
    path.write_text(edited)
    lines = [re.sub(r"^(Xdut\s+)", r"\1bottom ", line) for line in lines]
    lines.append(harness.element("Vbottom", "bottom", "0", f"dc {level:g} ac 1"))

    control = ["set wr_singlescale", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "wrdata transfer.txt v(outp) v(outn)"]
    harness.simulate(folder, "transfer", harness.deck("bottom plate transfer", lines, control))
    fields = [float(value) for value in (folder / "transfer.txt").read_text().split()[-5:]]
    return complex(fields[1], fields[2]) - complex(fields[3], fields[4])


def test_unit_charge_against_bottom_plate_transfer(header, integrator_netlist, transients, tmp_path):
    rising = transfer(header, integrator_netlist, tmp_path / "p", "xc1p", harness.VREFN)
    falling = transfer(header, integrator_netlist, tmp_path / "n", "xc1n", harness.VREFP)
    predicted = SWING * (rising.real - falling.real)
    assert abs(rising.imag) < 1e-3 * abs(rising.real)
    assert transients["lean"].steps[0] == pytest.approx(predicted, rel=AGREEMENT)


# ----------------------------------------------------------------------------
# Units found by net in an extracted-style netlist
# ----------------------------------------------------------------------------

# (net, net, farads): own ground adds, the other ground subtracts, anything else counts nothing
COUPLINGS = [
    ("b2p", "vgn", 1.0e-15),
    ("b5n", "vgp", 0.6e-15),
    ("vgn", "b5n", 0.2e-15),
    ("b6p", "vgp", 0.3e-15),
    ("b7p", "0", 2.0e-15),
    ("b4n", "b4p", 0.5e-15),
]
SHARES = {(2, "p"): 1.0e-15, (5, "n"): 0.4e-15, (6, "p"): -0.3e-15}


def renamed(integrator_netlist, folder, keep, parasitics=()):
    text, _ = magic_renamed(integrator_netlist.read_text(), "integrator", keep, parasitics)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "integrator_extracted.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def coupled(header, integrator_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupled")
    netlist = renamed(integrator_netlist, folder, harness.LABELLED, COUPLINGS)
    return finished(folder / "run", header, netlist, seed=SEED)


def test_couplings_by_hand(coupled):
    expected = {(line, side): UNIT + SHARES.get((line, side), 0.0) for line in range(1, 8) for side in ("p", "n")}
    assert coupled.halves == pytest.approx(expected, rel=1e-9)

    # p column: 1.0 fF above and 0.3 fF below on a mean 0.1 fF above the unit
    assert coupled.figures["half_error_pct"] == pytest.approx(0.9e-15 / (UNIT + 0.1e-15) * 100, rel=1e-5)

    # each pair's step follows its two halves
    for line in range(2, 8):
        pair = expected[(line, "p")] + expected[(line, "n")]
        assert coupled.steps[line - 1] / coupled.steps[0] == pytest.approx(pair / (2 * UNIT), rel=1e-5)


def test_missing_bottom_net_fails(header, integrator_netlist, tmp_path):
    keep = [name for name in harness.LABELLED if name != "b3p"]
    netlist = renamed(integrator_netlist, tmp_path, keep)
    result = bench(tmp_path / "run", header, netlist, seed=SEED)
    assert result.returncode != 0
    assert "no net b3p" in result.stderr
    assert " = " not in result.stdout


def test_bottom_net_without_unit_fails(header, integrator_netlist, tmp_path):
    text = integrator_netlist.read_text()
    assert "\nXC3P vgn b3p " in text
    netlist = tmp_path / "integrator.spice"
    netlist.write_text(text.replace("\nXC3P vgn b3p ", "\nXC3P vgn b3q "))
    result = bench(tmp_path / "run", header, netlist)
    assert result.returncode != 0
    assert "no sky130_fd_pr__cap_mim_m3_1 has its bottom on b3p" in result.stderr
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Units by net, by hand
# ----------------------------------------------------------------------------

def unit_lines():
    return [f"XU{line}{side.upper()} {dacunit.OWN[side]} b{line}{side} sky130_fd_pr__cap_mim_m3_1 W=5.625 L=5.625"
            for line in range(1, 8) for side in ("p", "n")]


def halves_of(tmp_path, lines):
    path = tmp_path / "integrator.spice"
    path.write_text("\n".join([".subckt integrator vgp vgn", *lines, ".ends integrator"]) + "\n")
    return dacunit.halves_of(path)


def test_halves_by_net(tmp_path):
    lines = unit_lines() + [
        "XSPLIT vgn b4p sky130_fd_pr__cap_mim_m3_1 W=2 L=2",
        "C1 b4p vgn 1f",
        "C2 vgp b4p 2f",
        "C3 b4p 0 3f",
    ]
    halves = halves_of(tmp_path, lines)
    assert halves[(4, "p")].units == ("xu4p", "xsplit")
    assert halves[(4, "p")].couplings == (("c1", 1), ("c2", -1))
    assert halves[(4, "n")].units == ("xu4n",) and halves[(4, "n")].couplings == ()

    values = {name: 10.0 for half in halves.values() for name in half.units}
    values.update(xsplit=2.0, c1=1.0, c2=2.0)
    found = dacunit.half_values(halves, values)
    assert found[(4, "p")] == 10.0 + 2.0 + 1.0 - 2.0
    assert found[(4, "n")] == 10.0


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if " b3p " not in line], "no net b3p"),
    (lambda lines: [line.replace("XU3P vgn b3p", "XU3P b3p vgn") for line in lines],
     "no sky130_fd_pr__cap_mim_m3_1 has its bottom on b3p"),
    (lambda lines: [line.replace("XU3P vgn b3p", "XU3P vgp b3p") for line in lines],
     "xu3p has its bottom on b3p and its top on vgp, not on vgn"),
    (lambda lines: [line.replace("XU3P vgn b3p", "XU3P vgn b3p vgp") for line in lines],
     "3 terminals on a MIM capacitor"),
])
def test_wrong_units_fail(tmp_path, edit, message):
    with pytest.raises(harness.BenchError, match=re.escape(message)):
        halves_of(tmp_path, edit(unit_lines()))


@pytest.mark.parametrize("value, message", [(0.0, "has capacitance 0"), (None, "no capacitance of xu1p")])
def test_unit_without_capacitance_fails(tmp_path, value, message):
    halves = halves_of(tmp_path, unit_lines())
    values = {name: 10.0 for half in halves.values() for name in half.units}
    if value is None:
        del values["xu1p"]
    else:
        values["xu1p"] = value
    with pytest.raises(harness.BenchError, match=message):
        dacunit.half_values(halves, values)


@pytest.mark.parametrize("text, message", [
    ("# device capacitance\nxc1p\n", "has no value"),
    ("xc1p\ndevice0 = x\n", "not a number"),
    ("xc1p\nxc1n\n", "unreadable value"),
])
def test_garbled_value_file_fails(tmp_path, text, message):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(harness.BenchError, match=message):
        dacunit.read_values(path)


def test_missing_value_file_fails(tmp_path):
    with pytest.raises(harness.BenchError, match="was not written"):
        dacunit.read_values(tmp_path / "values.txt")


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

STEPS = [-0.0533, -0.05335, -0.0532, -0.0533, -0.05331, -0.05329, -0.0533]


@pytest.mark.parametrize("values, worst", [
    ([1.0] * 6 + [1.007], 0.006 / 1.001 * 100),
    ([1.0] * 6 + [0.993], 0.006 / 0.999 * 100),
    ([1.002, 0.995, 1.0, 1.0, 1.0, 1.0, 1.003], 0.5),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_by_hand(values, worst, order):
    assert dacunit.worst_deviation(values[::order]) == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("wider", ["p", "n"])
def test_figures_take_the_worse_half(wider):
    spreads = {"p": [1.0] * 6 + [1.007], "n": [1.0] * 6 + [1.003]}
    if wider == "n":
        spreads = {"p": spreads["n"], "n": spreads["p"]}
    halves = {(line, side): spreads[side][line - 1] for line in range(1, 8) for side in ("p", "n")}
    figures = dacunit.figures_of(STEPS, 2e-12, halves)
    assert figures["half_error_pct"] == pytest.approx(0.006 / 1.001 * 100, rel=1e-9)
    assert figures["unit_charge_fc"] == pytest.approx(-sum(STEPS) / 7 * 2e-12 * 1e15, rel=1e-12)


def test_worst_deviation_without_charge_fails():
    with pytest.raises(harness.BenchError, match="no charge"):
        dacunit.worst_deviation([0.0] * 7)


@pytest.mark.parametrize("order", [1, -1])
def test_alone_steps_remove_the_offset(order):
    steps = STEPS[::order]
    offset = 3e-6
    held = [0.0, 0.0, 1e-4]
    for step in steps:
        held += [held[-1] + step + offset, held[-1] + step + offset - step + offset]
    assert dacunit.alone_steps(held, 3) == pytest.approx(steps, rel=1e-12)
    with pytest.raises(harness.BenchError, match="held values"):
        dacunit.alone_steps(held[:-1], 3)


def transfer_rows(steps, level=0.0, phase=0.0):
    """AC rows of the codes for the given steps; level moves b3n off its reference, phase tilts line 3's step."""
    base = complex(0.1167, -1e-6)
    rows = []
    for code in range(8):
        transfer = base
        if code:
            transfer += steps[code - 1] * (1 + (1j * phase if code == 3 else 0)) / dacunit.SWING
        row = [1e3, transfer.real / 2, transfer.imag / 2, -transfer.real / 2, -transfer.imag / 2]
        for line in range(1, 8):
            for side in ("p", "n"):
                high = (line == code) == (side == "p")
                value = dacunit.REFERENCE if high else -dacunit.REFERENCE
                if (line, side) == (3, "n"):
                    value += level
                row += [value, 0.0]
        rows.append(row)
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_steps_by_hand(order):
    steps = STEPS[::order]
    assert dacunit.transfer_steps(transfer_rows(steps)) == pytest.approx(steps, rel=1e-9)


@pytest.mark.parametrize("scale, fails", [(0.99, False), (1.01, True)])
def test_transfer_bottom_level_limit(scale, fails):
    rows = transfer_rows(STEPS, level=scale * dacunit.LEVEL * dacunit.REFERENCE)
    if fails:
        with pytest.raises(harness.BenchError, match="b3n carries"):
            dacunit.transfer_steps(rows)
    else:
        dacunit.transfer_steps(rows)


@pytest.mark.parametrize("scale, fails", [(0.99, False), (1.01, True)])
def test_transfer_phase_limit(scale, fails):
    rows = transfer_rows(STEPS, phase=scale * dacunit.PHASE)
    if fails:
        with pytest.raises(harness.BenchError, match="d3: .* is not a charge transfer"):
            dacunit.transfer_steps(rows)
    else:
        dacunit.transfer_steps(rows)


@pytest.mark.parametrize("rows, message", [
    (lambda rows: rows[:-1], "7 AC points, 8 expected"),
    (lambda rows: [row[:-2] for row in rows], "AC point 0: 31 columns"),
])
def test_garbled_transfer_fails(rows, message):
    with pytest.raises(harness.BenchError, match=message):
        dacunit.transfer_steps(rows(transfer_rows(STEPS)))


def test_unknown_argument_fails(capsys):
    assert dacunit.main(["--chain"]) == 1
    assert "unknown arguments --chain" in capsys.readouterr().err
