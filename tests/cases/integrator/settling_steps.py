# ----------------------------------------------------------------------------
# settling_steps.py   settling bench with its three steps alone
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parents[3] / "benches" / "integrator"
sys.path.insert(0, str(BENCHES))

import harness   # noqa: E402
import settling  # noqa: E402

# The lean form without the model's wraps or the supply periods, for the
# tests of the first sample after reset
FORM = dataclasses.replace(settling.LEAN, supply=False)

if __name__ == "__main__":
    sys.exit(harness.main(lambda run: settling.settling(run, FORM, chosen=())))
