.. ---------------------------------------------------------------------------
.. primitives.rst   datasheet of the layout primitives
.. ---------------------------------------------------------------------------

==========================
Layout primitives, SKY130
==========================

1. MOS finger device
====================

The finger device draws one nfet_01v8 or pfet_01v8, or one of their lvt
flavours (section 10), as a row of gate fingers
that share their source and drain strips. Strips alternate source and drain,
starting with a source, so an even finger count ends on a source. Every
strip is contacted over its full width with licon and mcon and carried up
on met1 to a met2 track of its own net. The gates are contacted one by one
on poly heads below the diffusion and joined on a met2 gate track. Where two
heads would sit closer than the poly spacing (poly.2), alternate heads are
placed one level lower. The body tie is a contacted tap strip beyond the
source and drain tracks, inside an nwell for the pfet. A finger wider than
one strip can keep within latch-up reach gets a second tap strip beyond the
gate track, joined to the first by a met1 jumper (section 3.2). The cell is
therefore clean on its own in the PDK's KLayout deck and in Magic's full
rules, including the latch-up rules LU.2 and LU.3.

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
``device``    nfet_01v8, pfet_01v8,       no other device
              nfet_01v8_lvt,
              pfet_01v8_lvt
``w``         width per finger, um        0.42 (difftap.2) to 26.15 with
                                          the tap (section 3.2), to 100
                                          with body none
``l``         gate length, um             0.15 (poly.1a) to 100, from
                                          0.35 for pfet_01v8_lvt (poly.1b)
``fingers``   whole number                1 to 200
``gate``      bottom, top                 side of the gate track
``body``      tap, none                   none leaves the body, and its
                                          latch-up reach, to the level above
============  ==========================  ==================================

Every dimension may be any multiple of the 5 nm grid within its limits.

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

The cells of the table are built and signed off. The first two exchange w
and l and differ in finger count, so LVS and the device report see a
swapped width and length. The last three belong to the edge set of section
9: the smallest device, and the widest single fingers that the edge set
takes (20 um, below the 26.15 um that the generator accepts).

========================  =========  =====  =====  =======  =============
Cell                      Device     w, um  l, um  Fingers  Size, um
========================  =========  =====  =====  =======  =============
``nfet_w1p0_l0p5_f2``     nfet_01v8  1.0    0.5    2        2.66 x 3.905
``nfet_w0p5_l1p0_f4``     nfet_01v8  0.5    1.0    4        6.22 x 3.405
``pfet_w2p0_l0p15_f8``    pfet_01v8  2.0    0.15   8        4.65 x 5.50
``nfet_w0p42_l0p15_f1``   nfet_01v8  0.42   0.15   1        1.53 x 3.325
``nfet_w20p0_l0p15_f1``   nfet_01v8  20.0   0.15   1        2.09 x 23.56
``pfet_w20p0_l0p15_f1``   pfet_01v8  20.0   0.15   1        2.20 x 23.67
========================  =========  =====  =====  =======  =============

Each cell passes DRC, LVS against its hand-written schematic in
``cells/primitives/``, extraction, the LEF check and the originality check
in ``signoff run signoff/primitives.toml`` (section 11). The sizes are the
cell bounding boxes of that build. Both 20 um cells carry a tap strip on
each side.

1.4 Bench
---------

A transistor has no logic, so its bench stands in for the logic check. The
bench (``benches/primitives/mos.sp``) biases every extracted cell beside one
kit device of the asked size (``m`` set to the finger count), in saturation
(\|vgs\| = \|vds\| = 0.9 V) and in the linear region (\|vgs\| = vdd,
\|vds\| = 0.1 V), and prints the ratio of the drain currents. The rows hold
each ratio between 0.99 and 1.01 at tt, ss_hot and ff_cold. In the run of
section 11 every ratio was 1.000 at every corner. A swapped w and l halves or
doubles the ratio, so the bench catches it.

1.5 Device report
-----------------

LVS merges parallel fingers, so it does not judge the finger count.
``python -m mobstone.checks.devices --check`` (``make devices``) reads the
netlists that ``signoff extract`` writes to ``build/extracted/`` and
reports the width per finger, the length and the finger count of every
device, and compares them with the catalogue. A transistor that no
catalogue entry claims fails the cell. Capacitor and resistor lines must
hold a name, two nodes and a positive value, and any other line fails the
read. Its tests hold the two nfet cells against their own sizes and against
each other's, in both orders.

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
side. Every value on the 5 nm grid within the limits is drawn. Where the
ring width is an odd number of grid steps, its contact row sits 2.5 nm off
the centre line. The single port B is labelled on the met1 of the bottom
side.

2.2 Signed-off sizes
--------------------

The rings of the table are built and signed off. The first two exchange
width and height. The last two belong to the edge set, the smallest ring
and a ring width of an odd number of grid steps.

