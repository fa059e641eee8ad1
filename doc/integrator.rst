.. ---------------------------------------------------------------------------
.. integrator.rst   datasheet of the first integrator
.. ---------------------------------------------------------------------------

======================================
First integrator with DAC1, C4 and OTA
======================================

1. Integrator
=============

The integrator (``cells/integrator/integrator.sch``, symbol
``integrator.sym``) is the fully differential switched-capacitor front end
of the modulator. Each half samples its input on Cs (15 Cu) with its
bottom plate in p1, and integrates on CF (30 Cu) in p2, when the bottom
plate of Cs goes to vcmo. DAC1 is seven unit
capacitors a half whose top plates sit on the virtual ground at all times,
so a change of the registered code moves Cu (vrefp - vrefn) a unit and
the integrator amplifies the change of the code. C4 (8 Cu a half) adds the
signed carry in p2 through S1 to S4. Reset ties each virtual ground to
vcmi and each output to vcmo. It does not set the CMFB node (``cmfb``),
which has no DC path. After power-up the outputs therefore stay near a
supply rail for many periods, until the switched capacitors of the CMFB
have brought the output common mode to vcmo, and the figures of this
datasheet hold only once it has settled. The OTA and its CMFB are those
of section 2. Every capacitor is a cap_mim_m3_1 of the unit size, every
switch a CMOS pair and every gate a kit transistor, so the block holds no
ideal element.

.. figure:: figures/integrator_block.png

   One half of the integrator, drawn by ``python -m
   mobstone.integrator.diagram``. Half n mirrors it on ``vgp`` and
   ``outn``, with vrefp and vrefn swapped at DAC1 and C4.

The half that drives ``outp`` integrates on the OTA's ``inn`` (``vgn``)
and samples ``inp``, so the block is non-inverting for the input. A code
line that rises moves its half-p bottom plate from vrefn to vrefp and its
half-n plate from vrefp to vrefn, which lowers ``outp - outn`` by
2 Cu (vrefp - vrefn) / CF = 53.4 mV. A carry of +1 (``cup``) swings the
bottom of C4R up and of C4F down, and S1 and S2 route them to ``vgn`` and
``vgp``. A carry of -1 (``cdn``) routes them crossed through S3 and S4.
The feedback of a sample is therefore the change of the code plus eight
times the carry, in units, as in the behavioural model.

The ports are listed in the table.

=============  =========  =======================================================  ===============
Port           Direction  Function                                                 Level
=============  =========  =======================================================  ===============
vdd, vss       supply     supply and ground                                        1.8 V, 0 V
inp, inn       input      differential input                                       0.9 V common
outp, outn     output     differential output                                      0.9 V common
vcmi           input      virtual-ground common mode                               0.3 V
vcmo           input      output common-mode reference                             0.9 V
vrefp, vrefn   input      DAC references                                           1.3 V, 0.5 V
ibias          input      bias current, sunk by a diode-connected nfet             20 uA
p1, p1e, p2    input      sampling, early sampling and integrating phases          1.8 V logic
d1..d7         input      DAC1 thermometer code, set up before p2 rises            1.8 V logic
cup, cdn       input      carry +1 and -1, neither for 0, set up before p2 rises   1.8 V logic
rst            input      reset of virtual grounds to vcmi and outputs to vcmo,    1.8 V logic
                          not of the CMFB node
=============  =========  =======================================================  ===============

1.1 Phases and registers
------------------------

The phases come from outside and the block makes their complements with
local inverters. The benches drive them as in the table, for fs = 20 MHz.

============  ========  =========  ===============================================
Edge          Time, ns  Phase      Action
============  ========  =========  ===============================================
p2 rises      0         integrate  registers take d and the carry, DAC1 and C4
                                   bottoms move, Cs and C4 tops join the virtual
                                   grounds, Cs bottoms go to vcmo
p2 falls      23.9      hold       Cs and C4 tops leave the virtual grounds
p1, p1e rise  25        sample     carry registers clear, C4 bottoms return,
                                   Cs and C4 tops go to vcmi, Cs bottoms to the
                                   inputs
d, carry      37        setup      the next sample's code and carry may change
p1e falls     48.4      sample     Cs and C4 tops open (bottom-plate sampling)
p1 falls      48.9      hold       Cs bottoms open
============  ========  =========  ===============================================

The code d1..d7 and the carry are registered on the rising edge of p2 by
rising-edge master-slave flip-flops (``cells/integrator/dffr.sch``) drawn
from nfet_01v8 and pfet_01v8 alone. DAC1's bottom plates therefore move on
the edge that starts the integration, and a code that changes in p1 does
not reach the virtual grounds, whose DAC1 plates are always connected. The
carry registers clear asynchronously while p1 is high, so the enables of
S1 to S4 (p2 and the registered carry) never see the previous carry at the
p2 edge. C4's bottoms move on a line of their own, built like a code line.
The carry's presence (``cup`` or ``cdn``) is decoded in p1 and registered
on the p2 edge by a tenth flip-flop, which also clears in p1, and three
inverters follow it, scaled to C4's eight units, to C4's bottom switches.
The bottoms therefore move with DAC1's and return in p1, after C4's tops
have left the virtual grounds. The switches to vrefp are pfet-heavy and
those to vrefn nfet-heavy, so that a bottom plate rises about as fast as it
falls.

2. OTA
======

The OTA (``cells/integrator/ota.sch``, symbol ``ota.sym``) is a fully
differential folded cascode with a PMOS input pair. The pair (pfet_01v8,
l 0.5 um) sits in its own nwell tied to its common source, so its threshold
does not rise with the source and the virtual grounds can sit at 0.3 V.
Each pair device carries 210 uA from a 420 uA tail. NMOS sinks (l 2 um)
carry 420 uA each, so a fully steered pair leaves the far cascode branch
with its 210 uA, and NMOS cascodes (l 1 um) fold the signal to the outputs.
The tail was 340 uA in step 4. It was raised to 400 uA for the settling of
the wrap step at ss_hot (section 7.1), and to 420 uA with the current that
halving the bias branches saved (section 2.1).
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

2.1 Bias network
----------------

The 20 uA of ``ibias`` is sunk by the diode XNB0 (two fingers of nfet
4/2), whose gate is the reference of the folding sinks (42 fingers of the
same device). Two single fingers copy 10 uA each, into the PMOS diode XPB1
(one finger of 23.5/2), which sets the tail and top sources (42 and 21
fingers of the same), and into the PMOS diode XPB2, which sets the PMOS
cascode gate so that the top sources keep about 0.35 V across them at tt.
XPB3 feeds 10 uA into the NMOS diode XNB4, a narrow l 2 um device whose
gate voltage puts the folding node near 0.33 V. The bias network draws
50 uA in all, with ``ibias``.

The branches ran at 20 uA each (80 uA in all) until the work on the wrap's
settling, when they were halved and the 30 uA went to the tail and top
sources, where the loop's speed is set. With the larger current the PMOS
cascodes need more gate drive, and the top sources kept only 98 mV beyond
their saturation voltage at ff_cold, so their target drop was raised from
0.32 to 0.35 V (112 mV at ff_cold).

2.2 Common-mode feedback
------------------------

