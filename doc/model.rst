..
   ---------------------------------------------------------------------------
   model.rst   behavioural model of the mismatch-shaping loop
   ---------------------------------------------------------------------------

==========================================
Behavioural model of the shaping loop
==========================================

1. Loop
=======

The model (``mobstone.model``) is a discrete-time simulation in numpy of a
second-order loop with signal transfer z^-2 and noise transfer
(1 - z^-1)^2. Both integrators delay. With f the value fed back to the
first integrator,

    u1(k) = u1(k-1) + x(k-1) - f(k-1)

    u2(k) = u2(k-1) + u1(k-1) - 2 y(k-1)

and the quantizer rounds u2 to the codes Y = 0..7, with y = Y - 4. One DAC
step is one unit, so y runs from -4 to 3 and full scale (0 dBFS) is a sine
of 4 units. The quantization error is E = y - u2, and the error of the fed
back value is D = f - y, so that

    Y = z^-2 (X - D) + (1 - z^-1)^2 E.

Three DACs feed back on the same loop and the same draws. The table lists
them.

============  ==================================================================
DAC           Fed-back value f
============  ==================================================================
ideal         y
thermometer   the sum of Y of the seven unit elements, less 4, with no shaping
shaping       the change of the seven DAC1 elements, driven in thermometer code
              by an accumulator s(k) = s(k-1) + y(k) - 8 c(k) held in 0..7,
              plus DAC3 of weight 8 driven by the signed carry c(k) in
              {-1, 0, +1}
============  ==================================================================

Each element has a fixed relative error, drawn with a fixed seed from a
normal distribution of sigma 0.25 %. The thermometer and the shaping DAC
use the same seven unit errors, and DAC3 takes an eighth error of the same
sigma. The second feedback path (2 y into the second integrator) is ideal.
One run of the time loop covers a whole batch of levels, phases, seeds and
DACs, with the lanes of the batch as arrays. A run can also return the
error that DAC1 and DAC3 feed back, each on its own.

2. Identities and the convention of equation (1)
================================================

Every run checks two identities at every sample, to 1e-9, and raises
``IdentityError`` naming the first sample that breaks one:

- the change of the DAC1 thermometer count plus 8 c(k) equals y(k), so
  DAC1 and DAC3 together feed back exactly the quantizer output;
- Y - z^-2 (X - D) - (1 - z^-1)^2 E is zero, with D built from the element
  errors alone (D is zero without mismatch).

A carry of the wrong polarity feeds back 16 units too few or too many at
every carry and breaks both.

Equation (1) of "A New DAC Mismatch Shaping Technique for Sigma-Delta
Modulators" (Section II-B) reads Y = z^-2 X + (1 - z^-1) Xmis. In the model,
an error e on one DAC1 element at sample k0 enters the fed-back value as
e (1 - z^-1), and the loop returns it at the output as -e (1 - z^-1) z^-2:
-e at k0 + 2 and +e at k0 + 3. With Xmis taken as the element error
referred to the output, feedback sign and the two samples of loop delay
included, this is equation (1). An error on DAC3 is not differentiated. It
enters as 8 c(k) times the error and returns as -8 c(k) e z^-2, with the
signal's delay and without shaping.

The impulse test makes the loop linear by replaying the quantization error
of a normal run in place of the quantizer, so that two replayed runs differ
only by what is injected. Its input, a slow sine of 2.5 steps, wraps the
accumulator both ways (411 carries of each sign in 4096 samples), and the
test checks that carries of both signs occurred. It then holds the output
change of a DAC1 impulse and of a DAC3 impulse to the responses above, to
1e-9. The impulse tests are ``tests/test_model.py -k impulse``
(``make model-impulse``).

3. Dynamic range
================

3.1 Definition
--------------

The DR is the largest stable input (section 9) less the small-signal
floor. The floor is the power mean of the in-band noise over inputs of
-60, -55, -50, -45 and -40 dBFS and over four start phases of the tone
(0, 90, 180 and 270 degrees), expressed as the input level at which the
tone's SNDR would be 0 dB. A loop without dither is tonal at small inputs,
so a single phase moves the floor by several dB, and the mean over levels
and phases is what makes the figure repeatable.