===========================  ====  ============  =========  ============
Cell                         Kind  Inner, um     Ring, um   Size, um
===========================  ====  ============  =========  ============
``pring_w10p0_h5p0_r0p5``    p     10 x 5        0.5        11.25 x 6.25
``nring_w5p0_h10p0_r0p5``    n     5 x 10        0.5        6.36 x 11.36
``pring_w40p0_h40p0_r0p5``   p     40 x 40       0.5        41.25 x 41.25
``pring_w1p0_h1p0_r0p29``    p     1 x 1         0.29       1.83 x 1.83
``nring_w6p0_h4p0_r0p745``   n     6 x 4         0.745      7.85 x 5.85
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

3.1 Grid
--------

Every length on the 5 nm grid is drawn. A gate of 0.27 um or longer takes
a contact head as wide as the gate itself, and a shorter gate a head of
0.27 um centred on the nearest grid point, so a length of an odd number of
grid steps puts its head contact 2.5 nm off the gate's centre and nothing
off the grid. A test draws every finger-row cell at every length from 0.15
to 1.5 um.

3.2 Latch-up
------------

Magic's full rules grow the reach of LU.2 (n-diffusion to p-tap) and LU.3
(p-diffusion to n-tap) 14.915 um from each tap contact. The rows keep every
diffusion within 14.5 um of a tap contact, so that 0.4 um is kept in hand.
A single-row cell has its tap strip above the strip tracks and takes a
second one below the gate tracks where the finger width needs it. The two
strips are joined by a met1 jumper beside the rows. A cross pair has a
strip below and one above at every width, so each row sees a tap on its
outer side. The switch has its p-tap below the nfet and its n-tap above the
pfet. A width that no arrangement brings within reach raises ``ValueError``
that names the rule and the widest accepted width, and no cell is drawn.

The widest width per finger depends on the number of tracks between the
diffusion and each tap, so the table gives it for the usual cases. Where
gate heads take two levels (l below 0.2 um with two or more fingers) the
limit is 0.54 um lower, apart from the pfet of the switch.

==============================================  ==========  ===============
Cell                                            Taps        Widest w, um
==============================================  ==========  ===============
MOS device with its tap                         1 or 2      26.15
current mirror, with dummies / without          1 or 2      25.15 / 25.65
ABBA pair, with dummies / without               1 or 2      24.65 / 25.15
cross pair, with dummies / without              2           12.06 / 12.56
switch, nfet (wn) / pfet (wp)                   1 each      13.06 / 13.09
==============================================  ==========  ===============

``python -m mobstone.checks.latchup`` measures the largest distance from a
diffusion to its nearest tap contact in any GDS, growing from the contacts
in steps that never cross a well edge, as Magic's rules do. A test sweeps
the width of every kind of cell up to the widest accepted and holds each
drawing within the 14.5 um, and one width past it must be refused. Two
distances are held to a hand calculation: 11.41 um for a 10 um nfet of two
fingers with one tap, and 11.425 um for a 20 um pfet of one finger between
two taps. The sign-off of the cells themselves rests on the DRC check of
``signoff``, and this measurement serves the sizes that are not signed off.

4. Current mirror
=================

The mirror holds devices A (input) and B (output) in a ratio a:b, with a
common gate G and a shared source S. A unit is a number of fingers. The
fingers pair up around their drain strips, and the pairs of A and B are
spread over the row so that both devices have their centroid on the row
centre (``pattern.symmetric``). Where both devices have an odd number of
pairs, one finger of the larger device goes to each end of the row, which
then ends on that device's drain (1:1 at two fingers a unit is ABBA). Every
ratio is drawn whose finger counts a x unit and b x unit are both even. Two
odd counts cannot both have their centroid on the centre of a row with
shared strips, and an odd count beside an even one cannot share its strips
symmetrically, so the generator refuses both with that reason. The cell
property ``pattern`` holds the finger pattern, with X for a dummy.

The generator is ``mobstone.primitives.mirror.mirror(layout, ...)``. Its
ports are DA DB G S B.

4.1 Parameters
--------------

The parameters beyond those of the MOS device are listed in the table.

============  =============================  ==============================
Parameter     Values                         Limit
============  =============================  ==============================
``ratio``     pair (a, b)                    1 to 32 each
``unit``      fingers a unit                 1 to 200, with a x unit and
                                             b x unit even
``dummies``   dummy fingers at each end      0 to 4
============  =============================  ==============================

4.2 Signed-off sizes
--------------------

The mirrors of the table are built and signed off. The first two exchange
w and l and the ratio. The last three belong to the edge set: the smallest
mirror, a length of an odd number of grid steps at a ratio of two odd pair
counts, and a 1:1 mirror with dummies.

