.. ---------------------------------------------------------------------------
.. integrator.rst   datasheet of the first integrator's front end
.. ---------------------------------------------------------------------------

==============================================
First integrator, folded-cascode OTA and CMFB
==============================================

1. OTA
======

The OTA (``cells/integrator/ota.sch``, symbol ``ota.sym``) is a fully
differential folded cascode with a PMOS input pair. The pair (pfet_01v8,
l 0.5 um) sits in its own nwell tied to its common source, so its threshold
does not rise with the source and the virtual grounds can sit at 0.3 V.
Each pair device carries 170 uA from a 340 uA tail. NMOS sinks (l 2 um)
carry 340 uA each, so a fully steered pair leaves the far cascode branch
with its 170 uA, and NMOS cascodes (l 1 um) fold the signal to the outputs.
PMOS top sources (l 2 um) and PMOS cascodes (l 1 um, bodies on their own
sources) load the outputs from above. Every device of the signal path is
long and wide to keep its saturation voltage small, because the folding
node sits near 0.33 V and the gain at 125 C is set by the output resistance
there.

The ports are listed in the table.

==========  =========  =============================================  ===========
Port        Direction  Function                                       Level
==========  =========  =============================================  ===========
vdd, vss    supply     supply and ground                              1.8 V, 0 V
inp, inn    input      pair gates, on the virtual grounds             0.3 V
outp, outn  output     differential output                            0.9 V
vcmo        input      output common-mode reference                   0.9 V
ibias       input      bias current, sunk by a diode-connected nfet   20 uA
p1, p2      input      CMFB phases, non-overlapping                   1.8 V logic
==========  =========  =============================================  ===========

1.1 Bias network
----------------

The 20 uA of ``ibias`` is sunk by the diode XNB0 (nfet, 8/2), whose gate
is the reference of the folding sinks (17 fingers of the same device). Two
copies of it feed the PMOS diode XPB1, which sets the tail and top sources
(68 and 34 fingers of its 12/2 finger), and the PMOS diode XPB2, which sets
the PMOS cascode gate about 0.32 V below the top sources' drains. XPB3
feeds 20 uA into the NMOS diode XNB4, a narrow l 2 um device whose gate
voltage puts the folding node near 0.33 V. The bias network draws 80 uA in
all, with ``ibias``.

1.2 Common-mode feedback
------------------------

The CMFB is switched-capacitor and clocked by p1 and p2, whose complements
are made in the cell. Two sense capacitors (2 Cu each) couple the outputs
to the sink gates (``cmfb``). In p1 two switched capacitors (1 Cu each) are
charged to vcmo minus the sink reference (the ``ibias`` node), and in p2
they are placed beside the sense capacitors. Every capacitor is a
cap_mim_m3_1 of the unit size and every switch a CMOS pair (nfet 1/0.15,
pfet 2/0.15). No ideal element is inside the cell.

2. Sizing
=========

The sizes come from ``mobstone/integrator/sizing.py`` and are written into
the schematic by ``make ota-resize`` (``python -m mobstone.integrator.sizing
--write``, then the xschem netlist). A test holds the netlist's W, L and
finger count of every instance equal to the sizing code's.

The sizing code reads gm/ID tables of nfet_01v8 and pfet_01v8 (10 um wide,
l 0.5, 1 and 2 um, drain voltages of 0.2 to 1.2 V) at the seven corners. The tables
are swept by ngspice from ``benches/sizing/gmid.sp`` with the combined
models that ``signoff`` simulates (``make gmid``). Each device group gets
the width that keeps its gm/ID at or above the target at every corner. The
targets are listed in the table.

==================  =========  ==========  =========================================
Group               Length     gm/ID, 1/V  Width from
==================  =========  ==========  =========================================
input pair          0.5 um     10.5        170 uA, fingers of 10 um
folding sinks       2 um       7.9         340 uA, 17 fingers, ratio to the reference
NMOS cascodes       1 um       14          170 uA, fingers of 20 um
PMOS cascodes       1 um       10          170 uA, fingers of 20 um
tail, top sources   2 um       9.2         170 uA, 34 fingers, tail 68
==================  =========  ==========  =========================================

The cascode bias diodes are sized from their gate voltages at tt. The NMOS
diode's gate is raised by 40 mV over the table's value, because the table
has the cascode's source on the rail while in the circuit it sits on the
folding node.

The capacitor unit follows from the area coefficient and width offset of
cap_mim_m3_1 in the combined models. A square unit of 5.625 um gives
Cu = 66.70 fF, so Cs = 15 Cu = 1.001 pF, CF = 30 Cu = 2.001 pF, C2 = 7 Cu =
0.467 pF and C4 = 8 Cu = 0.534 pF (``python -m mobstone.integrator.sizing``
at commit 09aa071).

2.1 Devices
-----------

The device table gives every transistor that works in saturation, with its
drain current and gm/ID at tt and its least Vds - Vdsat over the seven
corners. The operating points come from the loop-gain bench's network
(``benches/integrator/oppoint.py``) in the CI run on commit 09aa071, the
run of section 3. Every device must keep 100 mV beyond
its saturation voltage at every corner. ``tests/test_oppoint.py`` holds the
schematic to it through ``signoff sim`` at each corner, and the row
``headroom`` prints the least value in every sign-off run. The tail node
sits lowest at ss_cold, at 1.505 V (0.295 V across XPT).

.. include:: integrator_tables.rst
   :start-after: .. _ota-device-table:
   :end-before: .. _ota-merit-table:

3. Performance on the schematic
===============================

