# ----------------------------------------------------------------------------
# test_report_integrator.py   datasheet tables and figures of the integrator
# ----------------------------------------------------------------------------

import pytest

from mobstone.integrator import limits, report


def write_runs(root, values):
    """Run folders with a command.log per bench and corner; values[bench][corner] = {name: value}."""
    for bench, corners in values.items():
        for corner, figures in corners.items():
            folder = root / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(
                "note: something\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def flat(bench, figures):
    return {bench: {corner: dict(figures) for corner in report.CORNERS}}


@pytest.mark.parametrize("first, second", [(61.0, 75.0), (75.0, 61.0)])
def test_worst_floor_in_both_orders(first, second):
    found = {"loopgain": {corner: {"dc_gain_db": 70.0} for corner in report.CORNERS}}
    found["loopgain"]["ss_hot"]["dc_gain_db"] = first
    found["loopgain"]["ff_cold"]["dc_gain_db"] = second
    assert report.worst(found, "loopgain", "dc_gain_db", "min") == (
        ("ss_hot", 61.0) if first < second else ("ff_cold", 61.0))


@pytest.mark.parametrize("first, second", [(0.76, 0.71), (0.71, 0.76)])
def test_worst_ceiling_in_both_orders(first, second):
    found = {"current": {corner: {"idd_ma": 0.74} for corner in report.CORNERS}}
    found["current"]["tt_cold"]["idd_ma"] = first
    found["current"]["ff_hot"]["idd_ma"] = second
    assert report.worst(found, "current", "idd_ma", "max") == (
        ("tt_cold", 0.76) if first > second else ("ff_hot", 0.76))


def test_figure_of_merit_by_hand():
    # loop 6 dB under the OTA gain: beta 0.501; load 0.5 pF + 2 pF (1 - 0.501)
    # = 1.498 pF; 200 MHz x 1.498 pF / 0.75 mA = 399.4 MHz pF / mA
    found = {"loopgain": {"tt": {"dc_gain_db": 70.0, "loop_gain_db": 64.0, "ota_unity_mhz": 200.0}},
             "current": {"tt": {"idd_ma": 0.75}}}
    merit, beta, load = report.figure_of_merit(found, "tt")
    assert beta == pytest.approx(0.5012, abs=1e-4)
    assert load == pytest.approx(1.498e-12, rel=1e-3)
    assert merit == pytest.approx(399.4, rel=1e-3)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, flat("loopgain", {"dc_gain_db": 70}))
    with pytest.raises(report.ReportError, match="command.log: no such file"):
        report.collect(tmp_path)


def test_missing_figure_fails(tmp_path):
    found = {"loopgain": {corner: {"dc_gain_db": 70.0} for corner in report.CORNERS}}
    del found["loopgain"]["ss_cold"]["dc_gain_db"]
    with pytest.raises(report.ReportError, match="loopgain at ss_cold printed no dc_gain_db"):
        report.worst(found, "loopgain", "dc_gain_db", "min")


def test_garbled_curves_fail(tmp_path):
    path = tmp_path / "loopgain.csv"
    path.write_text("frequency_hz,dm_gain_db\n1000,70.0\n2000\n")
    with pytest.raises(report.ReportError, match="loopgain.csv:3: 1 fields, 2 expected"):
        report.read_curves(path)


def test_corner_table_names_the_worst(tmp_path):
    figures = {
        "loopgain": {"dc_gain_db": 70, "phase_margin_deg": 80, "cm_phase_margin_deg": 84},
        "swing": {"swing_vpp": 1.5, "gain_at_1vpp_db": 69},
        "current": {"idd_ma": 0.74},
        "oppoint": {"headroom_mv": 140},
        "settling": {"settle_ns": 15},
        "dacunit": {"unit_error_pct": 0.01},
    }
    values = {bench: {corner: dict(found) for corner in report.CORNERS} for bench, found in figures.items()}
    values["current"]["ff_hot"]["idd_ma"] = 0.77
    write_runs(tmp_path, values)
    table = report.corner_table(report.collect(tmp_path))
    assert "0.77 (ff_hot)" in table


