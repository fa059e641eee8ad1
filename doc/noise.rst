..
   ---------------------------------------------------------------------------
   noise.rst   kT/C noise of the new and standard front ends
   ---------------------------------------------------------------------------

=====================================
kT/C noise of the first integrator
=====================================

1. Front ends
=============

The new front end is that of Fig. 13(a) of "A New DAC Mismatch Shaping
Technique for Sigma-Delta Modulators" (Section III-D). Each half holds the
input sampling capacitor Cs, the integrating capacitor CF, DAC1 as C2 with
its top plates wired to the virtual ground, and C4 for the signed carry.
Cs and C4 are sampled in p1 (top plates opened first by p1e) and moved onto
the virtual ground in p2. The standard front end of Fig. 13(b) has the same
Cs and CF and one DAC capacitor C5, sampled in p1 and moved in p2 like Cs.
C5 = C2 + C4, as the reference chooses it, which equals Cs at the project's
sizes.

The capacitors come from ``capacitors()`` of
``mobstone/integrator/sizing.py``, and the analysis code
(``mobstone/integrator/noise.py``) reads them from there. The table gives
them per half.

=========  ============  ==========  =========================
Capacitor  Units of Cu   Value       Front end
=========  ============  ==========  =========================
Cu         1             66.70 fF    both
Cs         15            1.001 pF    both
CF         30            2.001 pF    both
C2         7             0.467 pF    new
C4         8             0.534 pF    new
C5         15            1.001 pF    standard
=========  ============  ==========  =========================

All figures are per half, at 27 C (kT/Cs = 4.142e-9 V2, 64.4 uV rms), and
input referred in units of kT/Cs. The analysis and SNR figures of sections
2 and 3 are computed by ``noise.summary()`` and ``noise.snr_db()`` and were
printed by the ``make noise`` run of section 5, on commit 9341a61.

2. Analysis
===========

2.1 Capacitor by capacitor
--------------------------

A switched capacitor Cj whose charge is moved onto CF leaves a charge
error of variance kT Cj at every opening of its switches. At the output it
gives (kT/Cj)(Cj/CF)^2, and the signal gain Cs/CF refers it to the input
as Cj/Cs in units of kT/Cs. Cs, C4 and C5 are integrated, so their noise is
white at the input. C2 never leaves the virtual ground. Its bottom-plate
noise is amplified by C2/CF and not integrated, so at the input it is
shaped by 1 - z^-1 and only pi^2 / (3 OSR^2) of it, 0.32 % at OSR 32, lies
in band.

With an ideal OTA each integrated capacitor leaves kT Cj once in p1, when
its top plate opens, and once in p2, when its switches to the virtual
ground open. The table lists every term.

===========  ===========  ==========  ==============  =======================
Front end    Capacitor    Phase       Weight, kT/Cs   In band at OSR 32
===========  ===========  ==========  ==============  =======================
new          Cs           p1          1               1
new          C4           p1          C4/Cs = 0.533   0.533
new          Cs           p2          1               1 times the p2 share
new          C4           p2          0.533           0.533 times the p2 share
new          C2           both        C2/Cs = 0.467   0.0015
standard     Cs           p1          1               1
standard     C5           p1          C5/Cs = 1       1
standard     Cs           p2          1               1 times the p2 share
standard     C5           p2          1               1 times the p2 share
===========  ===========  ==========  ==============  =======================

