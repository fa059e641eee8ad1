.. ---------------------------------------------------------------------------
.. primitives.rst   datasheet of the layout primitives
.. ---------------------------------------------------------------------------

==========================
Layout primitives, SKY130
==========================

1. MOS finger device
====================

The finger device draws one nfet_01v8 or pfet_01v8 as a row of gate fingers
that share their source and drain strips. Strips alternate source and drain,
starting with a source, so an even finger count ends on a source. Every
strip is contacted over its full width with licon and mcon and carried up
on met1 to a met2 track of its own net. The gates are contacted one by one
on poly heads below the diffusion and joined on a met2 gate track. Where two
heads would sit closer than the poly spacing (poly.2), alternate heads are
placed one level lower. The body tie is a contacted tap strip beyond the
source and drain tracks, inside an nwell for the pfet, so that the cell is
clean on its own in the PDK's KLayout deck and in Magic's full rules,
including the latch-up tap rules.

The generator is ``mobstone.primitives.mos.mos(layout, ...)``. Its cell name
follows from its parameters, for example ``nfet_w1p0_l0p5_f2``.

1.1 Parameters
--------------

The parameters and their limits are listed in the table. A value outside its
limit, off the 5 nm grid or of the wrong type raises ``ValueError`` naming
the parameter, the value and the limit, and no cell is drawn.

============  ==========================  ==================================
Parameter     Values                      Limit
============  ==========================  ==================================
``device``    nfet_01v8, pfet_01v8        no other device
``w``         width per finger, um        0.42 (difftap.2) to 100
``l``         gate length, um             0.15 (poly.1a) to 100
``fingers``   whole number                1 to 200
``gate``      bottom, top                 side of the gate track
``body``      tap, none                   none leaves the body to the level
                                          above
============  ==========================  ==================================

1.2 Ports
---------

The ports are labelled on metal in the top cell, as listed in the table. The
schematic port order is D G S B.

=====  =====  ===================================
Port   Metal  Function
=====  =====  ===================================
D      met2   drain track
G      met2   gate track
S      met2   source track
B      met1   body tap strip (absent with body none)
=====  =====  ===================================

1.3 Signed-off sizes
--------------------

The three sizes of the table are built and signed off. The first two
exchange w and l and differ in finger count, so LVS and the device report
see a swapped width and length.

======================  =========  =====  =====  =======  ============
Cell                    Device     w, um  l, um  Fingers  Size, um
======================  =========  =====  =====  =======  ============
``nfet_w1p0_l0p5_f2``   nfet_01v8  1.0    0.5    2        2.66 x 3.905
``nfet_w0p5_l1p0_f4``   nfet_01v8  0.5    1.0    4        6.22 x 3.405
``pfet_w2p0_l0p15_f8``  pfet_01v8  2.0    0.15   8        4.65 x 5.50
======================  =========  =====  =====  =======  ============

Each cell passes DRC, LVS against its hand-written schematic in
``cells/primitives/``, extraction, the LEF check and the originality check
in ``signoff run signoff/primitives.toml``, which ended SIGNOFF PASS on the
tree of commit 8daf602. The sizes in the table are the cell bounding boxes
of that build.

1.4 Bench
---------

A transistor has no logic, so its bench stands in for the logic check. The
bench (``benches/primitives/mos.sp``) biases every extracted cell beside one
kit device of the asked size (``m`` set to the finger count), in saturation
(\|vgs\| = \|vds\| = 0.9 V) and in the linear region (\|vgs\| = vdd,
\|vds\| = 0.1 V), and prints the ratio of the drain currents. The rows hold
each ratio between 0.99 and 1.01 at tt, ss_hot and ff_cold. In the run named
above every ratio was 1.000 at every corner. A swapped w and l halves or
doubles the ratio, so the bench catches it.

1.5 Device report
-----------------

LVS merges parallel fingers, so it does not judge the finger count.
``python -m mobstone.checks.devices --check`` reads the netlists that
``signoff extract`` writes to ``build/extracted/`` and reports the width per
finger, the length and the finger count of every device, and compares them
with the catalogue. Its tests hold the two nfet cells against their own
sizes and against each other's, in both orders.

2. Tap guard ring
=================

The guard ring surrounds a guarded area with a contacted tap ring. A p ring
is a p-tap in the substrate. An n ring is an n-tap in an nwell that also
covers the guarded area, so a pfet region placed inside is tied by it. Tap,
li1 and met1 are drawn as the same closed ring, and one row of licon and
mcon contacts runs along its centre line at the minimum pitch (0.34 um
licon, 0.36 um mcon). The implant ring encloses the tap by 0.125 um on both
edges (nsd.5a).

The generator is ``mobstone.primitives.guardring.guard_ring(layout, ...)``.

2.1 Parameters
--------------

The parameters and their limits are listed in the table. Bad values raise
``ValueError`` as for the MOS device.