======================================  =========  =====  =====  =====  ====================  =============
Cell                                    Device     w, um  l, um  Ratio  Pattern               Size, um
======================================  =========  =====  =====  =====  ====================  =============
``nmirror_1to4_w1p0_l0p5_u2_d1``        nfet_01v8  1.0    0.5    1:4    XBBBBAABBBBX          11.02 x 4.905
``nmirror_4to1_w0p5_l1p0_u2_d1``        nfet_01v8  0.5    1.0    4:1    XAAAABBAAAAX          17.02 x 4.405
``pmirror_2to3_w2p0_l0p5_u2_d1``        pfet_01v8  2.0    0.5    2:3    XBBAABBAABBX          11.13 x 5.96
``nmirror_1to1_w0p42_l0p15_u2_d0``      nfet_01v8  0.42   0.15   1:1    ABBA                  2.82 x 4.365
``pmirror_3to5_w1p0_l1p005_u2_d1``      pfet_01v8  1.0    1.005  3:5    XBBBAABBAABBAABBBX    24.90 x 4.96
``nmirror_1to1_w2p0_l1p0_u2_d1``        nfet_01v8  2.0    1.0    1:1    XABBAX                9.34 x 5.905
======================================  =========  =====  =====  =====  ====================  =============

The end dummies of the 3:5 mirror are shorted to DB and those of the 1:1
mirror with dummies to DA, and both schematics list them.

The mirror bench (``benches/primitives/mirror.sp``) feeds A with 10 uA a
finger, diode-connected, and holds B's drain at A's drain voltage. The rows
hold the output to input ratio within 1% of b/a at tt, ss_hot and ff_cold.
The bench has no gradient and the extraction no wire resistance, so the
ratio comes out exact by construction and judges the finger counts and
connections only. Matching placement is judged from the drawn wiring by the
placement check of section 8.

5. Differential pair
====================

The pair holds devices A and B with their own gates (GA, GB) and drains
(DA, DB) and a common source S. Style ``abba`` is one row of ABBA groups.
With a multiple of four fingers a side the groups are finger pairs that
share a drain strip, so the row ends on the source and both drains see the
same diffusion. Otherwise the groups are single fingers, the row ends on
DA, and both end dummies load DA. Style ``cross`` is two rows, AB over BA,
each quadrant holding half a side's fingers, so both devices share their
centroid in x and in y. The cross pair has a tap strip below its lower row
and one above its upper row. Body ``source`` ties the pfet's own nwell to
S through the tap strips, as the front end's input pair needs, and the
cell then has no B port.

The generator is ``mobstone.primitives.diffpair.diffpair(layout, ...)``.
Its parameters beyond those of the MOS device are ``fingers`` (per side,
even), ``style`` (abba, cross), ``dummies`` (0 to 4) and ``body`` (tap, or
source for the pfet only). The widest finger follows section 3.2.

5.1 Signed-off sizes
--------------------

The pairs of the table are built and signed off. The first two exchange w
and l. The last two belong to the edge set, the smallest pair and a cross
pair of width 8 um.

===============================================  =========  =====  =====  ==========  =============  =============
Cell                                             Device     w, um  l, um  Fingers     Pattern        Size, um
===============================================  =========  =====  =====  ==========  =============  =============
``npair_abba_w1p0_l0p5_f2_d1``                   nfet_01v8  1.0    0.5    2 a side    XABBAX         6.34 x 5.405
``npair_cross_w0p5_l1p0_f2_d1``                  nfet_01v8  0.5    1.0    2 a side    XABX/XBAX      9.28 x 10.19
``ppair_abba_w2p0_l0p5_f4_d1_sourcebody``        pfet_01v8  2.0    0.5    4 a side    XAABBBBAAX     9.57 x 6.46
``npair_abba_w0p42_l0p15_f2_d0``                 nfet_01v8  0.42   0.15   2 a side    ABBA           2.82 x 4.865
``ppair_cross_w8p0_l0p5_f4_d1_sourcebody``       pfet_01v8  8.0    0.5    4 a side    XAABBX/XBBAAX  8.45 x 25.30
===============================================  =========  =====  =====  ==========  =============  =============

The pair bench (``benches/primitives/diffpair.sp``) holds the source and
drains with sources, prints the ratio of the drain currents at zero input,
and prints the differential current for 10 mV on GA against that of two kit
devices of the asked size. Both rows hold within 1% at tt, ss_hot and
ff_cold. A pair with its gates exchanged would read -1. As with the
mirror, the balance row judges finger counts and connections, and the
placement check judges matching.

6. CMOS switch
==============

The switch is an nfet and a pfet in parallel between A and Z, each with its
own device, width per finger and length, and a common finger count. The nfet row
sits over a p-tap strip (VSS) and the pfet row under an n-tap strip (VDD)
in its nwell. Their A and Z strips are joined beside the rows. The ports
are A Z EN ENB VDD VSS, with EN on the nfet gate and ENB on the pfet gate.

