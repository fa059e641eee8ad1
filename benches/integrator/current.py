# ----------------------------------------------------------------------------
# current.py   integrator supply current in a run of its own
# ----------------------------------------------------------------------------

import sys

import harness
import settling

TRAN_STEP = 0.1e-9


def control(start, stop):
    return ["set numdgt=10", "set wr_singlescale", f"tran {TRAN_STEP:g} {stop:.9g} 0 {TRAN_STEP:g}",
            *settling.supply_measures(start, stop)]


def current(run):
    drive, periods = harness.clocked(run.vdd, settling.in_operation())
    lines, _ = harness.circuit(run, drive, clocked=True)
    for name in ("supply.txt", "supply_wave.txt"):
        (run.folder / name).unlink(missing_ok=True)

    averaged, start, stop = settling.supply_window(periods)
    harness.simulate(run.folder, "current", harness.deck(f"supply current, corner {run.corner}", lines,
                                                         control(start, stop)))
    return settling.supply_figures(run.folder, averaged, start, stop)


if __name__ == "__main__":
    sys.exit(harness.main(current))