The CMFB is switched-capacitor and clocked by p1 and p2, whose complements
are made in the cell. Two sense capacitors (2 Cu each) couple the outputs
to the sink gates (``cmfb``). In p1 two switched capacitors (a quarter of
a unit's area each, 2.74 um square, 16.7 fF) are charged to vcmo minus the
sink reference (the ``ibias`` node), and in p2 they are placed beside the
sense capacitors. Every capacitor is a cap_mim_m3_1 and every switch a
CMOS pair (nfet 1/0.15, pfet 2/0.15). No ideal element is inside the cell.
The switched capacitors were a whole unit until the integrator's settling
runs showed that their kick at each phase edge set a slow tail on the
settling at ss_cold (section 7.1). At a quarter unit the output common
mode still settles to the same DC level, only over more periods.

2.3 Layout
----------

The OTA's layout is the cell ``ota``, written to ``build/gds/ota.gds`` by
``python -m mobstone.integrator.ota_layout`` (part of ``make layouts``). It
is drawn from the library's finger rows, cross pair, guard ring and MIM
array, and every size is read from ``ota.sch``, so a change in the sizing
code reaches the layout. Two stacks of device blocks stand either side of
a met3 routing channel. Every gate, strip and tap track of a block runs on
met2 to its net's column in the channel, and the nets of both stacks are
joined on met4 below them. Each block is surrounded by a p-tap guard ring
on vss. The cell measures 152.89 x 214.97 um.

.. figure:: figures/ota_layout.png

   The OTA region, drawn by ``python -m mobstone.integrator.ota_layout
   --plot``. Sinks, NMOS and PMOS cascodes and the CMFB block stand right
   of the channel, with the switched capacitors beside the CMFB block. The
   tail and top sources, the pair and the sense capacitors stand left of
   it.

The blocks are listed in the table.

=================  ================================  ==========================================
Block              Devices                           Arrangement
=================  ================================  ==========================================
``ota_sinks``      XNSA, XNSB, XNB0, XNB1, XNB3      four rows at one pitch, XNSA and XNSB on
                                                     one centroid, nfet 4/2
``ota_sources``    XPT, XPTA, XPTB, XPB1, XPB3       four rows at one pitch in one nwell on
                                                     vdd, XPTA and XPTB on one centroid,
                                                     pfet 23.5/2
``ota_ncascodes``  XNCA, XNCB                        one row each
``ota_pcascodes``  XPCA, XPCB                        one row each, in an nwell of its own tied
                                                     to its source
``ota_pair``       XPIP, XPIN                        cross pair, 20 fingers of 9.5 um a side,
                                                     in its own nwell on ``tail``
``ota_cmfb``       XS1 to XS8, XNI1, XPI1, XNI2,     switch and inverter rows that share their
                   XPI2, XNB4, XPB2                  strips, no dummies
capacitors         XCCA, XCCB                        2 x 2 array of 5.625 um units
capacitors         XCSA, XCSB                        one 2.74 um unit each, right of
                                                     ``ota_cmfb``, mirrored about a vss shield
=================  ================================  ==========================================

Every row of the first four blocks has a tap strip on each side, shared
with its neighbour where both have the same body, and one dummy finger at
each end whose gate and strips sit on the net of the row's end strip.

In ``ota_sinks`` and ``ota_sources`` the fingers are drawn in pairs around
their drain strips. The pairs of every row form a mirror image about one
vertical centre line, and each row is offset by whole finger pitches to
bring its centre onto that line, so every device's pairs are centred on it
in x. The rows of a block are drawn at one pitch, with room for the largest
number of tracks in any row, and the pairs of the two matched devices are
shared out over the rows so that their mean heights are equal. The sharing
is searched from the finger counts, which gives the narrowest block. A
device of odd finger count keeps one finger at a row end, where its drain
ends the row and the dummy is shorted to that drain. XPTA and XPTB each
have one such finger, at the left end of two rows of equal length, and the
sharing accounts for their heights. XPT lies at the same height as XPTA
and XPTB and 1.249 um from them in x, because of those two fingers. XNB0
lies on the sinks' centre line. The cross pair needs an even count a side, so
the schematic's 19 fingers of 10 um are drawn as 20 of 9.5 um. LVS merges
parallel fingers and compares the total width. The array generator gives
every group a bottom net of its own, so the sense units are drawn with
bottom nets ``cmfba`` and ``cmfbb``, which the channel joins on ``cmfb``.
Neither the sense array nor the switched units have a dummy ring.

The switched capacitors are drawn as two single-unit MIM arrays and placed
right of ``ota_cmfb``, in the widest gap between the tracks that leave the
block, with XCSB the mirror image of XCSA about a vss shield. The tracks of
sta, sba, stb and sbb in the nfet and pfet switch rows run out of the block
on met2 to five met3 risers, in the order sta, sba, shield, sbb, stb, so
none of the four nets has a column in the channel. Each riser joins its
net's tracks in both switch rows. The top plate is reached from the outer
riser through via3 and via4 below the unit, and the bottom joiner lies on
the inner riser. In each of the two rows that carry sba and sbb, a vss
track runs between their tracks from the block to the shield. The shield
is tied to the bottom side of the block's guard ring and, on met4 above the
units, to their dummy joiners. The capacitors and risers of the two halves
are mirror images, but the tracks of stb and sbb are longer than those of
sta and sba, because both halves lie right of the block.

Every port is labelled on its met3 column with a pin-purpose label
(70/16). Every internal net of the blocks and arrays (``cmfb``, ``folda``,
``foldb``, ``tail``, ``pb1``, ``pb2``, ``pca``, ``pcb``, ``nb4`` and the
CMFB block's own nodes) is named by a text on the label purpose of met3
(70/5) at the foot of its column or riser. Magic takes such a text as the net's name
without making it a port, whereas a pin-purpose text would be a pin that
the schematic lacks. The extracted netlist therefore names every internal
net as the schematic does and keeps the ten ports of the schematic.

``signoff run signoff/integrator.toml --only drc,lvs,pex`` passes the cell
with no DRC error in the kit's KLayout deck or Magic's full rules and LVS
clean with pins and sizes, and so does the sign-off run in CI. The table
gives the wiring capacitance that ``signoff extract signoff/integrator.toml
ota`` writes to ``build/extracted/ota.spice`` for the nodes that the
settling depends on, each the sum of its coupling capacitors, for the
layout of the commit that added this table. The layout plan budgets the
whole node that the integrating phase loads, 60 fF for each virtual ground
and 100 fF for each output (mobstone-cells architecture, section 8.2). The
pair's gates take 32 to 33 fF of the 60 fF before the array's wiring is
added, and the outputs already exceed their 100 fF on the OTA's own wiring.
The plan sets no budget for the folding nodes, cmfb and the CMFB plates.
The cell's area is 32,867 um2.

=========  ==========  ===============================================
Net        Wiring, fF  Largest parts, fF
=========  ==========  ===============================================
inp        32.7        tail 16.2, inn 7.3, folda 6.9
inn        32.0        tail 15.9, inp 7.3, foldb 6.9
folda      196.1       foldb 57.3, vss 43.2, tail 27.2, nb4 25.5
foldb      199.1       folda 57.3, vss 40.9, tail 24.8, cmfb 21.0
outp       123.8       pcb 30.6, vss 24.6, outn 18.8, pb2 17.8
outn       125.2       pca 30.8, outp 18.8, vss 17.9, pb2 17.8
cmfb       226.2       vss 151.0, ibias 21.6, foldb 21.0, folda 12.5
sta        9.9         vss 5.4, vcmo 1.5, outp 1.4, sba 0.5, stb 0.4
stb        13.4        vss 8.6, outn 1.7, vcmo 1.6, sbb 0.5, sta 0.4
sba        12.9        vss 8.6, ibias 1.5, cmfb 1.4, sta 0.5, sbb 0.4
sbb        14.1        vss 10.1, ibias 1.6, cmfb 0.7, stb 0.5, sba 0.4
=========  ==========  ===============================================

2.4 Extracted OTA in the integrator
-----------------------------------

``make ota-extracted`` puts the OTA's extracted netlist (``signoff extract
signoff/integrator.toml ota``, with its coupling capacitors) in place of
the OTA's subcircuit in the integrator's schematic netlist
(``python -m mobstone.integrator.substitute``) and runs the loop-gain,
swing and settling benches on it at tt, ss_hot and ff_cold. It is no
sign-off row, and the rest of the block is still the schematic. A test
holds that the substituted netlist keeps the OTA's ten ports in order,
every device of the extraction, and the schematic's total width at each
device and length once the dummies are left out.

The first table gives the figures of ``make ota-extracted`` in the
working tree of commit 7759aed, with the OTA's first layout, beside those
of the schematic from ``signoff run signoff/integrator.toml`` in CI on a
clean clone of commit 42ee1c9.

==================  ================  ================  ================
Figure              tt                ss_hot            ff_cold
                    schematic /       schematic /       schematic /
                    extracted OTA     extracted OTA     extracted OTA
==================  ================  ================  ================
DC gain, dB         75.39 / 75.37     73.83 / 73.82     75.28 / 75.24
loop unity, MHz     110.4 / 103.2     88.3 / 83.0       136.1 / 126.2
phase margin, deg   79.4 / 77.7       82.6 / 80.7       75.6 / 74.2
CM phase margin,    92.2 / 96.8       90.2 / 94.5       96.2 / 101.3
deg
swing, Vpp          1.600 / 1.600     1.399 / 1.405     1.600 / 1.600
gain at 1 Vpp, dB   73.79 / 73.77     68.42 / 68.48     74.45 / 74.41
first step, ns      9.21 / 9.14       13.29 / 13.34     5.90 / 5.67
settle_ns, ns       13.31 / 14.70     17.75 / 24.12     9.53 / 10.12
==================  ================  ================  ================

The OTA's own wiring costs about 7 % of the loop's unity frequency and
leaves the first input step as it was, but the wraps that raise the carry
settle later (at ss_hot the wrap at 0.86 steps takes 24.1 ns, the one at
2.80 steps 19.6 ns against 14.7 ns) while those that lower it settle
slightly sooner. The worst wrap at ss_hot then misses the settling row's
20 ns. The same benches were run at ss_hot with some of the coupling
capacitors removed from that extracted netlist. All removed gave 17.4 ns;
only those on sta, stb, sba and sbb (the plates of the switched CMFB
capacitors XCSA and XCSB) 19.5 ns; only those on cmfb 21.9 ns; those on
folda and foldb, or on outp and outn, about 24 ns. Averaging every
coupling with its mirror image between the halves gave 23.4 ns. Each of
the four plate nodes carried 24 to 27 fF of wiring against the 15 fF of its
quarter-unit capacitor, and every phase edge moves that charge onto cmfb,
the common-mode kick that section 7.1 traces. The layout of section 2.3
therefore places XCSA and XCSB beside the switches, which took the four
nodes to 9.9 to 14.1 fF and their couplings across the halves from about
8 fF to 0.4 fF.

The second table gives the figures of ``make ota-extracted`` with that
layout, in the working tree of the commit that added it.

==================  ================  ================  ================
Figure              tt                ss_hot            ff_cold
==================  ================  ================  ================
loop unity, MHz     104.0             83.6              127.3
phase margin, deg   77.4              80.5              73.8
first step, ns      9.18              14.45             5.19
settle_ns, ns       25.56             31.27             21.66
==================  ================  ================  ================

These runs settle far later, and the cause is the extraction's booking of
junction area, not the new wiring. Magic gives the whole diffusion area
and perimeter of a net to one device of that net. The net pca is the drain
of XPTA, whose strips lie in the nwell on vdd, and the source of XPCA,
whose strips lie in XPCA's own nwell tied to pca, so it has a real junction
to vdd on the first part only. In the first layout the extraction booked
all of pca's 139.6 um2 and 1017 um of perimeter on a dummy of XPCA's row,
where the junction is shorted, and in the second on a device of the XPTA
rows, where all of it becomes a junction to vdd. pcb kept its booking on
its shorted side, so the halves differ by that junction. With only pca's
booking put back as in the first extraction, the second layout settles in
19.6 ns at ss_hot, and with every coupling averaged between the halves
but the booking left as extracted it still takes 31.2 ns. The true
junction lies between the two bookings and is the same on both halves.
Changing the order in which the instances are drawn did not move Magic's
choice. Until the extraction books each part of a net's diffusion on a
device in its own well, the settling figures of an extracted OTA depend
on a choice that the layout does not control. The extracted block will
face the same question on every net that spans two wells (pca, pcb and
tail).

The swing bench at first found a second operating point at ss_hot with
the extracted OTA, in which ibias and cmfb sat below ground and the bias
current flowed through the p1 switches of the CMFB into the bench's held
copy of the common mode. The copy now reaches cmfb through 100 kohm, which
leaves it no current to hold that state with and moved the schematic's
figures by less than 1e-5 relative (``tests/test_held_bias.py``).

3. Sizing
=========

The sizes come from ``mobstone/integrator/sizing.py``. The OTA's are
written into its schematic by ``make ota-resize`` (``python -m
mobstone.integrator.sizing --write``, then the xschem netlist), and a test
holds the netlist's W, L and finger count of every OTA instance equal to
the sizing code's. The integrator's sheets and the flip-flop are written
whole from the sizing code by ``python -m mobstone.integrator.sheets``, and
``make schematics`` fails when a committed sheet differs from what the
generator writes.

The sizing code reads gm/ID tables of nfet_01v8 and pfet_01v8 (10 um wide,
l 0.5, 1 and 2 um, drain voltages of 0.2 to 1.2 V) at the seven corners. The tables
are swept by ngspice from ``benches/sizing/gmid.sp`` with the combined
models that ``signoff`` simulates (``make gmid``). Each device group gets
the width that keeps its gm/ID at or above the target at every corner. The
targets are listed in the table.

==================  =========  ==========  =========================================
Group               Length     gm/ID, 1/V  Width from
==================  =========  ==========  =========================================
input pair          0.5 um     10.5        210 uA, fingers of 10 um
folding sinks       2 um       7.9         420 uA, 42 fingers of 10 uA each
NMOS cascodes       1 um       14          210 uA, fingers of 20 um
PMOS cascodes       1 um       10          210 uA, fingers of 20 um
tail, top sources   2 um       9.2         210 uA, 21 fingers of 10 uA, tail 42
==================  =========  ==========  =========================================

The cascode bias diodes are sized from their gate voltages at tt. The NMOS
diode's gate is raised by 40 mV over the table's value, because the table
has the cascode's source on the rail while in the circuit it sits on the
folding node.

The capacitor unit follows from the area coefficient and width offset of
cap_mim_m3_1 in the combined models. A square unit of 5.625 um gives
Cu = 66.70 fF, so Cs = 15 Cu = 1.001 pF, CF = 30 Cu = 2.001 pF, C2 = 7 Cu =
0.467 pF and C4 = 8 Cu = 0.534 pF (``python -m mobstone.integrator.sizing``
at commit 09aa071). Cs, CF and C4 are single instances with ``MF`` = 15, 30
and 8, and each DAC1 unit is an instance of its own. The kit's xschem
symbol writes its multiplier as ``MF`` and ``m`` and no ``mult``, so the
model draws one unit's mismatch for a whole multi-unit instance. This
overstates the mismatch of Cs, CF and C4 and has no bearing on the DAC1
rows, whose units are drawn one by one.

The switches are listed in the table. Those on the input's 0.9 V common
mode take low-threshold devices, because at ss and -40 C a standard switch
of 10 um a side reads 14 kohm at 1.05 V, where both of its devices sit near
threshold with their body effect (an ngspice operating point of the two
devices at ss_cold, not kept). Those to vrefp take them too, so that a
bottom plate rises to vrefp as fast as it falls to vrefn. The logic runs on nfet 1/0.15
and pfet 2/0.15 (the phase inverters on twice that, the carry logic on four
times, the C4 bottom drivers on eight times) and the flip-flops on nfet
1/0.15 and pfet 2/0.15, with the slave's NOR at pfet 4/0.15.

.. include:: integrator_tables.rst
   :start-after: .. _integrator-switch-table:
   :end-before: .. _ota-device-table:

3.1 Devices
-----------

The device table gives every transistor that works in saturation, with its
drain current and gm/ID at tt and its least Vds - Vdsat over the seven
corners. The operating points come from the loop-gain bench's network
(``benches/integrator/oppoint.py``) on the integrator's netlist in the run
of section 4. Every device must keep
100 mV beyond its saturation voltage at every corner. ``tests/test_oppoint.py`` holds the
schematic to it through ``signoff sim`` at each corner, and the row
``headroom`` prints the least value in every sign-off run. The tail node
sits lowest at ss_cold, at 1.503 V (0.297 V across XPT).

.. include:: integrator_tables.rst
   :start-after: .. _ota-device-table:
   :end-before: .. _ota-merit-table:

4. Performance on the schematic
===============================

``signoff run signoff/integrator.toml`` runs the command benches of
``benches/integrator/`` on the integrator's xschem netlist at every corner,
and the DAC unit bench also over 20 mismatch samples at tt. The table
gives each row at the seven corners, from ``signoff run
signoff/integrator.toml`` in CI on a clean clone of commit 61a32ea. The
extracted items stay open until the integrator is laid out. A swing of
1.6 V is the end of the bench's range, so there it is a lower bound.

.. include:: integrator_tables.rst
   :start-after: .. _integrator-corner-table:
   :end-before: .. _integrator-sample-table:

Every row is met on the schematic at every corner. The settling row is
set by a wrap of the behavioural model at ss_hot (input 0.86 steps, a net
step of -7.5 mV), 17.7 ns against 20 ns (section 4.1). The supply current
is 0.919 mA at its worst corner (ff_hot), within the 1.0 mA limit with
8 % to spare, and 0.925 mA with the phase drive (section 4.1). It is over
the plan's budget of 0.75 mA, because the tail was raised to 400 uA and
then 420 uA for the settling. Against the project's goals for the worst corner on the
schematic (66 dB, 65 degrees, 1.4 Vpp and 0.7 mA), the gain, phase margin
and swing keep their margins and the current misses its goal. The DAC1
rows hold with a wide margin against 0.25 % over the 20 samples, and
against 0.05 % without mismatch. The stretch row ``settling_budget``, the
settling bench with the layout plan's wiring budget, misses its 16 ns at
ss_hot (18.7 ns) and tt_hot (16.8 ns). Before the bias branches were
halved and the tail raised to 420 uA (commit 5f1f292), the same lean
benches gave 18.15 ns for the settling row at ss_hot, 0.910 mA for the
supply current at ff_hot and 19.29 ns for the budget form at ss_hot.

4.1 Settling
------------

The settling bench runs the block with its clocks from reset. The first
sample after reset release takes the largest stable input of the
behavioural model (2.90 DAC steps, 0.309 V peak differential), a later
sample takes a wrap (the code falls from seven units to none with a +1
carry, a net step of -1 unit), and a third repeats the first step later in
the run. Each of the three is integrated in a p2 held three times longer
(ten times in the full form of ``make characterise``), so the bench reads
the final value in the same run.

The wraps that the loop makes follow. The behavioural model runs a slow
sine (five periods in 4096 samples) at the largest stable input, and for
each input of 0, +-0.84 and +-2.8 steps and each carry sign the bench
takes the model's wrap whose input lies nearest, within half a step. At
+2.8 steps the accumulator only climbs and at -2.8 steps it only falls, so
those two pairs have no wrap, and the eight wraps of the table remain.
Each wrap follows one period that sets the code ahead of it, without
input, and runs with its own code, carry and input in a p2 held two
times longer (three in the full form). The output is not reset between
them, so each wrap starts from the level that the steps before it left,
-0.20 to -0.37 V differential at ss_hot in the run of commit 86c44e5. In
that run a hold of six times gave the same settling time at ss_hot within
0.02 ns. Each is
measured against its own step and against its largest charge packet
(C4's eight units, 426.7 mV at the output), and ``settle_ns`` is the worst
of every step against its own size. The table gives the wraps at tt and
ss_hot from ``signoff run signoff/integrator.toml`` in CI on a clean clone
of commit 61a32ea.

==================  ======  =====  =========  ================  ================  ============
Wrap                Input,  Carry  Step, mV   Own step, ns      Packet, ns        Kick, mV
                    steps                     tt / ss_hot       tt / ss_hot       tt / ss_hot
==================  ======  =====  =========  ================  ================  ============
up, 0.39            0.39    +1     -32.2      12.2 / 16.8       8.4 / 11.1        156 / 118
down, 0.42          0.42    -1     75.7       11.7 / 16.1       9.2 / 12.6        152 / 137
up, 0.86            0.86    +1     -7.5       13.3 / 17.7       7.4 / 8.8         169 / 130
down, 0.70          0.70    -1     90.6       11.6 / 16.1       9.4 / 12.9        144 / 129
up, -0.79           -0.79   +1     -95.1      11.7 / 16.2       9.5 / 13.1        121 / 88
down, -0.81         -0.81   -1     63.6       11.7 / 15.9       9.0 / 12.0        161 / 145
up, 2.80            2.80    +1     -10.7      12.8 / 14.7       7.4 / 6.4         179 / 145
down, -2.80         -2.80   -1     10.6       12.6 / 13.7       7.3 / 6.4         193 / 174
==================  ======  =====  =========  ================  ================  ============

The kick is the largest move of the differential virtual ground from its
final value in the wrap's p2, and it holds the input's packet on Cs as
well as the net of DAC1's and C4's packets. The small-step wrap (input
0.86 steps, -7.5 mV) sets the row at every corner but ss_cold. Against
its own step it needs 17.7 ns at ss_hot, where the residue of the kick
must fall to 7.5 uV, while against C4's packet it settles in 8.8 ns.

The plot gives the run at the slowest corner.

.. figure:: figures/integrator_settling.png

   Settling run at the slowest corner, with the error of each of the first
   three steps against its final value, written by ``python -m
   mobstone.integrator.report`` from the run of section 4.

The largest input step settles in 9.2 ns at tt and 13.3 ns at ss_hot, and
the same step later in the run as fast, so the first sample after reset
settles like any other. Every step is the size a hand calculation gives:
154.5 mV for Cs/CF times 0.309 V, -53.2 mV for the wrap of seven units
against 2 Cu (vrefp - vrefn) / CF = 53.4 mV, and each model wrap its input
less its count change and eight times its carry, in the same units
(``tests/test_integrator.py``). The held output moves by at most 0.06 mV
over the p1 in which the code falls and the carry rises
(``p1_code_move_mv``), where a code that reached DAC1 in p1 would move it
by seven units, 373 mV.

The settling bench also runs with the layout plan's wiring budget for the
whole node added as bench capacitors, 60 fF from each virtual ground and
100 fF from each output to ground (``settling_budget``). The table gives
both forms at every corner.

===========  ==========  ===========  =========
Corner       Settling,   With the     Kick, mV
             ns          budget, ns
===========  ==========  ===========  =========
tt           13.3        14.3         193
tt_cold      11.5        12.3         198
tt_hot       15.8        16.8         185
ss_cold      15.1        15.2         183
ss_hot       17.7        18.7         174
ff_cold      9.6         10.5         188
ff_hot       13.9        15.0         191
===========  ==========  ===========  =========

With the budget the block still settles within the binding 20 ns at every
corner, but misses the stretch row's 16 ns at ss_hot and tt_hot, so the
layout has about 1.3 ns at ss_hot to spend beyond its budget.

The wraps depend on what ran before them, because each starts from the
output level that the earlier steps left. A form of the budget bench that
ran the model's wraps alone after the first two resets, tried to shorten
CI, read 18.3 ns at ss_hot against 19.3 ns in the full run, and was not
kept, so that both forms see the same sequence and differ by the budget
alone. How the settling of the small-step wrap varies with the output
level was not measured.

The current bench prints the phase drive beside the supply current, the
charge that the p1, p1e and p2 sources put out while their phase is high,
ramp included, as the current a driver on vdd would draw. The run of
section 4 counted the positive part of each source's current instead,
which also counts the charge that other nodes couple into a phase line
while it is low and leaves out what returns while it is high, and read
9.1 to 10.8 uA. A test holds the present measure to 100 fF and 1 Mohm
driven at 20 MHz within 0.1 % (``tests/test_clocked_benches.py``). The
table gives both currents from the run of section 4, with the supply
current over ten ordinary periods appended to the settling run.

===========  ==========  ============  ============
Corner       Idd, mA     Phase drive,  Idd with the
                         uA            drive, mA
===========  ==========  ============  ============
tt           0.886       6.0           0.892
tt_cold      0.874       5.8           0.879
tt_hot       0.903       6.2           0.909
ss_cold      0.872       5.7           0.877
ss_hot       0.899       6.0           0.905
ff_cold      0.876       6.0           0.882
ff_hot       0.919       6.3           0.925
===========  ==========  ============  ============

4.2 DAC1 units
--------------

At every corner the DAC unit bench raises each code line alone from the
same state and lowers it again, and takes the mean of the rise and the
negated fall, which removes whatever every p2 adds alike. The unit is the
pair of capacitors that one line switches, and its charge is CF times the
differential output step. A single half is the unit's capacitance as the
simulator draws it, read from ngspice after the run, because a half's
output step also carries the common-mode charge that Cs returns each
period. Each half is found by its bottom net (``b1p`` to ``b7n``), and the
coupling capacitors of an extracted netlist from that net to its own
virtual ground are added to it and those to the other virtual ground
subtracted. The sign-off takes the 20 mismatch samples from a
small-signal transfer in the held integrating phase instead (section
5.1). The table gives the figures of the 20 samples at tt from the run of
section 4, and the histogram their deviations.

.. include:: integrator_tables.rst
   :start-after: .. _integrator-sample-table:
   :end-before: .. _integrator-switch-table:

.. figure:: figures/integrator_dacunit.png

   Deviation of each DAC1 unit from the mean of its seven over the 20
   samples, written by ``python -m mobstone.integrator.report`` from the
   run of section 4.

The sigma of a unit (the pair) is 0.056 % and that of a single half
0.079 %, against 0.053 % and 0.075 % in the plan's budget for a
capacitor of 33.3 um2. The run of commit cc8e5be gave 0.051 % and
0.072 % with the same units. The carry's new register and line changed
the block's device count, so every sample now draws other values for the
same capacitors. Without mismatch the units differ by at most 0.0021 %
(ff_cold), and the mean unit charge at tt, 106.69 fC, lies 0.03 % under
2 Cu (vrefp - vrefn) = 106.72 fC, the part that the finite loop gain
keeps back.

4.3 Loop gain and figure of merit
---------------------------------

The loop gain at the corner of the least phase margin is plotted below,
with the common-mode loop dashed.

.. figure:: figures/ota_loopgain.png

   Loop gain of the integrating phase, written by ``python -m
   mobstone.integrator.report`` from the run of section 4.

The small-signal figure of merit is the OTA's unity-gain frequency times
its load over the supply current. The unity-gain frequency is read from
the gain of probe to output in the loop-gain bench, so it carries the
integrating-phase load. The load is the next-stage capacitor (0.5 pF) plus
CF (1 - beta), with beta the ratio of loop gain to OTA gain at 1 kHz. The
supply current is that of the whole block in operation.

.. include:: integrator_tables.rst
   :start-after: .. _ota-merit-table:

5. Benches
==========

Each bench is a command that ``signoff`` runs at every corner with its
own header and the netlist under test. It prints ``name = value`` lines
and exits non-zero, with no figures, when a simulation fails. Every bench
flattens the integrator's netlist (``probe.flatten``) and moves the gates
of the OTA's pair and sinks to probe ports, joined to their nets by
zero-volt sources. The table lists the benches and their figures.

============  ==============================================================
Bench         Figures
============  ==============================================================
loopgain      ``dc_gain_db`` (probe to output at 1 kHz), ``loop_gain_db``,
              ``unity_mhz``, ``phase_margin_deg``, ``cm_phase_margin_deg``,
              ``ota_unity_mhz``
swing         ``swing_vpp``, ``gain_at_1vpp_db``
settling      ``settle_ns`` (worst of every step against its own size),
              ``settle_first_ns``, ``settle_wrap_ns``, ``settle_later_ns``,
              for each model wrap its time against its own step and against
              its packet, its step, packet, kick and input, ``kick_mv``
              (worst of the wraps), ``kick_wrap_mv``, and
              ``p1_code_move_mv`` and ``p1_quiet_move_mv``, the move of the
              held output over a p1 in which the code falls and the carry
              rises, and over a p1 in which nothing changes
current       the same transient as settling, which prints ``idd_ma``, the
              mean over ten ordinary periods appended after the wraps,
              ``phase_drive_ua`` and ``idd_with_drive_ma``
settling\_    the settling bench with the wiring budget of the layout plan
budget        (``settling.py --budget``), without the appended periods
dacunit       ``unit_error_pct`` (pair), ``half_error_pct`` (single half),
              ``unit_charge_fc``
oppoint       ``headroom_mv``, and the operating point of every saturated
              OTA transistor
============  ==============================================================

Every bench finds what it edits or reads by net and terminal, because an
extracted netlist names its devices afresh and keeps only the names of
labelled nets. The nets that the benches need beside the ports are listed
in ``harness.LABELLED`` (the virtual grounds, the CMFB node, the carry
registers' outputs, the registers' master nodes and the DAC1 bottom
nets), and the layout labels each in its top cell. The loop-gain probe
moves every gate on a virtual ground or the CMFB node, the register pulls
go on the master nodes, and the DAC unit bench takes each half as the MIM
devices on its bottom net. The operating-point bench maps each OTA
transistor of the schematic to the transistors of the netlist under test
(``mobstone.integrator.match``). Nets named alike seed the map, a
transistor binds to the group of the same model and length whose gate,
bulk, drain and source agree with the map so far (drain and source either
way round) and whose total width lies within 1 %, and each binding adds
its other nets. A device drawn as several fingers is read from every
finger. ``tests/test_extracted_names.py`` and ``tests/test_dacunit.py``
run the benches on a copy of the schematic netlist in which every device
is renamed as Magic names them and every unlabelled net carries a
generated name (``a_120_n37#``), and expect the same figures. A copy that
lacks a needed net fails with the net's name.

The loop-gain, swing and operating-point benches hold the integrating
phase: p2 asserted, p1, p1e and rst deasserted, the code at zero and no
carry, with the block's own switches and capacitors and 0.5 pF of
next-stage load on each output. The virtual grounds and the CMFB node see
only capacitors and off switches there, so their DC state is closed by
bench-only 1 GH inductors. Each half has one from its output to its
virtual ground in series with vcmo - vcmi. The CMFB node has one from a
copy of the output common mode less vcmo plus the sink reference, built
from linear sources, so the differential output stays free at DC. The loop
is broken at the pair and sink gates and measured by Tian's double
injection, differential at the pair and common-mode at the sinks. A test
holds the return ratio of an ideal loop to its hand calculation within
1 %. The swing bench repeats the 1 kHz gain at differential output levels
of -0.8 to +0.8 V, set by the sources in the DC loops.

The flip-flops hold a state while p2 is high, so every bench sets the
master latch of each register to its starting code. A nodeset alone can
let the operating point settle in the other state of the latch, and a
carry register left at one closes S1 and S3 together, which ties the two
virtual grounds through C4's top plate. The clocked runs therefore also
hold the latches with ``.ic`` while their operating point is found. The
held runs have no such step, and at tt_hot and ff_hot their operating
point needs gmin stepping, which drops the nodesets, so each master node
there gets a 1 kohm bench resistor to its level. The loop-gain bench fails
when a carry register is found at one.

The clocked benches (settling and the DAC unit bench at the corners)
start in reset with p2 asserted and release it in the middle of the first
or second p1. Reset sets the virtual grounds and the outputs, and the CMFB
node gets its DC state from the same copy of the common mode through a
bench switch that opens 1 ns after the start. Code, carry and input change
in the middle of the p1 ahead of their p2 (the input in the p2 before it).
After the wraps the settling run resets the block again and feeds the
code and carry that the behavioural model produces for a sine at the
largest stable input (fs/16), sampled and held, so the output follows the
model's first integrator. The supply current is averaged over the last
ten of these ordinary periods. The phase drive is the charge that each
phase source puts out while its phase is high, ramp included, over the
same periods, which is what a driver on vdd would supply. The settling
run has ``reltol`` 1e-4 and the DAC unit bench ``reltol`` 1e-4 and a 1 ns
step limit. On an earlier netlist its unit steps at tt agreed with a run
at ``reltol`` 1e-5 within 5 ppm.

The swing bench sets the output at the centre, at +-0.25 V and +-0.5 V
and at +-0.8 V, and bisects the interval in which the gain falls through
54 dB on each side down to 5 mV. The search runs in ngspice's control
language in one session. It assumes one crossing on each side between
those points, so a dip below 54 dB that recovers between two of them
would be missed, where the grid of 50 mV steps that it replaced would see
a dip wider than its step.

The held operating point of the loop-gain bench agrees with the state at
the end of a p2 in an idle clocked run after reset within 5 mV on the
outputs, the virtual grounds and the CMFB node at tt
(``tests/test_benches_integrator.py``). The DAC unit bench's unit step at
tt agrees within 0.01 % with the small-signal transfer from each bottom
plate of the unit to the output at 1 kHz times vrefp - vrefn
(``tests/test_dacunit.py``), and its mean unit charge lies within 0.2 % of
2 Cu (vrefp - vrefn) = 106.7 fC.

5.1 Lean forms
--------------

The sign-off runs every bench in a lean form, and ``make characterise``
runs the full form of the same bench beside it at tt and ss_hot (and over
the 20 samples for the DAC unit bench) and fails when a lean figure moves
past its tolerance. The forms differ as follows.

============  ================================================  ================================================
Bench         Full form (``make characterise``)                 Lean form (sign-off)
============  ================================================  ================================================
settling      0.1 ns step at reltol 1e-4, the three steps held  0.3 ns step at reltol 2e-4, holds of 3 and 2
              10 times and the wraps 3 times the normal p2      times, ten ordinary periods after the wraps for
                                                                the current
current       a run of its own from reset, 0.1 ns step          the periods appended to the settling run
dacunit       a transient for every run                         a small-signal transfer for the samples, a
                                                                transient with one reset period fewer at the
                                                                corners
swing         33 levels from -0.8 to +0.8 V                     7 levels and a bisection of each 54 dB edge
============  ================================================  ================================================

The settling run's step and tolerance were chosen by trial runs of
``settling.settling`` with the form changed, eight side by side on the
netlist of commit 5991596 with the tt and ss_hot headers of ``signoff
sim`` (``benches/integrator/lean_trial.py`` runs one such form). The table
gives each trial's time and the largest move of any settling figure
against the 0.2 ns step at ``reltol`` 1e-4, the lean form until then.
Most time points lay at the largest step, five a nanosecond through the
whole run, so a larger step pays where the tolerance lets it.

=======  ======  =====================  ===================================
Step,    reltol  Seconds, tt / ss_hot   Largest move, ns, tt / ss_hot
ns
=======  ======  =====================  ===================================
0.2      1e-4    243 / 241              0 / 0 (the reference)
0.2      3e-4    213 / 202              0.049 / 0.41 (wrap down at -2.80)
0.2      1e-3    186 / 181              0.19 / 0.46 (wrap up at 2.80)
0.3      1e-4    177 / 185              0.022 / 0.062
0.3      2e-4    157 / 159              0.028 / 0.036 (the lean form)
0.4      1e-4    169 / 172              0.053 / 0.051
=======  ======  =====================  ===================================

The wraps whose error crosses the band at a shallow angle move first when
the tolerance is loosened, by 0.4 ns and more. A shorter supply window
(one reset, two periods to run in and four averaged, seven periods instead
of sixteen) ran about a quarter faster but read the supply current 0.40 %
low at tt and 0.42 % low at ss_hot, because the current of a period rises
by about 3 % when a wrap falls in it and four periods hold a different
share of wraps. The supply periods were kept as they are.

The small-signal DAC measure puts half a volt of AC in
opposite phase on vrefp and vrefn with the integrating phase held, sets the
code one-hot on each line in turn and all zero, and takes each unit's step
as 0.8 V times the difference of the two transfers at 1 kHz. On the first
sample its signed steps agree with the transient within 1e-4
(``tests/test_dacunit.py``). A chain of toggles that measured each unit
against its neighbour was tried for the corners and dropped, because the
integrator's leak of about 7e-5 of the output a period left it 0.01 % off
the full form on a sample.

The table gives the worst difference of each tolerance, from ``make
characterise`` in the working tree of commit 42ee1c9 with its benches as
committed. Every one of the 55 figures lies within its tolerance. The
settling figure nearest its tolerance is again a shallow wrap.

========  =============================================  ====  =========================  ============  ========  ========  =======================
Bench     Figures                                        Runs  Worst figure               Point         Lean      Full      Difference
========  =============================================  ====  =========================  ============  ========  ========  =======================
settling  settle_ns and every step against its own size  2     settle_wrap_down_m2p80_ns  ss_hot        13.7087   13.6288   0.0799 ns (limit 0.1)
current   idd_ma, idd_with_drive_ma                      2     idd_with_drive_ma          tt            0.892534  0.892712  0.01994 % (limit 0.5)
dacunit   unit_error_pct                                 22    unit_error_pct             tt_sample_11  0.152829  0.147727  0.005102 % (limit 0.01)
swing     gain_at_1vpp_db                                2     gain_at_1vpp_db            ss_hot        68.4172   68.4168   0.0004 dB (limit 0.1)
swing     swing_vpp                                      2     swing_vpp                  ss_hot        1.39922   1.39922   0 V (limit 0.01)
========  =============================================  ====  =========================  ============  ========  ========  =======================

6. Planted fault
================

``cascode_l_min`` (``tests/faults/cascode_l_min.patch``) writes the NMOS
cascodes into the OTA's schematic at 0.15 um and rebuilds the netlists
with ``make ota-resize``. It must fail the ``dc_gain`` row, and the
sign-off run of section 4 catches it on the integrator's schematic.

7. Notes
========

7.1 Settling of the wrap
------------------------

The wrap step is the slowest of the three. DAC1's seven units and C4's
eight do not reach the virtual grounds at the same instant, and the two
packets kick the OTA by well over the net step of one unit. In the first
netlists the error then fell with the loop's time constant of about 2 ns
to near 0.5 mV some 12 ns after the edge, and from there with a time
constant of about 11 ns, while the virtual grounds' common mode sat about
2 mV off its final value and returned at the same pace (ss_cold).

The changes that were tried are listed in the table, each measured with
the settling bench at ss_cold and ss_hot on the netlist of the moment.
The rows up to the tail of 400 uA are the runs on the way to commit
cc8e5be, and only that row's netlist was committed. The last row is the
committed design and the run of section 4, whose lean bench reads the
wrap within 0.1 ns of the full one (section 5.1).

==========================================================  ===========  ==========
Netlist                                                     wrap,        wrap,
                                                            ss_cold, ns  ss_hot, ns
==========================================================  ===========  ==========
first netlist, standard sampling switches                   37.4         23.5
low-threshold sampling and Cs bottom switches               30.7         22.0
bottom switches sized for equal rise and fall, carry logic  29.5         21.4
buffered from one inverter a register
switches to vrefp low-threshold                             29.1         21.5
three inverters a code line, slave NOR pfets doubled        28.5         20.9
Cs bottoms to vcmo in p2                                    28.8         21.5
switched CMFB capacitors at a quarter of a unit             16.2         20.7
OTA tail at 400 uA (commit cc8e5be)                         14.3         18.0
bias branches at 10 uA, OTA tail at 420 uA (committed)      12.9         16.1
==========================================================  ===========  ==========

Bench-only experiments found the cause. An ideal common-mode path in
parallel with the CMFB (the bench's copy of the common mode held on the
CMFB node through the whole run) cut the ss_cold wrap from 30.7 to 27.8 ns
on the netlist of the second row. Sinks at l 1 um (a quarter of the gate
capacitance on the CMFB node) gave 29.4 ns, and 100 pF bench capacitors on
the bias nodes 28.8 ns, no better. Switched CMFB capacitors of two units
gave 52.8 ns, and of half a unit 18.6 ns: the slow tail was the common-mode
kick of the switched capacitors at the phase edges. At a quarter of a unit
the ss_cold wrap fell to 16.2 ns, and the ss_hot wrap, now limited by the
loop's speed, met the row once the tail rose from 340 to 400 uA.

The wrap's kick came next. On the netlist of commit f2fb4c5 the seven-unit
wrap moved the differential virtual ground by 283 mV at ss_hot (read from
the settling bench's waveform of that netlist). C4's bottoms then followed
a NAND of the two carry registers and one inverter, each loaded by far
more gate than a code line's inverters, so C4's packet arrived about
0.2 ns after DAC1's and its bottom plate rose slowly. Giving C4 a
registered line of its own, built like a code line, brought the same step
to the kick of the table below. The table gives the tries, each with the
wrap of seven units at ss_hot.

==========================================================  ======  ========
C4's bottom drive                                           Kick,   Wrap,
                                                            mV      ns
==========================================================  ======  ========
NAND of the carry registers and one inverter (before)       283     18.0
eight registers and lines like code lines, unit switches    49      17.2
one register, inverters 2/4 then 8/16, switches 8 units     124     19.5 (1)
one register, inverters 4/8 then 16/32, switches 12 units   135     17.3 (1)
one register, inverters 4/8 then 16/32, switches 12 units   111     16.7
(commit 86c44e5 and its sign-off run)
as commit 87d894c, code lines' complement through a         134     16.8 (2)
held-on transmission gate from the first inverter (2/4)
as commit 86c44e5, OTA tail at 420 uA (the committed         110     16.1
design, the run of section 4)
==========================================================  ======  ========

(1) A shorter bench of two wraps, whose seven-unit wrap carries an input
of 0.86 steps (a net step of -7.5 mV), so its kick holds the input's
packet too.

(2) The three steps of the lean settling bench alone
(``tests/cases/integrator/settling_steps.toml`` on commit 87d894c), on a
netlist that was not committed. Without the change the lean sign-off of
commit 5f1f292 gave 112 mV and 16.7 ns for the same wrap.

The tries of the second to fourth rows ran at ss_hot on netlists of this
step's work that were not committed. The second row used the settling
bench of commit f2fb4c5, and rows three and four used the two-wrap bench,
which was written for the comparison and not kept. The first row is the
netlist and settling bench of commit f2fb4c5, the fifth the run of commit
86c44e5 and the last the run of section 4. The tail's 420 uA moved the
kick little and the settling by 0.6 ns.

The eight copies of a code line matched DAC1 best, but they doubled the
block's devices and made every clocked bench run 2.4 times as long, so a
single line scaled to C4 was kept. Its sizes were chosen among six tries
by the settling of the small-step wrap at ss_hot, which larger bottom
switches shorten even where the kick grows. The kick does not reach the one
unit (about 25 mV differential) that the plan aimed at. What is left comes
from the order in which the two devices of each switch turn. The device
that carries a plate to vrefn is driven by the line's third inverter on a
falling line and by its second on a rising one, so the half whose plates
fall and the half whose plates rise receive their packets one inverter
apart, in DAC1 as in C4.

The last row drove each code line's complement through a held-on
transmission gate from the first inverter, so that both gates of every
DAC1 switch turn together. In the steps form's deck at tt, rerun with a
0.02 ns step and the line and plate nodes written out, both code nodes
then crossed mid-supply within 1 ps of each other, yet the plates of the two halves still crossed
23 ps apart (the half n plate first), because a plate that falls to vrefn
through the nfet-heavy switch and one that rises to vrefp through the
pfet-heavy switch move at different rates. C4's plates moved with the
slower DAC1 half, and the kick at tt grew from 150 to 172 mV. A kick of
one unit asks for the plates of both halves and of C4 to cross within a
few picoseconds at every corner, which the line drive alone does not give.

7.2 Common mode
---------------

In p2 the bottom plates of Cs go to vcmo. Shorting them to each other
would leave the virtual grounds' common mode floating, because the island
of the two bottom plates then returns every charge that the tops take,
and the common mode would walk with the switches' charge injection (2 mV
a period at tt in an idle run). With the bottoms on vcmo, Cs pulls the
common mode back to vcmi each period, by about a quarter of its error.
``tests/test_benches_integrator.py`` holds an idle clocked run after reset
to the held operating point within 5 mV at tt.

The CMFB reference is the ``ibias`` node, which also biases every mirror.
The switched capacitors kick it at the clock edges. On the OTA's own bench
(the current bench's deck at tt from the CI run on commit b61d3dc) this
gave 7.5 mV peak to peak on the ``ibias`` node and 3.0 mV on the output
common mode about its mean of 0.9025 V.

The sink gates load ``cmfb`` with about 3 pF (an estimate, two thirds of
the oxide capacitance of 544 um2 of gate), against 0.3 pF of sense and
switched capacitance, so the common-mode loop is only 32 to 37 dB at
1 kHz. The DC level of the output common mode does not depend on that
gain, because it is set by the charge that the switched capacitors keep on
the sense capacitors.

7.3 Layout
----------

The layout's regions, their sheets and their figures are given in
section 8.

8. Layout of the block
======================

8.1 Regions
-----------

The block is laid out as four regions, each a cell that is signed off on
its own before the block is assembled. Each region has its own sheet,
written by ``python -m mobstone.integrator.sheets`` from the parts list of
the flat sheet, and ``integrator.sch`` holds the three region symbols and
the OTA. The table gives each region with its drawn size on commit
0bc79f9. All four pass drc, lvs with pins and sizes, and pex in ``signoff
run signoff/integrator.toml``.

=====================  ====================  =====  ================  ==========  =====================================================
Region                 Cell                  Ports  Size, um          Area, um2   Contents
=====================  ====================  =====  ================  ==========  =====================================================
capacitor array        integrator_caps       27     433.30 x 104.82   45,419      Cs, CF, the DAC1 units and C4 of both halves, 20 devices
switches               integrator_switches   62     255.77 x 44.68    11,427      every CMOS switch of the front end, 50 switches
OTA                    ota                   10     152.89 x 214.97   32,866      the OTA of section 2 with its CMFB capacitors
logic                  integrator_logic      39     201.59 x 61.84    12,466      ten dffr registers and 78 gate transistors
=====================  ====================  =====  ================  ==========  =====================================================

The benches and the operating-point check flatten the region subcircuits
without adding their instance names, so the flattened block keeps every
device and net name of the flat sheet. ``tests/test_regions.py`` holds the
flattened block equal, line for line, to the flat sheet of commit bbc0950
(460 devices), and the flattener refuses two regions whose inner nets
share a name rather than short them.

8.2 Capacitor array
-------------------

``integrator_caps`` (``mobstone/integrator/caps_layout.py``) holds the 120
units of 5.625 um in arrays of the MIM generator, each with a ring of
dummies on vss. The fourteen DAC1 units stand in two rows of seven at the
centre, half p's row to the left of a vss separator and half n's row
mirrored to its right, so that each unit is point-symmetric with its
line's unit of the other half. Every DAC1 unit has a grounded dummy above
and below it. Each half's CF, Cs and C4 stand in arrays of their own on
its side, and the virtual ground runs on a met5 spine between CF and the
DAC1 row. The table lists the arrays from left to right.

=================  ======  ===============  ================================
Array              Units   Core             Place
=================  ======  ===============  ================================
XC4R               8       4 x 2            left edge
XCSP               15      5 x 3
XCFP               30      6 x 5            beside the vgn spine
DAC1 row p         7       1 x 7            b6p b4p b2p b7p b1p b3p b5p
DAC1 row n         7       1 x 7            b5n b3n b1n b7n b2n b4n b6n
XCFN               30      6 x 5            beside the vgp spine
XCSN               15      5 x 3
XC4F               8       4 x 2            right edge
=================  ======  ===============  ================================

The plan interleaves the DAC1 units of both halves in one core. That was
not drawn, because a row that holds units of both halves needs the seven
bottom buses of its units, a grounded separator and two dummy buses, ten
in all, where a 5.625 um plate has room for nine, and rows of the two
halves stacked would run the upper row's bottom joiners past the other
half's virtual ground. An interleaved core that fits was drawn as a second
arrangement, ``make CAPS=interleaved``: four units wide and nine rows
high, five DAC1 rows of two or four units from both halves with a row of
grounded dummies under each, each unit mirrored with its own line's unit at
its height and the halves point-symmetric as sets, and grounded buses
between vgn and vgp. On commit dbc29d2 it passed drc, lvs and pex and the
placement check, and the table compares it with the rows of the default
arrangement (``python -m mobstone.checks.arraywiring`` and ``make
caps-extracted`` on each build).

========================  ================  ================
Figure                    Rows (default)    Interleaved
========================  ================  ================
Size, um                  433.30 x 104.82   353.12 x 199.44
DAC1 spread, aF           4.8               19.3
Virtual-ground nodes, fF  127.1 and 127.1   172.2 and 200.5
Output nodes, fF          110.9 and 110.9   110.6 and 110.5
vgn to vgp, fF            0                 4.5
Settling at tt, ns        14.27             18.35
Settling at ss_hot, ns    18.56             17.71
Settling at ff_cold, ns   10.60             18.87
DAC1 unit error, %        0.0044 to 0.0061  0.0069 to 0.0091
========================  ================  ================

The interleaved core settles later at tt and ff_cold, and its two
virtual grounds differ by 28 fF. The generator brings every top connection
out on the core's left side, so vgp crosses the core to its CF on the
right. A copy of that extracted netlist with vgp's couplings to vss and to
the substrate set to vgn's settled in 14.28, 18.13 and 10.90 ns, so the
difference between the halves costs the time rather than the total. Bus spaces
of 0.3 and 2.0 um in the core gave nodes of 178.7 and 208.5 fF and of 174.0
and 204.0 fF. The rows stay the default. The MIM generator was extended for this array: a
row carries only the buses of the groups it holds, core places that no
group needs are drawn as dummies, nets of opposite halves can be kept
apart by grounded buses and joiners, and the bus spaces can be widened. A
full core with no halves named draws as before, and the signed-off arrays
of the primitives keep their shapes. ``python -m mobstone.checks.mimplace
--region`` traces all 284 units of the region (164 of them dummies) and
holds every group on its centroid, with half p mirroring half n.

``python -m mobstone.checks.arraywiring`` reads the extracted array and
holds the effective capacitance of every DAC1 unit to its own virtual
ground (the device's area value plus its wiring, less its wiring to the
other virtual ground) equal within 33 aF. It prints each node's wiring
against the budget of the plan's section 8.2, with the couplings to the
other half counted twice and the larger of the two C4 tops, because either
joins either virtual ground. ``tests/test_arraywiring.py`` runs it on the
built array in CI and holds it to hand values and to an ngspice run of a
written case. On commit 0bc79f9 the units spread 4.8 aF and the nodes read
as in the table.

=====================  ==========  ==========  ===========================
Node, per half         Wiring, fF  Budget, fF  Nets, fF
=====================  ==========  ==========  ===========================
virtual ground (vgn)   127.1       60          vgn 70.3, tsp 34.2, t4r 22.6
output (outp)          110.9       100         outp 110.9
=====================  ==========  ==========  ===========================

Both nodes are over their budgets in the array alone. Most of the wiring
is metal to vss and to the substrate (27.4 and 28.0 fF of vgn's 70.3 fF),
because every array has its own ring of dummies on vss. The extraction has no coupling between vgn and
vgp or between outp and outn. Each DAC1 unit reads 67.0326 to
67.0374 fF, with 331 to 336 aF of wiring to its own virtual ground and
none to the other.

``make caps-extracted`` runs the settling and DAC unit benches on the
integrator's schematic netlist with the extracted array in place of its
region subcircuit. The table gives the run of commit d43ea60 beside the
schematic's figures of ``.ci/run`` on commit d183a12. The wrap settles
0.8 ns later at ss_hot and stays inside its 20 ns.

=========  ======================  ======================  ==============================
Corner     Settling, schematic     Settling, with array    DAC1 unit error, with array, %
=========  ======================  ======================  ==============================
tt         13.31 ns                14.27 ns                0.0059
ss_hot     17.75 ns                18.56 ns                0.0044
ff_cold    9.53 ns                 10.60 ns                0.0061
=========  ======================  ======================  ==============================

8.3 Switches
------------

``integrator_switches`` (``mobstone/integrator/switches_layout.py``) holds
the 50 switches in one row from the switch primitive, lvt where the sheet
says so, with half p on the left and its mirror image on the right and S1
to S4 at the centre. The switches on the virtual grounds and the top plates
that join them in p2 stand next to S1 to S4, the DAC1 switches further out
and the bottom-plate switches outermost, which keeps the virtual grounds
short at the cost of DAC1 switches that are not under their units. Each
switch has its own p-tap and n-tap, and a p-tap ring on vss surrounds the
region. Phases and codes run on met2 below the row and enter at the
bottom edge. Every analog net has a met3 pin at the top edge, and vgn,
vgp, outp and outn also run down to the bottom edge on met4 over grounded
met3 shields, with a grounded line between vgn and vgp. The table gives
the wiring of the nodes that settling depends on, from the extraction of
commit 0bc79f9.

=========  ==========  ============================================
Net        Wiring, fF  Largest parts, fF
=========  ==========  ============================================
vgn        37.9        vss 9.8, t4r 8.1, t4f 7.3, tsp 3.4
outp       12.1        vss 5.7, vcmo 4.7
tsp        14.1        vcmi 4.5, vgn 3.4, vss 2.3
t4r        31.9        vgn 8.1, vgp 7.3, vss 5.4, vcmi 4.4
=========  ==========  ============================================

Half n reads the same within 0.6 fF. About 15 fF of vgn's wiring is the
coupling between the two sides of S1 and S4, four fingers each, inside
the primitive, and the primitive runs each switch's own gate tracks beside
its terminals.

8.4 Logic
---------

``integrator_logic`` (``mobstone/integrator/logic_layout.py``) holds one
``dffr`` cell placed ten times and five small gate cells, drawn from the
finger rows on shared rails with p-tap and n-tap strips, in two rows of
cells joined at both ends. Only met1 and met2 are used above li1. Inputs
enter on the bottom edge and outputs leave on the top edge, and the
registers' master nodes, qup and qdn are named in the cell for the
benches.

``benches/integrator/logic.py`` runs a transient of the region with 10 fF
on every output and a pattern of 51 steps of 2 ns, which takes every
register through a capture of each level, a change of d while p2 is high
and while it is low, and a clear by p1 while d is high for the carry
registers. It samples all 24 outputs 1.8 ns after every edge against the
registers' truth table and the gates' logic, and fails on any level
outside 20 % and 80 % of vdd, on a wrong expected table, a missing port or
a netlist that does not run. On commit 0bc79f9 the extracted region passed
at tt and 27 C, ss and 125 C and ff and -40 C, and the schematic at tt, each
with 1168 samples and none wrong. ``tests/test_logic_layout.py`` runs it on
the extracted region at tt in CI and feeds it a table with one bit flipped.