The generator is ``mobstone.primitives.switch.switch(layout, ...)`` with
parameters ``wn``, ``wp``, ``l``, ``fingers``, ``lp``, ``nmos`` and ``pmos``.
The nfet takes the length ``l`` and the pfet ``lp``, which defaults to
``l``. ``nmos`` is nfet_01v8 (the default) or nfet_01v8_lvt, and ``pmos``
is pfet_01v8 (the default) or pfet_01v8_lvt. Each width is limited by the
reach of its one tap (section 3.2). A switch of standard devices and one
length keeps the name ``switch_wn1p0_wp2p0_l0p15_f1``. Other lengths and
flavours are named as in section 10.3.

6.1 Signed-off sizes
--------------------

The switches of the table are built and signed off. The first two exchange
the nfet and pfet widths, and the last is the smallest switch of the edge
set.

===================================  ===========  ===========  =====  =======  =============
Cell                                 wn, um       wp, um       l, um  Fingers  Size, um
===================================  ===========  ===========  =====  =======  =============
``switch_wn1p0_wp2p0_l0p15_f1``      1.0          2.0          0.15   1        2.70 x 9.245
``switch_wn2p0_wp1p0_l0p15_f1``      2.0          1.0          0.15   1        2.70 x 9.245
``switch_wn4p0_wp8p0_l0p15_f4``      4.0          8.0          0.15   4        3.99 x 19.325
``switch_wn0p42_wp0p42_l0p15_f1``    0.42         0.42         0.15   1        2.70 x 7.085
===================================  ===========  ===========  =====  =======  =============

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

7. MIM unit array
=================

The array holds cap_mim_m3_1 units of one size in groups, each group with
a top-plate net and a bottom-plate net of its own, with a ring of dummy
units around the core whose two plates both sit on the dummy net. Groups
may share their top net, as DAC1 and Cs share the virtual ground. The top
plate (capm) is the sensitive side and the bottom plate (met3) the driven
side.

Every unit, dummies included, is drawn alike. Its top plate is contacted by
two by two via3 on the capm's top edge, the smallest capm contact that
Magic accepts. A met4 neck of minimum width crosses the plate's margin to a
via4 clear of the plate, and a met5 strap crosses the channel above the row
to the met4 bus of the unit's top net. The channel's two outer buses carry
the dummy net and screen the plates from the signal buses. The bottom plate
reaches past the capm on its left, where a via2 and a met2 island drop to
the met1 bus of its net. A set of these buses runs under every row, with a
bus on the dummy net at each side of the set, and met2 on the dummy net
covers them in every gap between plates and where they leave the array.
Top buses are joined on met5 at the left of the array and bottom buses on
met3 at the right, so the top and bottom wiring never cross.

Magic's extraction sees no screen in the capm, so it couples any top-plate
metal over a unit to that unit's bottom plate and to the buses under it. In
layouts tried before this one and not kept, a met4 plate over the whole
capm added several percent to every unit, and a strap over the capm
coupled to the buses beneath it, so that the smallest group read high. The
contact is therefore kept small and on the edge of the capm, and the buses
stay clear of it. What Magic still extracts between a unit's plates is
given in section 7.4.

The generator is ``mobstone.primitives.mimarray.mimarray(layout, ...)``.
Its cell name follows from its parameters, for example
``mim4x4_w4p0_l6p0_g7_8_1_r1``, with ``_sharedtop`` added where every group
has the same top net.

7.1 Parameters
--------------

The parameters and their limits are listed in the table. Bad values raise
``ValueError`` naming the parameter, the value and the limit, and no cell
is drawn.

=============  ================================  ==================================
Parameter      Values                            Limit
=============  ================================  ==================================
``w``, ``l``   capm width and length, um         1.0 (capm.1) to 100; ``l`` also
                                                 holds the row buses, so its
                                                 minimum grows with the groups
                                                 (2.135 um for one group, 0.4 um
                                                 more for each further group)
``rows``,      core size in units                1 to 32 each
``columns``
``groups``     list of (count, top net,          counts of at least 1 that fill
               bottom net)                       the core; a bottom net of its
                                                 own; no net used as top and
                                                 bottom or as the dummy net
``ring``       dummy ring width in units         0 to 4
``dummy``      net of both dummy plates          a net name
=============  ================================  ==================================

7.2 Ports and assignment
------------------------

The ports are the group nets in order (the top then the bottom net of each
group, each name once) and then the dummy net. Top nets are labelled on
met5 at the left of the array and the bottom and dummy nets on met3 at the
right. The schematic lists the top plate of every unit first.

Units are placed in pairs that are point-symmetric about the core centre,
so a group of even count has its centroid on the centre. A group of odd
count takes the centre unit where the core has one, or else shares a
symmetric pair with another odd group, the smallest groups nearest the
centre, so its centroid lies as close to the centre as its count allows.
The pairs left over are spread over the groups in order of distance from
the centre. The cell properties ``pattern`` (rows bottom first, a letter a
group, X a dummy) and ``offsets`` (each group's centroid offset from the
core centre in unit pitches, x then y) report the assignment, and the build
prints both.