# ----------------------------------------------------------------------------
# Rows read from the sign-off configuration
# ----------------------------------------------------------------------------

def test_rows_follow_the_include():
    found = limits.rows()
    assert found["dc_gain"] == limits.Row("dc_gain", "loopgain", "dc_gain_db", "min", 60.0, "dB")
    assert found["supply_current"].sense == "max"
    assert found["cm_phase_margin"].limit == 45.0


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such file"):
        limits.rows(tmp_path / "absent.toml")


@pytest.mark.parametrize("bounds", ["", "min = 1\nmax = 2\n"])
def test_row_without_one_bound_fails(tmp_path, bounds):
    path = tmp_path / "config.toml"
    path.write_text(f'[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\n{bounds}')
    with pytest.raises(ValueError, match="row gain has"):
        limits.rows(path)


# ----------------------------------------------------------------------------
# DAC1 units over the mismatch samples
# ----------------------------------------------------------------------------

HEADER = "line,differential_v,half_p_f,half_n_f"


def write_units(folder, steps, error=0.1, half=0.2):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [HEADER] + [f"d{line},{step},{step / 2},{step / 2}" for line, step in enumerate(steps, 1)]
    (folder / "dacunit.csv").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text(f"unit_error_pct = {error}\nhalf_error_pct = {half}\n")


def test_unit_deviations_by_hand(tmp_path):
    # mean of 1.0 x 6 and 1.007 is 1.001, so the last unit sits 0.5994 % above it
    write_units(tmp_path, [1.0] * 6 + [1.007])
    pair, half_p, half_n = report.unit_deviations(tmp_path)
    assert pair[-1] == pytest.approx(0.5994, abs=1e-4)
    assert pair[0] == pytest.approx(-0.0999, abs=1e-4)
    assert half_p == pytest.approx(pair) and half_n == pytest.approx(pair)


@pytest.mark.parametrize("text, fragment", [
    ("line,a,b\nd1,1,2\n", "unexpected header"),
    (HEADER + "\nd1,1,1,1\nd3,1,1,1\n", "unexpected line"),
    (HEADER + "\nd1,1,x,1\n", "not a number"),
    (HEADER + "\n" + "".join(f"d{line},1,1,1\n" for line in range(1, 7)), "6 units, seven expected"),
])
def test_garbled_unit_file_fails(tmp_path, text, fragment):
    (tmp_path / "dacunit.csv").write_text(text)
    with pytest.raises(report.ReportError, match=fragment):
        report.unit_deviations(tmp_path)


def test_missing_sample_fails(tmp_path):
    for index in range(1, report.SAMPLES):
        write_units(tmp_path / "dacunit" / f"tt_sample_{index}", [1.0] * 7)
    with pytest.raises(report.ReportError, match=f"tt_sample_{report.SAMPLES}"):
        report.samples(tmp_path)


@pytest.mark.parametrize("first, second", [(0.12, 0.2), (0.2, 0.12)])
def test_sample_table_names_the_worst_sample_in_both_orders(tmp_path, first, second):
    for index in range(1, report.SAMPLES + 1):
        error = {3: first, 9: second}.get(index, 0.05)
        write_units(tmp_path / "dacunit" / f"tt_sample_{index}", [1.0] * 6 + [1.001], error=error)
    table = report.sample_table(report.samples(tmp_path), 0.25)
    assert f"0.2000 (sample {3 if first > second else 9})" in table


def test_sigma_by_hand():
    assert report.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2910, abs=1e-4)


def test_switch_table_lists_every_group():
    table = report.switch_table()
    for name in report.SWITCH_USE:
        assert f"\n{name} " in table


def test_switch_group_without_a_use_fails(monkeypatch):
    monkeypatch.setitem(report.sizing.SWITCHES, "spare", (1.0, 2.0))
    with pytest.raises(report.ReportError, match="spare"):
        report.switch_table()