============  ===========================  ===============================
Parameter     Values                       Limit
============  ===========================  ===============================
``kind``      p, n                         no other kind
``width``     guarded width, um            1.0 to 1000
``height``    guarded height, um           1.0 to 1000
``ring``      tap ring width, um           0.29 to 10
============  ===========================  ===============================

The narrowest ring holds one contact (0.17 um) with 0.06 um of tap on each
side. The single port B is labelled on the met1 of the bottom side.

2.2 Signed-off sizes
--------------------

The three rings of the table are built and signed off. The first two
exchange width and height.

===========================  ====  ============  =========  ============
Cell                         Kind  Inner, um     Ring, um   Size, um
===========================  ====  ============  =========  ============
``pring_w10p0_h5p0_r0p5``    p     10 x 5        0.5        11.25 x 6.25
``nring_w5p0_h10p0_r0p5``    n     5 x 10        0.5        6.36 x 11.36
``pring_w40p0_h40p0_r0p5``   p     40 x 40       0.5        41.25 x 41.25
===========================  ====  ============  =========  ============

The sizes are bounding boxes, which hold the implant of a p ring and the
nwell of an n ring. A ring has no logic, so each carries
a Verilog view with its one port (``cells/primitives/``), as a well-tie
cell does.

2.3 Continuity check
--------------------

An open ring passes DRC and, being one net, often LVS too. The library's
own check (``python -m mobstone.checks.ringcheck``, run on every built ring by
``make ringcheck``) reads the layout and passes a ring only where all of
the following hold:

- the tap, li1 and met1 shapes of the cell each merge into exactly one
  polygon with exactly one hole, after a shrink of just under half the
  layer's minimum width, so that sides meeting only at a corner or through
  a sliver narrower than the rule count as open;
- the holes of li1 and met1 enclose the guarded area, which is the hole of
  the tap ring;
- no two neighbouring licon or mcon contacts along the ring are more than
  1.0 um apart, so one missing contact passes and two in a row fail.

A missing layer, file or cell, or a file that is not a readable layout,
fails. The planted fault ``guard_ring_open`` removes the right side of
every ring in a copy of the project, and the check must then fail on the
rebuilt rings. ``signoff run signoff/primitives.toml`` runs it as a fault.

3. Finger rows
==============

The MOS device, the current mirror, the differential pair and the CMOS
switch are all drawn by one finger row (``mobstone.primitives.row``). A row
takes the gate net of every finger and the net of every source and drain
strip. Each gate net gets a met2 track below the row and each strip net a
met2 track above it. A net that has more than one track, in one row or in
several rows of a cell, is joined by a met1 jumper beside the rows, and the
tracks run across the whole cell. Every port is labelled on its met2 track,
apart from the body ties, which are labelled on the met1 of their tap
strip.

Neighbouring fingers share a strip, so strips alternate between the common
source and a drain. A drain strip between two fingers must serve one
device. Dummy fingers close each end of a row. A dummy's strips take the
net of the row's end strip, so its channel is shorted, and its gate is tied
to the common source, which keeps it off in either polarity. Where the end
strip is the source the dummy is shorted whole, and LVS drops it. Where the
end strip is a drain the dummy stays in the extracted netlist, and the
schematic lists it.

4. Current mirror
=================

The mirror holds devices A (input) and B (output) in a ratio a:b, with a
common gate G and a shared source S. Each unit is a number of fingers,
which must be even, because the fingers pair up around their drain
strips. The pairs of A and B are spread over the row so that both devices
have their centroid on the row centre (``pattern.symmetric``). This is
possible unless both devices have an odd number of pairs, and the
generator refuses that case with the advice to double the unit. The cell
property ``pattern`` holds the finger pattern, with X for a dummy.

The generator is ``mobstone.primitives.mirror.mirror(layout, ...)``. Its
ports are DA DB G S B.

4.1 Parameters
--------------

The parameters beyond those of the MOS device are listed in the table.

============  =============================  =========================
Parameter     Values                         Limit
============  =============================  =========================
``ratio``     pair (a, b)                    1 to 32 each
``unit``      fingers a unit                 even, 2 to 200
``dummies``   dummy fingers at each end      0 to 4
============  =============================  =========================

4.2 Signed-off sizes
--------------------

The three mirrors of the table are built and signed off. The first two
exchange w and l and the ratio.

================================  =========  =====  =====  =====  ==============  =============
Cell                              Device     w, um  l, um  Ratio  Pattern         Size, um
================================  =========  =====  =====  =====  ==============  =============
``nmirror_1to4_w1p0_l0p5_u2_d1``  nfet_01v8  1.0    0.5    1:4    XBBBBAABBBBX    11.02 x 4.905
``nmirror_4to1_w0p5_l1p0_u2_d1``  nfet_01v8  0.5    1.0    4:1    XAAAABBAAAAX    17.02 x 4.405
``pmirror_2to3_w2p0_l0p5_u2_d1``  pfet_01v8  2.0    0.5    2:3    XBBAABBAABBX    11.13 x 5.96
================================  =========  =====  =====  =====  ==============  =============

