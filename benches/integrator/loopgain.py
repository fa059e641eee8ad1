# ----------------------------------------------------------------------------
# loopgain.py   integrator loop gain in the integrating phase
# ----------------------------------------------------------------------------

import sys

import harness

START      = 1e3
STOP       = 10e9
PER_DECADE = 40
GAIN_AT    = 1e3
NODES      = ("outp", "outn", "vgp", "vgn", "cmfb", "ibias")
CARRY      = ("qup", "qdn")


def operating_point_control():
    lines = ["op"]
    for node in NODES:
        lines += [f"let {node}_op = v({node})",
                  f"echo \"{node} $&{node}_op\" >> operating_point.txt"]
    for node in CARRY:
        lines += [f"let {node}_op = v(xdut.{node})",
                  f"echo \"{node} $&{node}_op\" >> operating_point.txt"]
    return lines


def check_carry(values, vdd):
    """The held phase has no carry; a register at one would tie the virtual grounds."""
    for node in CARRY:
        if node not in values:
            raise harness.BenchError(f"operating_point.txt has no {node}")
        if values[node] > 0.1 * vdd:
            raise harness.BenchError(f"carry register {node} holds {values[node]:.3f} V in the held phase")


def loopgain(run):
    lines, _ = harness.circuit(run)
    (run.folder / "operating_point.txt").unlink(missing_ok=True)

    control = [
        "set numdgt=10",
        *operating_point_control(),
        *harness.injection_control(harness.LOOPS, START, STOP, PER_DECADE, "loop"),
    ]
    harness.simulate(run.folder, "loopgain", harness.deck(f"loop gain, corner {run.corner}", lines, control))

    check_carry(harness.read_values(run.folder / "operating_point.txt"), run.vdd)

    figures = {}
    differential = harness.measure_loop(run.folder, harness.DIFFERENTIAL, "loop")
    gain = harness.value_at(differential.frequency, differential.gain, GAIN_AT)
    ratio = harness.value_at(differential.frequency, differential.ratio, GAIN_AT)
    figures["dc_gain_db"] = harness.db(gain)
    figures["loop_gain_db"] = harness.db(ratio)

    # OTA unity-gain frequency, probe to output, under the integrating-phase load
    ota_unity = harness.crossing(differential.frequency, differential.gain)
    if ota_unity is not None:
        figures["ota_unity_mhz"] = ota_unity[0] / 1e6

    unity = harness.crossing(differential.frequency, differential.ratio)
    if unity is None:
        print("note: the differential loop gain does not cross 0 dB in the analysis", file=sys.stderr)
    else:
        figures["unity_mhz"] = unity[0] / 1e6
        figures["phase_margin_deg"] = 180 + unity[1]

    common = harness.measure_loop(run.folder, harness.COMMON, "loop")
    unity = harness.crossing(common.frequency, common.ratio)
    if unity is None:
        print("note: the common-mode loop gain does not cross 0 dB in the analysis", file=sys.stderr)
    else:
        figures["cm_phase_margin_deg"] = 180 + unity[1]
        print(f"note: common-mode loop {harness.db(common.ratio[0]):.1f} dB at {common.frequency[0]:g} Hz, "
              f"unity at {unity[0] / 1e6:.3g} MHz", file=sys.stderr)

    write_curves(run.folder / "loopgain.csv", differential, common)
    return figures


def write_curves(path, differential, common):
    rows = ["frequency_hz,dm_gain_db,dm_phase_deg,cm_gain_db,cm_phase_deg"]
    dm_phase = harness.phases(differential.ratio)
    cm_phase = harness.phases(common.ratio)
    for index, frequency in enumerate(differential.frequency):
        rows.append(f"{frequency:.6g},{harness.db(differential.ratio[index]):.4f},{dm_phase[index]:.3f},"
                    f"{harness.db(common.ratio[index]):.4f},{cm_phase[index]:.3f}")
    path.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    sys.exit(harness.main(loopgain))
