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
One run of the time loop covers a whole batch of levels, seeds and DACs,
with the lanes of the batch as arrays.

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

A sine at bin 127 of 2^16 samples (38.76 kHz at fs 20 MHz), coherent and in
band at every OSR, is applied at 21 levels from -100 to 0 dBFS, and the 2^16
output samples after 1024 samples of settling are windowed (4-term
Blackman-Harris). The SNDR sums the signal over its main lobe (9 bins) and
the noise over the rest of the band up to fs / (2 OSR), leaving out the DC
lobe.

The DR runs from the input level of peak SNDR down to the level where a line
fitted to the noise-limited part of the curve reaches 0 dB. The
noise-limited part holds the points at least 10 dB below the peak's level
whose SNDR is above 10 dB. A curve with fewer than three such points, or
whose fit rises by less than 0.7 or more than 1.3 dB per dB, gives no DR,
and the table says why. The thermometer DAC's floor grows with the signal
as more codes toggle, so its curves rise a little faster than 1 dB per dB.
The resolution of the estimate is taken as 1.5 dB.

The table gives the DR at four OSRs, median and worst over 16 seeds (seeds
1 to 16). The ideal DAC has no errors and runs once. The reference column
gives the DRs of the reference's fourth-order loop (Section III-C), for
comparison only. It was printed by ``make model`` on a clean clone of
commit 3788e9b.

============  ===========  ===========  ===========  ===========  =========
DAC           OSR 8        OSR 16       OSR 32       OSR 64       Reference
============  ===========  ===========  ===========  ===========  =========
ideal         47.0         60.3         71.6         82.9         91
thermometer   47.1 / 45.6  61.7 / 57.2  68.1 / 52.7  no DR (1)    74
shaping       47.2 / 46.8  60.7 / 60.0  72.7 / 71.3  86.1 / 82.1  86
============  ===========  ===========  ===========  ===========  =========

(1) One seed's noise-limited part rises 1.37 dB per dB, so the column has
no median.

``make model`` also writes the median SNDR curves at OSR 32 to
``build/model/sndr_osr32.png``. The curves of the ideal and the shaping DAC
lie on each other. The thermometer DAC's peak SNDR is about 10 dB lower
(68 dB at -10 dBFS against 77 dB at -5 dBFS), because its static element
errors distort a large signal, while its noise floor lies within a few dB
of the ideal one.

4. Ordering
===========

The plan asks that at OSR 32 the shaped DR lie at least 10 dB above the
unshaped one and no more than 1.5 dB above the ideal one, on the medians
over seeds. The table above gives 4.6 dB and 1.1 dB. The tests' short form
(4 seeds) gives 6.1 dB and 0.6 dB.

The second part holds. The first does not, and its test is kept as a strict
expected failure (``miss:model_shaped_above_unshaped``). The 10 dB gap was
taken from the reference, whose fourth-order loop leaves a quantization
floor so low that the unshaped mismatch sets the DR. In this second-order
loop the quantization noise in band at OSR 32 is about -82 dBFS. The
unshaped mismatch of 0.25 % on a code that toggles over a few steps adds
error of the same order, and at small signals, which set the DR, only a few
codes toggle, so the floor rises by a few dB. Most of the unshaped DAC's
loss is distortion at large signals, which lowers the peak SNDR but hardly
moves the DR as defined here.

5. Second simulation and hand calculation
=========================================

pydsm simulates the same noise transfer function, (1 - z^-1)^2 with both
poles at the origin, with its own 8-level quantizer (``mobstone.model.second``).
Its levels are the odd numbers -7 to 7, so its input is doubled and its
output halved, and both are shifted by half a step to give it the model's
levels -4 to 3. The table lists the comparison, from
``pytest -s tests/test_model_second.py`` on a clean clone of commit 3788e9b.

======================================  ==========  ==========
Figure at OSR 32                        Check       Model
======================================  ==========  ==========
ideal DR, pydsm, model's levels         71.63 dB    71.63 dB
ideal DR, pydsm, levels -3.5 to 3.5     77.12 dB    71.63 dB
SNDR at -20 dBFS, textbook              62.18 dB    62.11 dB
======================================  ==========  ==========

The test holds the first row within 2 dB and the third within 3 dB. The
second row is not a test. It shows that the DR of a second-order loop at
low levels depends on whether the quantizer has a level at zero, by about
5 dB. The textbook SQNR counts the quantization error as white with power
1/12 of a step squared, of which (1 - z^-1)^2 leaves pi^4 / (5 OSR^5) in
band, -73.2 dB of a step squared at OSR 32.

6. Largest stable input and integrator swing
============================================

The largest stable input is the largest sine amplitude, in steps of
0.05 units from 2.0 up, below which the shaping loop keeps the magnitude of
u1 within 16 units and that of u2 within 8 units for all 16 seeds over 2^15
samples. At the circuit's scaling (Cs = 1 pF, CF = 2 pF, Cu = Cs / 15,
vrefp - vrefn = 0.8 V) one step is 2 Cu (vrefp - vrefn) of differential
charge, 0.1067 V of differential input and 0.0533 V of differential
first-integrator output. The table gives the figures printed by the same
``make model`` run.

================================================  ===================
Figure                                            Value
================================================  ===================
largest stable input                              2.90 steps (-2.8 dBFS)
input range at the circuit's scaling              0.309 V peak differential
peak of u1 at that input                          6.79 steps
first integrator output at that input             0.362 V peak differential
================================================  ===================

The first integrator therefore swings 0.72 Vpp differential at the largest
input, inside the 1.0 Vpp of the swing row.

7. Run time
===========

On one core, ``make model`` simulated the full table and the stable-input
search in 21.2 s (25 s with start-up), and the short form of the ordering
tests ran in 14 s (``pytest tests/test_model.py -k ordering``), both on the
clean clone named above. Neither is a timed test.

8. What the figures leave out
=============================

The model has no thermal noise (the kT/C study of the noise datasheet
covers it), no finite OTA gain, bandwidth or slewing, no settling error, no error
in the second feedback path, no clock jitter and no reference noise. Its
DAC errors are static. The DRs are those of the loop and the DACs alone.