7.3 Signed-off sizes
--------------------

The three arrays of the table are built and signed off, each with a dummy
ring one unit wide. The 4x4 and 6x6 arrays exchange the unit's w and l.

=================================================  =====  =====  ==========================  ==============  =============
Cell                                               w, um  l, um  Groups                      Top nets        Size, um
=================================================  =====  =====  ==========================  ==============  =============
``mim3x3_w5p0_l5p0_g9_r1``                         5.0    5.0    A 9                         T               39.73 x 59.10
``mim4x4_w4p0_l6p0_g7_8_1_r1``                     4.0    6.0    A 7, B 8, C 1               TA, TB, TC      48.53 x 94.68
``mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop``      6.0    4.0    A 2, B 4, C 8, D 16, E 6    T, shared       71.54 x 86.56
=================================================  =====  =====  ==========================  ==============  =============

The assignments are given in the next table, core rows from the top, as
the generator reports them. Every group of even count has its centroid on
the core centre. In the 4x4 core, which has no centre unit, group C (one
unit) lies half a pitch below and left of the centre, (-0.5, -0.5), and
group A shares that symmetric pair, (+0.071, +0.071), which is 0.5 / 7.

===========  =======================================
Cell         Core, top row first
===========  =======================================
3x3          AAA AAA AAA
4x4          BABA BBAA ACBB ABAB
6x6          DDDEBC EDBDCD CDCDEA AEDCDC DCDBDE CBEDDD
===========  =======================================

7.4 Bench
---------

The MIM bench (``benches/primitives/mim.sp``) drives each group's bottom
plate alone with 1 V of AC at 1 MHz while every top net is held at AC
ground through a source that measures its current, and reads each group's
capacitance to its own top net on the extracted netlist. It prints the
capacitance per unit of every array, the worst deviation of a group's
capacitance per unit from the array's mean per unit, and the ratio of the
capacitance per unit to the hand value, the area coefficient times
(w + dw)(l + dw) taken from the models at the corner. The rows hold the
worst deviation of the 4x4 and 6x6 arrays at most 0.1 % and each ratio
within 1 % at tt, ss_hot and ff_cold. The 3x3 array holds one group, so it
has no deviation to judge. For the 4x4 array the ratio is that of group C,
which is one unit. The table gives the figures of the run of section 11.

==============================  =======  =======  =======
Figure                          tt       ss_hot   ff_cold
==============================  =======  =======  =======
4x4 worst deviation, %          0.0036   0.0031   0.0043
6x6 worst deviation, %          0.0228   0.0200   0.0270
3x3 unit against hand value     1.0070   1.0061   1.0082
4x4 group C against hand value  1.0067   1.0058   1.0078
6x6 unit against hand value     1.0075   1.0065   1.0087
==============================  =======  =======  =======

In the extracted netlists of that run, the wiring capacitance that Magic wrote between each group's
bottom net and its own top net is 0.34 to 0.39 fF per unit, about 0.7 % of
a unit.

The three narrow arrays of section 7.6 are on the same bench. Their units
hold 3.9 to 4.8 um2 of capm, and the wiring between a unit's plates is
0.26 to 0.27 fF, about as in the large arrays, so against the area alone a
narrow unit reads 3 to 5 % high. Their hand rows hold the ratio between
0.99 and 1.06, which still catches a missing unit of the 2x3 array (17 %)
or a capacitance taken twice. A unit's random sigma in the models,
sw_mm_cmim over the root of its area, is 0.24 % for the 6x2 array's unit
and 0.21 % for the 3x3's, against 0.09 % for the large units, whose bound
of 0.1 % is about one sigma. The narrow arrays' deviation rows are bounded
the same way, at 0.2 %. At 0.1 % the 6x2 array would fail at ff_cold: its
group C (five units) carries 0.270 fF of wiring a unit against 0.257 fF for
group B, because each group's buses run the whole row whatever its unit
count. The figures below are of ``signoff run signoff/primitives.toml`` on
commit 6123cc3.

====================================  =======  =======  =======
Figure                                tt       ss_hot   ff_cold
====================================  =======  =======  =======
6x2 narrow worst deviation, %         0.0841   0.0685   0.1046
3x3 narrow worst deviation, %         0.0507   0.0415   0.0627
6x2 narrow unit against hand value    1.0340   1.0275   1.0426
2x3 narrow unit against hand value    1.0376   1.0303   1.0474
3x3 narrow unit against hand value    1.0281   1.0229   1.0350
====================================  =======  =======  =======

7.5 Placement and units from the layout
---------------------------------------