``signoff run signoff/integrator.toml`` runs the four command benches of
``benches/integrator/`` on the xschem netlist at every corner. The table
gives each row at the seven corners, from the run of ``.ci/run`` on a clean
clone of commit 09aa071. Every row is met on the schematic. The extracted
items stay open until the OTA is laid out. A swing of 1.6 V is the end of
the bench's range, so there it is a lower bound.

.. include:: integrator_tables.rst
   :start-after: .. _ota-corner-table:
   :end-before: .. _ota-device-table:

Against the project's goals for the worst corner on the schematic (66 dB,
65 degrees, 1.4 Vpp and 0.7 mA), the gain, phase margin and swing keep
their margins. The supply current is 0.756 mA at its worst corner, over
the 0.7 mA goal and within the 1.0 mA limit. At tt the same run's
operating point puts 333 uA in the tail, 331 uA in the two cascode branches and 79 uA in
the bias network with ``ibias``, which add up to the 0.743 mA of the
current bench.

The loop gain at the corner of the least phase margin is plotted below,
with the common-mode loop dashed.

.. figure:: figures/ota_loopgain.png

   Loop gain of the integrating phase, written by ``python -m
   mobstone.integrator.report`` from the same run.

3.1 Figure of merit
-------------------

The small-signal figure of merit is the OTA's unity-gain frequency times
its load over the supply current. The unity-gain frequency is read from
the gain of probe to output in the loop-gain bench, so it carries the
integrating-phase load. The load is the next-stage capacitor and output
wiring (0.55 pF) plus CF (1 - beta), with beta the ratio of loop gain to
OTA gain at 1 kHz. The supply current includes the bias network and
``ibias``.

.. include:: integrator_tables.rst
   :start-after: .. _ota-merit-table:

4. Benches
==========

Each bench is a command that ``signoff`` runs at every corner with its
own header and the netlist under test. It prints ``name = value`` lines
and exits non-zero, with no figures, when a simulation fails.

============  ==============================================================
Bench         Figures
============  ==============================================================
loopgain      ``dc_gain_db`` (probe to output at 1 kHz), ``loop_gain_db``,
              ``unity_mhz``, ``phase_margin_deg``, ``cm_phase_margin_deg``,
              ``ota_unity_mhz``
swing         ``swing_vpp``, ``gain_at_1vpp_db``
current       ``idd_ma``, mean over ten periods at fs 20 MHz
oppoint       ``headroom_mv``, and the operating point of every transistor
============  ==============================================================

The network of the integrating phase is built from bench capacitors per
half: Cs (1 pF) and C2 + C4 (1.0 pF) with 0.05 pF of wiring on the virtual
ground, CF (2 pF) across, and 0.5 pF of next-stage load with 0.05 pF of
wiring on the output. In the held integrating phase the virtual grounds
and the CMFB node see only capacitors and off switches, so their DC state
is closed by bench-only 1 GH inductors. Each half has one from its output
to its virtual ground in series with vcmo - vcmi. The CMFB node has one
from a copy of the output common mode less vcmo plus the sink reference,
built from linear sources, so the differential output stays free at DC.
The loop is broken at the pair and sink gates, which the bench moves to
probe ports (``mobstone/integrator/probe.py``), and measured by Tian's
double injection, differential at the pair and common-mode at the sinks.
A test holds the return ratio of an ideal loop to its hand calculation
within 1 %.

The swing bench repeats the 1 kHz gain at differential output levels of
-0.8 to +0.8 V, set by the sources in the DC loops, so no DC sweep is
used. Where the gain holds 54 dB to the end of that range the printed
swing is a lower bound and the bench says so.

The current bench clocks the CMFB with non-overlapping phases (1 ns at
each edge) and averages the supply current, bias included, over ten
periods after 1 us. Its DC loops use 1 kH inductors, because at 1 GH the
transient stalls in its first femtoseconds. Its steady state at the end of
the last p2 is held to the loop-gain bench's operating point within 5 mV
on the outputs, the virtual grounds and the CMFB node at tt
(``tests/test_benches_integrator.py``).

5. Planted fault
================

``cascode_l_min`` (``tests/faults/cascode_l_min.patch``) writes the NMOS
cascodes into the schematic at 0.15 um and rebuilds the netlist with
``make ota-resize``. It must fail the ``dc_gain`` row, and the sign-off run
catches it on the schematic. In the run of section 3 the faulty netlist
gives a DC gain of 52.6 dB (ff_hot) to 58.4 dB (ss_cold), under
the 60 dB limit at every corner.

6. Notes
========

The CMFB reference is the ``ibias`` node, which also biases every mirror.
The switched capacitors kick it at the clock edges. The current bench's
deck at tt from the CI run on commit b61d3dc, run again with ``meas``
lines over the last period (``ngspice -b current.sp``), gives 7.5 mV peak
to peak on the ``ibias`` node and 3.0 mV on the output common mode about
its mean of 0.9025 V.

The sink gates load ``cmfb`` with about 3 pF (an estimate, two thirds of
the oxide capacitance of 544 um2 of gate), against 0.4 pF of sense and
switched capacitance. The common-mode loop is therefore only about 40 dB
at 1 kHz (39.6 dB at tt in the loop-gain bench's note of the run of
section 3) and crosses unity near 25 MHz. The DC level of the output common mode does not depend on that
gain, because it is set by the charge that the switched capacitors keep
on the sense capacitors.

The kit's xschem symbol of cap_mim_m3_1 writes its multiplier as ``MF``
and ``m``, and no ``mult``, so the model's mismatch term of a multi-unit
instance is that of one unit. The CMFB capacitors are not matched parts.