Each record holds 2^16 output samples after 1024 samples of settling,
windowed with a 4-term Blackman-Harris window. The noise is everything in
the band up to fs / (2 OSR), harmonics included, less the DC lobe and the
tone's main lobe (9 bins each). The floor is referred to the lobe power of a
0 dBFS tone in the same window. The tone lies at bin 127 (38.76 kHz at
fs = 20 MHz), coherent and in band at every OSR up to 128.

The same run is repeated with the tone at bin 211, and the largest change of
a median DR between the two tones, over the three DACs, is printed as the
resolution of the estimate at each OSR. The level and value of the peak
SNDR are printed beside the table and set nothing, because the peak falls
on the 5 dB grid of the SNDR curves and moves with distortion.

3.2 Table
---------

The table gives the DR in dB, median and worst over 16 seeds (seeds 1 to
16). The ideal DAC has no errors and runs once. The reference column gives
the DRs of the reference's fourth-order loop (Section III-C), for
comparison only. The figures of this section and of sections 4 to 7 and 9
were printed by ``make model`` on a clean clone of commit 44d5bfb, and
those of section 8 and of the tests by the model's test files on the same
clone (``pytest -s``).

============  ===========  ===========  ===========  ===========  ===========  =========
DAC           OSR 8        OSR 16       OSR 32       OSR 64       OSR 128      Reference
============  ===========  ===========  ===========  ===========  ===========  =========
ideal         48.8         63.2         77.2         92.4         108.1        91
thermometer   49.4 / 48.9  64.0 / 60.7  74.9 / 64.0  79.3 / 66.3  82.6 / 69.0  74
shaping       49.0 / 48.8  63.2 / 62.9  76.8 / 75.6  87.6 / 81.9  92.7 / 85.9  86
resolution    0.2          0.2          0.3          1.6          14.8
============  ===========  ===========  ===========  ===========  ===========  =========

The largest stable input is -2.8 dBFS. At OSR 128 the shaping DAC's median
moves by 14.8 dB between the tones, because the second harmonic of bin 127
(bin 254) lies inside the band (bins up to 256) and that of bin 211 does
not. The shaping DAC's floor at OSR 128 is therefore set by the harmonics
that the accumulator's wrap carries (section 6), and that column should be
read with its resolution.

3.3 SNDR curves
---------------

The SNDR curves are run at 21 levels from -100 to 0 dBFS with one start
phase, and the figure shows their medians over the 16 seeds at OSR 32 and
64. ``make model`` writes it to ``doc/figures/model_sndr.png``.

.. figure:: figures/model_sndr.png

   SNDR against input level of the three DACs at OSR 32 and 64, median over
   16 seeds. Written by ``make model`` (``mobstone/model/__main__.py``).

The table gives the peak of each median curve, in dB at the level in dBFS.

============  ===========  ===========  ===========  ===========  ============
DAC           OSR 8        OSR 16       OSR 32       OSR 64       OSR 128
============  ===========  ===========  ===========  ===========  ============
ideal         46.9 at -5   62.0 at -5   77.2 at -5   92.2 at -5   107.3 at -5
thermometer   47.1 at -5   60.7 at -5   67.6 at -10  70.8 at -15  73.2 at -15
shaping       47.0 at -5   62.0 at -5   76.3 at -5   89.5 at -5   100.2 at -10
============  ===========  ===========  ===========  ===========  ============

The thermometer DAC's static element errors distort a large signal, so its
peak lies 9.6 dB (OSR 32) to 34 dB (OSR 128) below the ideal one and at a
lower level. Its floor does not stay put either. It falls as the signal
grows from -60 to -40 dBFS (at OSR 64 from -73.7 dBFS at -60 dBFS to about
-83 dBFS at -40 dBFS for seed 1), so its curve rises faster than 1 dB per
dB over that range. The shaping DAC's curve lies on the ideal one at small
and at large inputs, but not at mid levels, where the accumulator wraps the
integral of the signal and its curve falls up to 11 dB below the ideal one
at OSR 64 (section 6).

