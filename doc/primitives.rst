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
``python -m mobstone.devices --check`` reads the netlists that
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
own check (``python -m mobstone.ringcheck``, run on every built ring by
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