``python -m mobstone.checks.mimplace`` (part of ``make placement``) reads
each array's GDS and traces every unit's two plates through the drawn
wiring: the top plate from the capm through via3, met4, via4 and met5, and
the bottom plate from met3 through via2, met2 and via1 to its labelled
bus. A via3 on a capm reaches the top plate and one elsewhere met3, so the
plates are never joined through the capm. Each unit is given to the group
whose bottom net it reaches, and its top net must be that group's. The
check computes each group's centroid offset from the centre of the core in
unit pitches and fails where the drawn pattern or an offset (within
2e-6 pitches) differs from the generator's report, or where a unit fits no
group. A test moves one unit of group A and one of group B in the wiring
and must fail, and the offsets of the 4x4 array are held to the hand values
above.

The device report (section 1.5) reads the MIM lines of the extracted
netlist and reports w, l and the unit count of every group, with the top
and bottom plate in the terminals column. Its tests hold the 4x4 and 6x6
arrays against their own sizes and against each other's, in both orders.

7.6 Strap place at odd widths
-----------------------------

Each unit's strap, via4 pad and neck are placed at one offset from the
left edge of the unit's plate, the tab plus half the capm width, snapped to
the grid once for the whole array. At a width of an odd number of grid
steps the strap therefore lies 2.5 nm to one side of the capm's midpoint,
the same side in every column. Up to a width of 1.195 um the column pitch
is set by the strap rule, the met5 width plus met5.2 (3.2 um), so
neighbouring straps stand exactly 1.6 um apart.

The generator first snapped each capm's midpoint on its own. At an odd
width that midpoint lies on 2.5 nm, and the rounding went up in some
columns and down in others. ``mim6x2_w1p105_l2p935_g3_4_5_r1`` was drawn
with the straps of its last column 1.595 um from their neighbours, which
KLayout reported as 8 m5.2 errors, one a row. On a core of one row and six
columns with a dummy ring, l 3.0 um, the generator of commit 488df98 broke
met5.2 at 17 of the widths from 1.000 to 2.000 um: 1.005, 1.015, 1.025, 1.035,
1.065, 1.075, 1.085 and every odd step from 1.105 to 1.195 um. Above
1.195 um the plate sets the pitch, and the straps moved by 5 nm between
columns at 44 more odd widths without a spacing error. With the offset
snapped once (commit 6123cc3), the same sweep has no met5.2 error and no
strap that moves. The sweep was a probe run outside the repository, a
KLayout space check of the generator's merged met5 at 1.6 um on both
generators; the project keeps no spacing check of its own.

The three arrays of the next table belong to the edge set (section 9).
Their widths are odd numbers of grid steps at which the strap rule sets
the pitch. The first is the cell above, whose parameters are kept in
``tests/cases/mimarray/random_draw_20261226.toml``. Built with the
generator of commit 488df98, before the change, ``signoff run
signoff/primitives.toml`` failed DRC on each of them: KLayout found 8, 5
and 8 m5.2 errors in the 6x2, 3x3 and 2x3 arrays and Magic 104, 64 and 96
met5.2 errors. On commit 6123cc3, with the change, the same run ended
SIGNOFF PASS. The GDS of the three arrays of section 7.3 and of the OTA
built on both commits differ in no shape (an XOR of every layer).

=========================================  ======  ======  ==================  ==========  =============
Cell                                       w, um   l, um   Groups              Top nets    Size, um
=========================================  ======  ======  ==================  ==========  =============
``mim6x2_w1p105_l2p935_g3_4_5_r1``         1.105   2.935   A 3, B 4, C 5       TA, TB, TC  25.21 x 101.72
``mim2x3_w1p025_l3p0_g6_r1``               1.025   3.0     A 6                 T           20.53 x 39.28
``mim3x3_w1p165_l3p5_g2_3_4_r1``           1.165   3.5     A 2, B 3, C 4       TA, TB, TC  28.47 x 66.40
=========================================  ======  ======  ==================  ==========  =============

``tests/test_mimarray.py`` draws that core at every width from 1.0 to
2.0 um in 5 nm steps and requires every unit's strap, via4 pad and two
via4 cuts at the same offset from its plate's left edge. The test judges
the construction only. Spacing is judged by the DRC of ``signoff``.

8. Placement check
==================

The ratio and balance rows cannot see where the fingers lie, so matching
is judged from the layout. ``python -m mobstone.checks.placement``
(``make placement`` on every built mirror and pair) reads the GDS, finds
every gate finger as poly over diffusion, and traces each of its two
diffusion strips through licon, li1, mcon, met1 and via to a labelled met2
track. A finger between S and DA belongs to A, one between S and DB to B,
and one whose strips share a net is a dummy. Any other finger, an
unlabelled strip or a device with no fingers fails the cell. The check
prints the area-weighted centroid of each device and the offset of B from
A in x and y, and passes a cell only where both offsets are at most one
grid step (5 nm). It also compares the drawn pattern with the one that the
generator reports, and fails where they differ.