4. Ordering
===========

The ordering is taken where the mismatch matters. At OSR 64 the shaped DR
must lie at least 5 dB above the unshaped one and no more than the printed
resolution above the ideal one, on the medians over seeds. The table above
gives 8.3 dB and -4.8 dB (resolution 1.6 dB). The tests' short form (seeds
1 to 4, ``make model-ordering``) gives 18.3 dB and -1.9 dB.

The first ordering asked for 10 dB at OSR 32. The table gives 1.9 dB there
(7.0 dB in the short form), and the test is kept as a strict expected
failure (``miss:model_shaped_above_unshaped``). In this second-order loop
the in-band quantization noise at OSR 32 is about -82 dBFS (textbook) or
-80.0 dBFS (model), and the unshaped mismatch floor of 0.25 % units adds
error of about the same size (the median thermometer floor over 16 seeds
is -77.6 dBFS). Shaping can therefore win back only the 2 to 3 dB by which
mismatch raises the floor. At OSR 64 the quantization noise falls to
-95.2 dBFS while the median unshaped floor stays at -82.1 dBFS, and shaping
recovers 8.3 dB of the 13.1 dB lost. The 10 dB gap was taken from the
reference's fourth-order loop (section 7), whose quantization floor lies
far below the mismatch floor.

The old DR of this model ran from the level of peak SNDR to the zero of a
line fitted to the low-level curve. Its 4.6 dB gap at OSR 32 was mostly the
thermometer DAC's peak sitting one level step lower, so it came from
distortion at large signals and not from the floor. With the DR taken from
the floor, distortion at large signals lowers the thermometer DAC's peak
SNDR and leaves its DR alone.

5. Floors by hand
=================

5.1 Ideal DAC
-------------

The textbook in-band quantization noise of a second-order loop counts the
error as white with power 1/12 of a step squared, of which (1 - z^-1)^2
leaves pi^4 / (5 OSR^5) in band. Against the 8 steps squared of a 0 dBFS
sine this is -82.2 dBFS at OSR 32 and -97.2 dBFS at OSR 64. The model's
ideal floor is -80.0 and -95.2 dBFS, 2.2 and 2.1 dB above, and
``tests/test_model_second.py`` holds the two within 3 dB at OSR 32 and 64.
At -60 dBFS alone the model's floor reads -79.5 and -94.1 dBFS.

5.2 Thermometer DAC
-------------------

At -60 dBFS the loop toggles between y = -1, 0 and +1. Over codes Y = 3, 4
and 5 the thermometer DAC's error is a straight line (a gain and an offset,
which leave the noise alone) plus (e3 - e4) / 2 at code 4, where e3 and e4
are the errors of the units that codes 4 and 5 switch on (units 3 and 4,
counting from 0). The DAC's noise is therefore (e3 - e4) / 2 switched by
the indicator of y = 0. Taken as white and on half of the time, the
indicator has power 1/4 with 1 / OSR of it in band, which gives sigma^2 / 8
of a step squared over OSR on average over seeds, added to the quantization
noise. For one seed the estimate takes that seed's own e3 and e4.

The table gives both estimates for seed 1 beside the model's floors, in
dBFS, from the same ``make model`` run.

=================================================  =========  =========
Figure, seed 1                                     OSR 32     OSR 64
=================================================  =========  =========
thermometer floor, model                           -73.4      -75.8
thermometer floor at -60 dBFS, model               -73.3      -73.7
hand, white indicator                              -78.7      -84.1
hand, the indicator's own in-band power            -73.2      -73.8
=================================================  =========  =========

The white estimate reads 5.3 dB (OSR 32) and 8.3 dB (OSR 64) below the
model's floor, so its test (within 3 dB at OSR 32 and 64) fails and is
kept as a strict expected failure (``miss:model_unshaped_floor_by_hand``).
The decomposition holds. With the indicator's in-band power measured on
the run instead of taken as white, the estimate lands within 0.2 dB of the
floor at -60 dBFS, which a test holds within 1 dB. The white assumption is
what fails. At -60 dBFS the indicator of y = 0 follows the slow swing of
the tone, and its in-band power (0.044 of a step squared) is 5.6 times the
white share at OSR 32 and 11 times at OSR 64, so it barely falls with the
OSR. This is also why the unshaped DR gains only a few dB per octave of
OSR (3.3 to 4.4 dB) above OSR 32 in the table of section 3.