The mirror bench (``benches/primitives/mirror.sp``) feeds A with 10 uA a
finger, diode-connected, and holds B's drain at A's drain voltage. The rows
hold the output to input ratio within 1% of b/a at tt, ss_hot and ff_cold.

5. Differential pair
====================

The pair holds devices A and B with their own gates (GA, GB) and drains
(DA, DB) and a common source S. Style ``abba`` is one row of ABBA groups.
With a multiple of four fingers a side the groups are finger pairs that
share a drain strip, so the row ends on the source and both drains see the
same diffusion. Otherwise the groups are single fingers, the row ends on
DA, and both end dummies load DA. Style ``cross`` is two rows, AB over BA,
each quadrant holding half a side's fingers, so both devices share their
centroid in x and in y. Body ``source`` ties the pfet's own nwell to S
through the tap strip, as the front end's input pair needs, and the cell
then has no B port.

The generator is ``mobstone.primitives.diffpair.diffpair(layout, ...)``.
Its parameters beyond those of the MOS device are ``fingers`` (per side,
even), ``style`` (abba, cross), ``dummies`` (0 to 4) and ``body`` (tap, or
source for the pfet only).

5.1 Signed-off sizes
--------------------

The three pairs of the table are built and signed off. The first two
exchange w and l.

==========================================  =========  =====  =====  ==========  ===========  =============
Cell                                        Device     w, um  l, um  Fingers     Pattern      Size, um
==========================================  =========  =====  =====  ==========  ===========  =============
``npair_abba_w1p0_l0p5_f2_d1``              nfet_01v8  1.0    0.5    2 a side    XABBAX       6.34 x 5.405
``npair_cross_w0p5_l1p0_f2_d1``             nfet_01v8  0.5    1.0    2 a side    XABX/XBAX    8.78 x 9.535
``ppair_abba_w2p0_l0p5_f4_d1_sourcebody``   pfet_01v8  2.0    0.5    4 a side    XAABBBBAAX   9.57 x 6.46
==========================================  =========  =====  =====  ==========  ===========  =============

The pair bench (``benches/primitives/diffpair.sp``) holds the source and
drains with sources, prints the ratio of the drain currents at zero input,
and prints the differential current for 10 mV on GA against that of two kit
devices of the asked size. Both rows hold within 1% at tt, ss_hot and
ff_cold. A pair with its gates exchanged would read -1.

6. CMOS switch
==============

The switch is an nfet and a pfet in parallel between A and Z, each with its
own width per finger and a common length and finger count. The nfet row
sits over a p-tap strip (VSS) and the pfet row under an n-tap strip (VDD)
in its nwell. Their A and Z strips are joined beside the rows. The ports
are A Z EN ENB VDD VSS, with EN on the nfet gate and ENB on the pfet gate.

The generator is ``mobstone.primitives.switch.switch(layout, ...)`` with
parameters ``wn``, ``wp``, ``l`` and ``fingers``.

6.1 Signed-off sizes
--------------------

The three switches of the table are built and signed off. The first two
exchange the nfet and pfet widths.

=================================  ===========  ===========  =====  =======  =============
Cell                               wn, um       wp, um       l, um  Fingers  Size, um
=================================  ===========  ===========  =====  =======  =============
``switch_wn1p0_wp2p0_l0p15_f1``    1.0          2.0          0.15   1        2.70 x 9.785
``switch_wn2p0_wp1p0_l0p15_f1``    2.0          1.0          0.15   1        2.70 x 9.785
``switch_wn4p0_wp8p0_l0p15_f4``    4.0          8.0          0.15   4        3.99 x 19.325
=================================  ===========  ===========  =====  =======  =============

The switch bench (``benches/primitives/switch.sp``) turns each switch on
with 50 mV across it, at 0.3 V where the nfet carries most of the current
and at 1.5 V where the pfet does, beside a kit nfet and pfet of the asked
sizes. The rows hold the ratio of the currents within 1% at tt, ss_hot and
ff_cold, so exchanged widths are caught at one level or the other. The
reference devices are written with their sizes spelled out. With the widths
passed as subcircuit parameters, ngspice in its HSPICE compatibility mode
(``ngbehavior=hsa``, which the sign-off runs use) gave reference currents up
to 1.3% away from those of the same sizes written out, at ff_cold. The
cause inside the models was not traced further.

7. Sign-off record
==================

``signoff run signoff/primitives.toml`` ended SIGNOFF PASS for all fifteen
cells of sections 1 to 6 on the tree of commit addee49, with DRC, LVS,
extraction, LEF, originality, the benches of every transistor cell at tt,
ss_hot and ff_cold, and the planted fault ``guard_ring_open`` caught. In
that run every bench ratio lay within 0.1% of its target. The same command,
run by ``.ci/run`` on a clean clone of commit 3d809c8, ended SIGNOFF PASS
again, and the layouts and LEFs of the later commits that only reorganise
the drawing code are identical to that build.