A row drawn as AABB with l 0.5 um must read an offset of two finger pitches,
2 x 0.78 = 1.56 um, and BBAA -1.56 um, which the tests hold. The planted
fault ``mirror_sorted_fingers`` wires the mirror's strips in sorted order
(AABBBBBBBB at 1:4) while the pattern property keeps the interdigitated
order. The finger counts and the ratio rows are unchanged, and the
placement check must fail.

8.1 Blocks of several devices
-----------------------------

A block drawn by the finger-row engine holds several devices in
interdigitated rows, each device with its own drain, gate and source nets.
``python -m mobstone.checks.placement --ota GDS`` (the last step of
``make placement``) flattens a copy of the top cell and traces every net from
the diffusion strips and the poly through licon, li1, mcon, met1 and the vias
and metals up to met5. A via3 over capm reaches the MIM top plate and any
other via3 reaches met3. Each net is named by every pin or label text that
lies on it (li1 and met1 to met5), at any level of the hierarchy, so a block
whose tracks are joined and named only in the cell above it is still read.

The fingers of a block are taken from its own cell, which must be placed
exactly once below the top cell. A finger whose two strips share a net or a
name is a dummy. Any other finger belongs to the device whose source and
drain lie on its two strips and whose gate lies on its poly. An unlabelled
strip or gate, a finger that fits no device and a device without fingers
fail the block, with the row and finger named. The centroid of each device
is the area-weighted mean of its gates. The offset of a group is the spread
of its members' centroids in x and in y, and both must be at most one grid
step (5 nm). The summary names the worst group, the one of largest offset.

The groups of the OTA are listed in the table with the offsets that the
check reads from ``build/gds/ota.gds``. The nets of each device are those of
the device tables in ``mobstone.integrator.ota_layout`` (SINKS and SOURCES),
and the finger arrangement is read from the wiring alone. Every internal net
of the OTA is named by a met3 label text on its channel column.

===============  ===============================  ============================  ==============
Block            Devices                          Sharing a centroid            Offset, um
===============  ===============================  ============================  ==============
``ota_sinks``    XNSA XNSB XNB0 XNB1 XNB3         XNSA, XNSB                    0.000, 0.000
``ota_sources``  XPT XPTA XPTB XPB1 XPB3          XPTA, XPTB                    0.000, 0.000
``ota_pair``     XPIP XPIN, cross pair            A, B (pair check above)       0.000, 0.000
===============  ===============================  ============================  ==============

The pair cell that ``ota_pair`` places is held by the pair check of this
section, with its own DA, DB and S pins and the flavour of pfet_01v8. A test
block of three rows (ABBA, CDDC and a diode E, l 0.5 um) passes. Moving one
finger of A by 2 grid steps moves its centroid by 5 nm and passes, and by
4 steps fails. Two groups moved by unequal amounts, in both orders, must
name the larger as the worst.

9. Edge set
===========

Beside the three sizes of each primitive, an edge set of fourteen cells is
built and signed off in the same way: the minimum of every primitive, a
length (1.005 um) and a ring width (0.745 um) of an odd number of grid
steps, the widest single-finger nfet and pfet up to 20 um, a cross pair of
width 8 um, a 1:1 mirror and three narrow MIM arrays of odd width. The
tables of sections 1 to 7 list them. This fixed list gates CI. Random legal
draws are a score taken outside CI. A drawn cell that fails a check joins
the edge set, as the first MIM array of section 7.6 did.

10. Low-threshold devices
=========================

The primitives also draw sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8_lvt. Every transistor primitive (MOS device,
mirror, pair and switch) takes them as its ``device``, and the switch as its
``nmos`` and ``pmos``. The rows, taps, wells and wiring are those of the
standard devices, and an lvtn marker (GDS 125/44) is added over the gates.
Magic reads a gate under lvtn as nfetlvt or pfetlvt and extracts it as
sky130_fd_pr__nfet_01v8_lvt or sky130_fd_pr__pfet_01v8_lvt, the names of the
hand-written schematics. A cell of standard devices has no lvtn, and its
drawing is the same as before the lvt devices were added, which a test
holds by a hash of the shapes of every earlier catalogue cell.

10.1 Marker
-----------

The marker of an nfet is one rectangle over the diffusion of all its rows,
grown by 0.18 um. The marker of a pfet is its nwell rectangle, so that every
marker edge in the nwell lies on the nwell edge. The nwell already encloses
each pfet gate by 0.18 um. The rules that the marker must meet are listed in
the table, with the names of the SKY130 rule manual.

=========  ======================================  =========  ======================
Rule       Description                             Value      Checked by
=========  ======================================  =========  ======================
lvtn.1a    lvtn width                              0.38 um    KLayout deck, own test
lvtn.2     lvtn spacing                            0.38 um    KLayout deck, own test
lvtn.3a    lvtn to a gate outside it               0.18 um    Magic, own test
lvtn.3b    lvtn to a pfet outside it, along the    0.235 um   Magic, own test
           source and drain