The sampling phase alone gives (1 + C4/Cs) kT/Cs = 1.533 kT/Cs for the new
front end against (1 + C5/Cs) kT/Cs = 2 kT/Cs for the standard one, a ratio
of 0.767. This is the count of the reference, one kT/C per capacitor, and
its 1.5 kT/Cs. With an ideal OTA the integrating phase adds the same again,
so a whole sample gives 3.068 against 4.000 kT/Cs (C2's 0.0015 included),
and the ratio stays 0.767.

2.2 Integrating phase with the bench's OTA
------------------------------------------

In p2 the switch noise of Cs and C4 (or C5) flows into the virtual ground.
An OTA that is slower than the switches lets the virtual ground move with
the noise, so less of it stays trapped on the capacitors when their
switches open. The share that stays is computed from the state equations
of the p2 network (branch capacitors with their switch resistances, CF,
and the single-pole OTA of section 4), integrated over the 23.8 ns of p2
from a noiseless start (``integrating_share()``). A test holds it to 1 with
a fast OTA and to the hand value CF / (Cs + C5 + CF) = 0.5 with a frozen
one. The OTA's own noise is left out, as in every figure of this study. In
a real OTA it adds back part of what the switches lose.

The table gives the p2 shares and the resulting figures per sample, in band
at OSR 32, computed by ``noise.summary()`` and printed by the ``make noise``
run of section 5.

=================================  ========  ==========  =======
Figure, kT/Cs                      New       Standard    Ratio
=================================  ========  ==========  =======
sampling phase (the reference's)   1.533     2.000       0.767
per sample, ideal OTA              3.068     4.000       0.767
p2 share with the bench's OTA      0.708     0.617
per sample, bench's OTA            2.620     3.234       0.810
=================================  ========  ==========  =======

3. Equal full scale and SNR
===========================

The comparison above holds Cs and the total DAC capacitance equal, which
does not give equal full scale. DAC1 spans 7 Cu of feedback charge per
half, while a seven-element DAC of the same 15 Cu spans all 15 Cu, so the
standard front end with C5 = Cs has 15/7 times the input range. At the
full scale of the new front end, the standard front end needs only
C5 = C2 = 7 Cu, and its sampling-phase noise falls to (1 + C2/Cs) kT/Cs =
1.467 kT/Cs against 1.533 kT/Cs for the new one (ratio 1.045). At equal
full scale the new front end is therefore no quieter than the standard
one, and its 25 % saving holds only against a standard DAC of 15/7 times
the range. Its advantage at equal full scale is the mismatch shaping, not the
noise.

The SNR against in-band kT/C alone follows from the differential input
noise, twice the per-half figure, over OSR 32. The model's full scale
(0 dBFS) is a sine of 4 DAC steps, 0.4267 V peak differential, and its
largest stable input is 2.90 steps, 0.3093 V (``table.largest_stable()``
of the model, as in the model's datasheet). The table gives the SNR per
front end, printed by the ``make noise`` run of section 5.

===================================  ===============  ===============
Input                                New, dB          Standard, dB
===================================  ===============  ===============
largest stable input, bench's OTA    78.5             77.6
largest stable input, ideal OTA      77.8             76.6
0 dBFS of the model, bench's OTA     81.3             80.4
0 dBFS of the model, ideal OTA       80.6             79.4
===================================  ===============  ===============

The model's ideal loop has a small-signal floor of -80.0 dBFS at OSR 32
and a DR of 77.2 dB, with its peak SNDR of 77.2 dB at -5 dBFS (the model's
datasheet, section 3). The kT/C floor of the new front end with the
bench's OTA lies at -81.3 dBFS, of the same size. The sum of the two
powers therefore lowers the DR by about 2.4 dB and the peak SNR by about
3.5 dB. This sum of the figures above was not simulated. The OTA's noise,
left out here, adds to it.

4. Transient-noise benches
==========================

``benches/noise/frontend.py`` builds one half of either front end for
ngspice with ideal resistors, capacitors and controlled sources. No kit
device is used, so no kit model is loaded. The study measures only the
noise of the switches and capacitors, and the benches are not signed-off
blocks.

- Every switch is a conductance that follows its 0 to 1 V phase over the
  0.1 ns edges, to 1/Ron when closed and 1e-12 S when open, with a noise
  current in parallel whose density follows the conductance, 4 kT G(t) at
  every instant. The current is a white noise voltage of density 4 kT Ron
  on a node of its own, times sqrt(G(t) / Ron), so the noise dies with the
  switch as it opens, as a physical switch's does. A source of fixed
  density in series, as the benches had before, leaves 0.899 of kT/C on
  1 pF when a 300 ohm switch opens over 0.1 ns, and the new switch leaves
  1.000 (``tests/test_noise.py``, the variance equation integrated through
  one edge). The Cs switches have Ron = 300 ohm, the tt figure of
  the plan's budget (the plan, section 5.3). The C4, C5 and C2 switches are
  scaled with their capacitors, so every branch has the time constant of
  Cs. C2's seven unit switches are one switch of 643 ohm, held closed,
  because the code does not move in the bench.
- The OTA is a single-pole VCVS for this study only. Its DC gain of
  74.91 dB and unity-gain frequency of 162.3 MHz are the tt figures of the
  OTA's schematic in the corner and merit tables of ``doc/integrator.rst``
  (CI run on commit 09aa071). The VCVS has no noise.
- Every reference is an ideal source at 0 V, because the network is
  linear and its levels move no noise.
- The clocks run at fs = 20 MHz. p1 and p2 are high for 23.8 ns with 1 ns
  between them, and p1e falls 0.5 ns before p1.

Each trnoise source has the step NT = 25 ps and the rms amplitude
sqrt(2 kT Ron / NT), which gives the one-sided density 4 kT Ron below
20 GHz. trnoise interpolates its samples linearly, so its density falls as
sinc^4(f NT), and a first-order network of time constant tau keeps about
1 - (7/15) NT / tau of the white variance (``trnoise.step_factor()``, an
integral that the tests hold to the response of the RC to one triangle
within 0.02 %). The table gives the factor of every branch on its own
switches.

=======================  ========  ========
Branch                   tau, ns   Kept
=======================  ========  ========
Cs, C4 and C5            0.600     0.9809
C2                       0.300     0.9623
=======================  ========  ========

The transient figures of section 5 are divided by the loss that these
factors give the analysis, term by term. The integrating phase takes the
factor of the sampling phase's time constant, which overstates its loss a
little, because the p2 network is slower. A step of 10 ps would bring the
losses to 0.8 % and 1.5 %, but a front-end run then costs 2.4 times as
long (70 s against 29 s for 200 periods of the new front end, with the
switches of before), so the study keeps 25 ps and corrects for it.

ngspice 45 draws every trnoise source of a deck from one pool, seeded
from the process number, whose scale wanders within a run and from run to
run by several percent. Every deck therefore carries a monitor, a trnoise
source at the same step into 600 ohm and 1 pF. Its variance over the run,
over kT/C times its own step factor (0.9809), is the run's monitor factor,
and every transient figure of the run is divided by it. The factor is
printed beside the figures.

``benches/noise/static.py`` checks every branch in a static case against
``.noise`` of the same resistors and capacitor (integrated from 1 kHz to
10 THz), and ``.noise`` against kT/C. The gate is a PWL twin of the
trnoise deck. Its sources carry a Gaussian sequence drawn with a fixed
seed at the same step and amplitude, which PWL interpolates as trnoise
does. ngspice's run time grows with the square of a PWL table's length, so
the twin holds 40 copies of the branch, 125 ns each, side by side, and its
timestep is held to NT / 4. The twin must match the exact response of its
sequence within 0.1 % (the rms of the difference, and the variance), and
.noise times the step factor within 5 %. The trnoise run of the same
branch is a score, never a gate: its variance over .noise times the step
factor, divided by its monitor factor, printed with its 95 % interval.

Each run has its own folder under ``build/noise/`` and its own
``.spiceinit`` with ``set num_threads=1``. The twins' seeds fix their
sequences. The trnoise decks set a seed with ``set rndseed``, which trnoise
does not follow (section 5). The seeds are listed in the table.

========================  ======
Run                       Seed
========================  ======
twin and score, Cs        11
twin and score, C4        12
twin and score, C2        13
new front end             21
standard front end        22
test, seed repeat         7, 8
========================  ======

Every period is read at two instants, 0.4 ns before p1e falls and 0.4 ns
before p2 falls. The bench prints four figures:

- ``sampling`` is the variance of the charge on Cs and C4 (or C5) as p1e
  opens, the noise of the sampling phase.
- ``share`` is the variance of the same charge as p2 opens, over its
  ideal-OTA value kT (Cs + C4).
- ``island`` is the variance of the per-period change of the charge on the
  virtual-ground island (CF, and the top plates of C2). It is the
  integrated noise of a whole sample.
- ``output`` is the density at zero frequency of the per-period change of
  the output times CF, taken as R(0) + 2 R(1) to remove C2's differenced
  term.

The interval of each figure is the 95 % interval of batch means over
batches of 50 periods. The ``island`` figure must hold its interval within
5 % and agree with the analysis within 10 %.

5. Results
==========

``make noise`` was run on a clean clone of commit 9341a61 (5000 periods
per front end, trnoise step 25 ps). Its printed output is kept in
``doc/noise_run.txt``. The static check comes first. Every twin matches
the exact response of its sequence within 8e-6 and ``.noise`` times its
step factor within 3 %, and ``.noise`` lies within 0.02 % of kT/C. The
trnoise runs of the same branches are one fresh draw each, so they are
scores. The table gives each ratio to ``.noise`` times the step factor.

=================  =====  ========  ==============  ========  ==============
Branch             Seed   Twin      trnoise, as     Monitor   trnoise over
                                    run                       its monitor
=================  =====  ========  ==============  ========  ==============
Cs, 2 x 300 ohm    11     0.9985    0.9852          1.0235    0.963 +- 0.023
C4, 2 x 563 ohm    12     1.0090    0.9681          0.9691    0.999 +- 0.024
C2, 643 ohm        13     0.9717    0.9814          0.9932    0.988 +- 0.020
=================  =====  ========  ==============  ========  ==============

Both front ends are compared in the next table, in kT/Cs per half with
95 % intervals. The transient rows are divided by their run's monitor
factor (0.969 and 0.964) and by the step's loss of section 4. The rows
"as run" are neither. The ratio is new over standard.

===============================  ================  ================  =======
Figure                           New               Standard          Ratio
===============================  ================  ================  =======
sampling phase, analysis         1.533             2.000             0.767
sampling phase, transient        1.557 +- 0.066    2.025 +- 0.080    0.769
sampling phase, as run           1.480             1.914             0.773
p2 share, analysis               0.708             0.617
p2 share, transient              0.702 +- 0.033    0.601 +- 0.019
per sample, ideal OTA            3.068             4.000             0.767
per sample, analysis             2.620             3.234             0.810
per sample, transient            2.580 +- 0.120    3.346 +- 0.144    0.771
per sample, as run               2.452             3.163             0.775
output density, transient        2.582 +- 0.190    3.416 +- 0.218    0.756
equal full scale, analysis       1.533             1.467             1.045
===============================  ================  ================  =======

Both ``island`` intervals are within 5 % (4.7 % and 4.3 %). After the
corrections, every transient figure agrees with its analysis within 4 %:
the sampling phase by +1.6 % and +1.3 %, and a whole sample by -1.5 %
(new) and +3.5 % (standard). The new front end's per-sample figure, 14 %
low in the run of before, is now within the 10 % of the plan, and its test
passes. The change came from the switch whose noise follows its
conductance, which alone raised the figures as run by about 9 %, from the
monitor (about 3 %) and from the step's loss (about 2 %). The analysis was
not changed.

The ``sampling`` and ``share`` figures are read 0.4 ns before their
switches open, so they are the stationary variances of the charge, which
correlate only about 0.46 with the charge that is trapped. The ``island``
figure holds the trapped charges themselves.

The trnoise seeds are set with ``set rndseed`` in every deck, and they do
not fix the trnoise sequence. ngspice 45 fills the generator behind
trnoise once at start-up, seeded from the process number, and neither
``set rndseed`` (in the deck or in ``.spiceinit``), ``option seed`` nor
``setseed`` reaches it, while ``sgauss()`` repeats. The pool's scale also
wanders. Two 120 us static runs of the Cs branch, without the monitor,
read 1.009 and 0.902 of ``.noise`` times the step factor. The trnoise runs
above are therefore one draw each, cannot be repeated exactly, and gate
nothing. The test of the seed is kept as a strict expected failure
(``miss:noise_trnoise_seed``).

6. Tests and what was not run
=============================

``tests/test_noise.py`` holds the analysis to the hand calculation at
Cs = 1 pF, CF = 2 pF and Cu = Cs/15, fails a missing, zero, negative or
non-numeric capacitor, holds the agreement limits just inside and just
past 5 % and 10 %, and fails a missing, short, garbled or non-finite raw
file. It integrates the variance of a capacitor through one opening edge
of its switch, holds the step factor to the response of the RC to one
triangle, reads the monitor's factor from a known variance and fails a
monitor without noise or without its vector. It also holds the recorded
run of section 5 to its limits. ``tests/test_noise_benches.py`` runs the
PWL twin of the Cs branch (the gate, with a fixed seed), the trnoise run
of the same branch for 12 us (a printed score), repeats a trnoise run with
the same seed (a strict expected failure), and runs 100 periods of the new
front end without noise and with 2 mV on Cs, whose output must step up by
Cs/CF of the input within 2 %. The twin's checking code is held just
inside and just past each of its limits, and fails missing or garbled
figures, sequences and raw files. No test that gates CI draws from
trnoise.

The study was run at tt and 27 C only. It leaves out the OTA's noise,
reference and supply noise, clock jitter, the switches' charge injection,
and every parasitic capacitance. ``make noise`` is not part of the
sign-off.