6. The shaping DAC at mid levels
================================

The accumulator of the shaping DAC integrates the signal and wraps it, and
the carry that drives DAC3 carries the harmonics of that wrap. The table
gives the in-band error between -40 and -25 dBFS, median over the 16 seeds,
in dBFS, from the same ``make model`` run. DACs is the whole error that
DAC1 and DAC3 feed back, and the two parts follow.

=====  ======  =====  ========  =====  =====  =====
OSR    Input   Ideal  Shaping   DACs   DAC1   DAC3
=====  ======  =====  ========  =====  =====  =====
32     -40     -81.1  -80.5     -94.5  -94.5  none
32     -35     -81.4  -78.4     -82.9  -89.7  -86.7
32     -30     -81.8  -77.1     -79.6  -86.8  -83.8
32     -25     -81.6  -79.8     -84.2  -91.1  -88.6
64     -40     -96.5  -92.9     -96.2  -96.2  none
64     -35     -96.0  -84.9     -85.0  -93.2  -89.7
64     -30     -96.5  -88.4     -89.0  -97.3  -93.9
64     -25     -96.2  -90.4     -91.4  -99.5  -95.5
=====  ======  =====  ========  =====  =====  =====

At -40 dBFS most seeds see no carry at all. From -35 dBFS on, DAC3's
unshaped part is the larger one by 2.5 to 4 dB, and the whole error lies
2 to 3.4 dB above the power sum of the two parts, because DAC1 and DAC3
move together at every carry and their errors are correlated. At OSR 64
the hump reaches 11 dB above the ideal floor at -35 dBFS. The DR is taken
from the small-signal floor, so the hump lowers the mid-level SNDR and not
the DR.

7. Fourth-order variant
=======================

The reference's figures come from a fourth-order loop, so the model also
runs one of its own (``mobstone/model/fourth.py``). Its first integrator,
DAC1, accumulator and DAC3 are those of the second-order loop. Three
integrators with ideal feedback of y follow, two resonators close the
zeros, and the quantizer reads the last integrator:

    u1' = u1 + x - f - g1 u2          u2' = u2 + c1 u1' - a2 y

    u3' = u3 + u2 - a3 y - g2 u4      u4' = u4 + u3' - a4 y

The noise transfer comes from pydsm's ``synthesizeNTF`` (order 4,
optimised zeros). Its out-of-band gain H_inf is 2.5, for the 8 levels of
the quantizer, which keeps ||h||_1 below 5 (4.45 to 4.80 from OSR 8 to
32). By Schreier's sufficient condition an input up to half of full scale
then stays free of quantizer overload on pydsm's symmetric levels. With
g1 c1 and g2 set by the zeros, the loop filter is affine in c1, a2, a3 and
a4, and one linear solve places the closed-loop poles on the NTF's. Each
design is checked against pydsm's NTF at seven frequencies to 1e-9.

Every run checks the DAC count identity of section 2 and, in place of the
second-order one, P Y = B (X - D) + N E at every sample, with P the closed
loop's denominator, N the NTF's numerator and B = c1 z^-2 the STF's
numerator, each a polynomial built from the realised coefficients. The STF
is flat in band but a little below unity (-0.31 dB at the tone at OSR 18),
so the floors are referred to the input through it. The impulse test of
``tests/test_model_fourth.py`` holds the output change caused by an error e
on one DAC1 element to -(1 - z^-1) times the change caused by an input
impulse of the same size, to 1e-9, so the DAC1 error is first-order shaped
as the reference states, and its sum over the response is zero while the
input impulse's is not.

The loop runs at the candidate OSR whose ideal DR lies nearest the
reference's 91 dB. The table gives the candidates from the same
``make model`` run, each with its own largest stable input (shaping DAC,
16 seeds, amplitudes from 1 step up).

