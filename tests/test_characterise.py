# ----------------------------------------------------------------------------
# test_characterise.py   comparison of lean and full bench forms
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import characterise  # noqa: E402

SETTLING = next(tolerance for tolerance in characterise.TOLERANCES if tolerance.bench == "settling")
CURRENT  = next(tolerance for tolerance in characterise.TOLERANCES if tolerance.bench == "current")
DAC      = next(tolerance for tolerance in characterise.TOLERANCES if tolerance.bench == "dacunit")
GAIN     = next(tolerance for tolerance in characterise.TOLERANCES if tolerance.about == "gain_at_1vpp_db")


def write_log(folder, bench, point, text):
    path = folder / "spec" / bench / point / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Tolerances, a case each side of each limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tolerance, full, inside, outside", [
    (SETTLING, 12.0, 12.099, 12.101),
    (CURRENT, 0.880, 0.880 * 1.0049, 0.880 * 1.0051),
    (DAC, 0.150, 0.1599, 0.1601),
    (GAIN, 70.0, 69.901, 69.899),
])
def test_limit_each_side(tolerance, full, inside, outside):
    figure = {SETTLING: "settle_ns", CURRENT: "idd_ma", DAC: "unit_error_pct", GAIN: "gain_at_1vpp_db"}[tolerance]
    for lean, passed in ((inside, True), (outside, False)):
        found = characterise.compare({"tt": {figure: lean}}, {"tt": {figure: full}}, tolerance)
        assert [difference.passed for difference in found] == [passed]


def test_settling_holds_every_own_step_and_no_packet_figure():
    names = ["settle_ns", "settle_first_ns", "settle_wrap_ns", "settle_later_ns", "settle_wrap_up_0p86_ns",
             "settle_wrap_down_m2p80_ns"]
    full = {"tt": {name: 10.0 for name in names} | {"settle_wrap_up_0p86_packet_ns": 7.0, "kick_mv": 100.0}}
    lean = {"tt": {name: 10.05 for name in names} | {"settle_wrap_up_0p86_packet_ns": 9.0, "kick_mv": 50.0}}
    found = characterise.compare(lean, full, SETTLING)
    assert sorted(difference.figure for difference in found) == sorted(names)
    assert all(difference.passed for difference in found)


def test_worst_picks_the_largest_share_of_its_limit_in_either_order():
    small = characterise.Difference("settling", "tt", "settle_ns", 10.02, 10.0, SETTLING)
    large = characterise.Difference("dacunit", "tt", "unit_error_pct", 0.108, 0.1, DAC)
    assert characterise.worst([small, large]) is large
    assert characterise.worst([large, small]) is large


def test_sign_of_a_change_does_not_matter():
    up = characterise.compare({"tt": {"settle_ns": 12.2}}, {"tt": {"settle_ns": 12.0}}, SETTLING)
    down = characterise.compare({"tt": {"settle_ns": 11.8}}, {"tt": {"settle_ns": 12.0}}, SETTLING)
    assert not up[0].passed and not down[0].passed


# ----------------------------------------------------------------------------
# Missing or garbled runs
# ----------------------------------------------------------------------------

def test_figure_missing_from_one_form_fails():
    with pytest.raises(characterise.CharacteriseError, match="lean form printed no settle_wrap_ns"):
        characterise.compare({"tt": {"settle_ns": 12.0}}, {"tt": {"settle_ns": 12.0, "settle_wrap_ns": 11.0}},
                             SETTLING)


def test_point_missing_from_one_form_fails():
    with pytest.raises(characterise.CharacteriseError, match="lean form ran at tt"):
        characterise.compare({"tt": {"settle_ns": 12.0}}, {"tt": {"settle_ns": 12.0}, "ss_hot": {"settle_ns": 18.0}},
                             SETTLING)


def test_tolerance_that_holds_nothing_fails():
    with pytest.raises(characterise.CharacteriseError, match="no figure matches"):
        characterise.compare({"tt": {"kick_mv": 1.0}}, {"tt": {"kick_mv": 1.0}}, SETTLING)


def test_log_figures_are_read(tmp_path):
    path = write_log(tmp_path, "settling", "tt", "note: figures of the run in x\nsettle_ns = 12.5\nidd_ma = 0.88\n")
    assert characterise.read_log(path) == {"settle_ns": 12.5, "idd_ma": 0.88}


@pytest.mark.parametrize("line, fragment", [("settle_ns = twelve", "is not a number"),
                                            ("settle ns = 12", "unreadable figure"),
                                            ("settle_ns = nan", "is not finite")])
def test_garbled_log_line_fails(tmp_path, line, fragment):
    path = write_log(tmp_path, "settling", "tt", f"idd_ma = 0.88\n{line}\n")
    with pytest.raises(characterise.CharacteriseError, match=fragment):
        characterise.read_log(path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "settling" / "tt").mkdir(parents=True)
    with pytest.raises(characterise.CharacteriseError, match="no such file"):
        characterise.read_runs(tmp_path, "settling")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no runs of swing"):
        characterise.read_runs(tmp_path, "swing")


def test_reused_runs_are_compared_and_a_miss_fails(tmp_path, capsys):
    for form, settle in (("lean", 12.3), ("full", 12.0)):
        for plan in ("corners", "samples"):
            root = tmp_path / form / plan
            write_log(root, "dacunit", "tt", "unit_error_pct = 0.1\n")
            if plan == "corners":
                write_log(root, "settling", "tt", f"settle_ns = {settle}\n")
                write_log(root, "current", "tt", "idd_ma = 0.88\nidd_with_drive_ma = 0.89\n")
                write_log(root, "swing", "tt", "swing_vpp = 1.6\ngain_at_1vpp_db = 73.5\n")
    assert characterise.main(["--out", str(tmp_path), "--reuse"]) == 1
    printed = capsys.readouterr().out
    assert "lean settling at tt: settle_ns 12.3 against 12" in printed
    assert (tmp_path / "table.rst").is_file()
