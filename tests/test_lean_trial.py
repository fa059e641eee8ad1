# ----------------------------------------------------------------------------
# test_lean_trial.py   the trial runs that chose the settling bench's lean form
# ----------------------------------------------------------------------------

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import lean_trial  # noqa: E402


def test_worst_move_either_order():
    first = {"settle_ns": 13.0, "settle_first_ns": 9.0, "settle_wrap_up_2p80_ns": 13.0, "settle_wrap_up_2p80_packet_ns": 1.0}
    second = {"settle_ns": 13.02, "settle_first_ns": 9.05, "settle_wrap_up_2p80_ns": 13.01, "settle_wrap_up_2p80_packet_ns": 9.0}
    assert lean_trial.worst_move(first, second) == (pytest.approx(0.05), "settle_first_ns")
    swapped = dict(second, settle_first_ns=9.01, settle_ns=13.06)
    assert lean_trial.worst_move(first, swapped) == (pytest.approx(0.06), "settle_ns")


def test_missing_figure_fails():
    with pytest.raises(lean_trial.TrialError, match="settle_later_ns"):
        lean_trial.worst_move({"settle_ns": 1.0, "settle_later_ns": 1.0}, {"settle_ns": 1.0})
    with pytest.raises(lean_trial.TrialError, match="no settling figures"):
        lean_trial.worst_move({"idd_ma": 1.0}, {"idd_ma": 1.0})


@pytest.mark.parametrize("step", ["0", "-1e-9", "abc", "nan"])
def test_bad_step_refused(step, tmp_path, capsys):
    with pytest.raises(SystemExit):
        lean_trial.main([str(tmp_path), str(tmp_path / "out"), "--step", step, "--reltol", "1e-4"])
    assert "--step" in capsys.readouterr().err


def test_missing_header_fails(tmp_path, capsys):
    assert lean_trial.main([str(tmp_path / "nowhere"), str(tmp_path / "out"), "--step", "3e-10",
                            "--reltol", "2e-4"]) == 1
    assert "header.spice: no such file" in capsys.readouterr().err


def test_garbled_earlier_trial_fails(tmp_path, capsys):
    earlier = tmp_path / "earlier.json"
    earlier.write_text("{not json")
    assert lean_trial.main([str(tmp_path), str(tmp_path / "out"), "--step", "3e-10", "--reltol", "2e-4",
                            "--against", str(earlier)]) == 1
    assert "error:" in capsys.readouterr().err