=====  ========  ================  =======  ============
OSR    Ideal DR  Stable input      ||h||_1  STF at tone
=====  ========  ================  =======  ============
8      61.2 dB   -2.79 dBFS        4.45     -1.56 dB
10     68.1 dB   -3.58 dBFS        4.55     -0.99 dB
12     74.4 dB   -3.91 dBFS        4.61     -0.69 dB
14     80.2 dB   -4.26 dBFS        4.66     -0.51 dB
16     85.4 dB   -4.26 dBFS        4.70     -0.39 dB
18     89.9 dB   -4.44 dBFS        4.73     -0.31 dB
20     94.0 dB   -4.44 dBFS        4.75     -0.25 dB
24     101.3 dB  -4.62 dBFS        4.77     -0.17 dB
32     112.4 dB  -4.81 dBFS        4.80     -0.10 dB
=====  ========  ================  =======  ============

At OSR 18 the three DACs give the DRs below, median and worst over the 16
seeds, beside the reference's. The resolution (two tones) is 0.5 dB.

============  ===========  =========
DAC           OSR 18       Reference
============  ===========  =========
ideal         89.9         91
thermometer   80.2 / 67.9  74
shaping       84.4 / 78.4  86
============  ===========  =========

The ordering of the reference holds. Shaping lies 4.2 dB above the
unshaped median and 5.5 dB below the ideal DR. The unshaped median lies
6 dB above the reference's figure, and the worst seed 6 dB below it, so the
reference's 74 dB lies within the spread of the seeds. The shaped DR falls
1.6 dB short of the reference's 86 dB. The
coefficients at OSR 18 are c1 = 0.09216, g1 = 0.03820, a2 = 0.37543,
a3 = 0.91319, a4 = 0.84211 and g2 = 0.02255.

8. Second simulation
====================

pydsm simulates the same noise transfer function, (1 - z^-1)^2 with both
poles at the origin, with its own 8-level quantizer (``mobstone.model.second``).
Its levels are the odd numbers -7 to 7, so its input is doubled and its
output halved, and both are shifted by half a step to give it the model's
levels -4 to 3. Over the floor's levels and phases at OSR 32 its floor is
-79.96 dBFS against the model's -79.96 dBFS, which
``tests/test_model_second.py`` holds within 2 dB. Without the
shift, pydsm's mid-rise levels dither the small inputs and its floor comes
out 1.9 dB lower (-81.81 dBFS). The same test holds the model's SNDR at
-20 dBFS and OSR 32 (62.11 dB) within 3 dB of the textbook figure
(62.18 dB).

9. Largest stable input and integrator swing
============================================

The largest stable input is the largest sine amplitude, in steps of
0.05 units from 2.0 up, below which the shaping loop keeps the magnitude of
u1 within 16 units and that of u2 within 8 units for all 16 seeds over 2^15
samples. At the circuit's scaling (Cs = 1 pF, CF = 2 pF, Cu = Cs / 15,
vrefp - vrefn = 0.8 V) one step is 2 Cu (vrefp - vrefn) of differential
charge, 0.1067 V of differential input and 0.0533 V of differential
first-integrator output. The table gives the figures printed by the same
``make model`` run.

================================================  ======================
Figure                                            Value
================================================  ======================
largest stable input                              2.90 steps (-2.8 dBFS)
input range at the circuit's scaling              0.309 V peak differential
peak of u1 at that input                          6.79 steps
first integrator output at that input             0.362 V peak differential
================================================  ======================

The first integrator therefore swings 0.72 Vpp differential at the largest
input, inside the 1.0 Vpp of the swing row.

10. Run time
============

On one core, ``make model`` simulated every table of this datasheet in
153 s, and the three test files of the model
(``pytest tests/test_model.py tests/test_model_second.py
tests/test_model_fourth.py``) ran in 49 s, both on the clean clone named
above. Neither is a timed test.

11. What the figures leave out
==============================

The model has no thermal noise (the kT/C study of the noise datasheet
covers it), no finite OTA gain, bandwidth or slewing, no settling error, no
error in the second feedback path, no clock jitter and no reference noise.
Its DAC errors are static. The DRs are those of the loop and the DACs
alone.