lvtn.4b    lvtn enclosure of gate                  0.18 um    own test
lvtn.10    nwell enclosure of lvtn, coincident     0.38 um    own test
           edges exempt
lvtn.13    lvtn area                               0.265 um2  own test
poly.1b    gate length of a pfet under lvtn        0.35 um    Magic, generator
=========  ======================================  =========  ======================

``tests/test_lvt.py`` draws lvt MOS devices, mirrors, pairs and switches,
including switches with one lvt device beside a standard one, and holds
each marker to every rule of the table.

10.2 Sizes
----------

The legal sizes are the bin edges of the kit's models
(``libs.ref/sky130_fd_pr/spice/sky130_fd_pr__*_01v8_lvt__*.pm3.spice``), as
listed in the table. The combined library that the benches read has the
same minimums, and like that of the standard devices it stops at a length
of 20.2 um.

=================  ===============  ===============
Device             w, um            l, um
=================  ===============  ===============
nfet_01v8_lvt      0.42 to 100      0.15 to 100
pfet_01v8_lvt      0.42 to 100      0.35 to 100
=================  ===============  ===============

No nfet_01v8_lvt is modelled under 0.42 um wide, and ngspice stops on such
a size with "could not find a valid modelname". A size outside the table
raises ``ValueError`` before anything is drawn, for example
``w: 0.415 um is below the minimum of 0.42 um`` or, in the switch,
``lp: 0.345 um is below the minimum of 0.35 um``.

10.3 Names
----------

An lvt cell carries ``_lvt`` after its kind, as in ``nfet_lvt_w1p0_l0p5_f2``,
``nmirror_lvt_1to4_w1p0_l0p5_u2_d1`` and ``npair_lvt_abba_w1p0_l0p5_f2_d1``.
A switch of two lvt devices is ``switch_lvt_...``, and one with a single lvt
device ``switch_nlvt_...`` or ``switch_plvt_...``. A switch whose lengths
differ names both, as in ``switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1``.

10.4 Signed-off cells
---------------------

The lvt cells of the table are built and signed off with their benches. The
two nfets exchange w and l, and the two switches exchange their widths.
Both switches have the integrator's lengths, 0.15 um for the nfet and
0.35 um for the pfet. A switch's w and l are given for the nfet, then the
pfet.

===========================================  =============  ============  ============  =======  =============
Cell                                         Devices        w, um         l, um         Fingers  Size, um
===========================================  =============  ============  ============  =======  =============
``nfet_lvt_w1p0_l0p5_f2``                    nfet_01v8_lvt  1.0           0.5           2        2.66 x 3.905
``nfet_lvt_w0p5_l1p0_f4``                    nfet_01v8_lvt  0.5           1.0           4        6.22 x 3.405
``pfet_lvt_w2p0_l0p35_f8``                   pfet_01v8_lvt  2.0           0.35          8        6.25 x 4.96
``switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1``  both lvt       1.0 / 2.0     0.15 / 0.35   1        2.90 x 9.245
``switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1``  both lvt       2.0 / 1.0     0.15 / 0.35   1        2.90 x 9.245
===========================================  =============  ============  ============  =======  =============

The MOS and switch benches hold each lvt cell beside kit lvt devices of the
asked sizes, with the rows of sections 1.4 and 6.1. Every ratio read 1.000
at tt, ss_hot and ff_cold. At tt the lvt nfet of 1.0 um by 0.5 um with two
fingers carries 68.7 uA in saturation, against 33.6 uA for the standard
cell of the same size, so a cell extracted with the wrong flavour reads
near 2 or 0.5 and fails its bench.

10.5 Checks
-----------

The device report (section 1.5) accepts the transistor models of the
library only, and refuses any other model line with its place in the file.
Where a catalogue entry finds no device of its model but one of the other
flavour of the same polarity, the problem names the model found instead.
The placement check (section 8) reads the flavour of every finger from the
lvtn over its gate. A gate partly under lvtn, or a cell whose fingers are
not all of one flavour, fails, and a built cell must have the flavour of its
catalogue device.

11. Sign-off record
===================

``signoff run signoff/primitives.toml``, run by ``.ci/run`` on a clean clone
of commit fbceac7, ended SIGNOFF PASS for the twenty-nine cells of sections
1 to 9, with DRC, LVS, extraction, LEF, originality, the benches of every
transistor cell and of the arrays at tt, ss_hot and ff_cold, and the
planted faults ``guard_ring_open`` and ``mirror_sorted_fingers`` caught. In
that run every ratio of the transistor benches lay within 0.1 % of its
target. The sizes in the tables are the bounding boxes of that build.
