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
printed by the ``make noise`` run of section 5, on commit b95636c.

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

The model's ideal loop reaches a DR of 71.6 dB at OSR 32, so its
quantization floor lies near -71.6 dBFS, and its peak SNDR is about 77 dB
at -5 dBFS (the model's datasheet). The kT/C floor of the new front end
lies near -81 dBFS. The sum of the two powers lowers the DR by about
0.5 dB and the peak SNR by about 3 dB, because at -5 dBFS the kT/C SNR
(about 76 dB) is of the same order as the quantization SNR. This sum of
the figures above was not simulated. The OTA's noise, left out here, adds
to it.

4. Transient-noise benches
==========================

``benches/noise/frontend.py`` builds one half of either front end for
ngspice with ideal resistors, capacitors and controlled sources. No kit
device is used, so no kit model is loaded. The study measures only the
noise of the switches and capacitors, and the benches are not signed-off
blocks.

- Every switch is a conductance that follows its 0 to 1 V phase over the
  0.1 ns edges, to 1/Ron when closed and 1e-12 S when open, with a trnoise
  source in series. The Cs switches have Ron = 300 ohm, the tt figure of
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

Each trnoise source has the step 25 ps and the rms amplitude
sqrt(2 kT Ron / 25 ps), which gives the one-sided density 4 kT Ron below
20 GHz. The linear interpolation of trnoise rolls the density off as
sinc^4, which takes about 2 % from a 0.6 ns branch and about 3 % from the
single 0.3 ns switch of C2. ``benches/noise/static.py`` checks every
branch in a static case against ``.noise`` of the same resistors and
capacitor (integrated from 1 kHz to 10 THz), and the ``.noise`` figure
against kT/C. The limit is 5 % between trnoise and ``.noise``.

Each run has its own folder under ``build/noise/`` and its own
``.spiceinit`` with ``set num_threads=1``. Each deck sets its seed with
``set rndseed``, which trnoise does not follow (section 5). The seeds are
listed in the table.

========================  ======
Run                       Seed
========================  ======
static, Cs branch         11
static, C4 branch         12
static, C2 switch         13
new front end             21
standard front end        22
test, seed repeat         7, 8
test, short transient     31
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

``make noise`` was run on commit b95636c of the branch (5000 periods per
front end, trnoise step 25 ps). Its printed output is kept in
``doc/noise_run.txt``. The static check holds every branch within 5 % of
``.noise``, and ``.noise`` within 0.1 % of kT/C. The table gives the ratios.

================  ====  =======================
Branch            Seed  trnoise over ``.noise``
================  ====  =======================
Cs, 2 x 300 ohm   11    0.962 (+- 0.021)
C4, 2 x 563 ohm   12    0.960 (+- 0.023)
C2, 643 ohm       13    0.957 (+- 0.018)
================  ====  =======================

Both front ends are compared in the next table, in kT/Cs per half with
95 % intervals. The ratio is new over standard.

===============================  ================  ================  =======
Figure                           New               Standard          Ratio
===============================  ================  ================  =======
sampling phase, analysis         1.533             2.000             0.767
sampling phase, transient        1.395 +- 0.068    1.843 +- 0.084    0.757
p2 share, analysis               0.708             0.617
p2 share, transient              0.638 +- 0.028    0.578 +- 0.028
per sample, ideal OTA            3.068             4.000             0.767
per sample, analysis             2.620             3.234             0.810
per sample, transient            2.254 +- 0.112    2.933 +- 0.134    0.769
output density, transient        2.256 +- 0.170    2.895 +- 0.220    0.779
equal full scale, analysis       1.533             1.467             1.045
===============================  ================  ================  =======

Both ``island`` intervals are within 5 % (4.97 % and 4.57 %). The
sampling phase agrees with 1.533 and 2 kT/Cs within 10 % for both front
ends (-9.0 % and -7.9 %). Per sample, the standard front end agrees with
its analysis (-9.3 %), and the new front end does not (-14.0 %). That case
is kept as a strict expected failure in ``tests/test_noise.py`` and stands
as ``miss:noise_new_front_end_transient``. The analysis was not changed.

Every transient figure lies below its analysis. Part of the gap is the
roll-off of trnoise. A frequency-domain integral of the p2 network (a
one-off script, not kept) gives the same shares as ``integrating_share()``
(0.7080 and 0.6171) and 2.7 % and 3.0 % less under the sinc^4 density of
trnoise, and the sampling branch loses 1.9 % the same way. With these
losses the analysis would give 2.56 and 3.16 kT/Cs per sample, and the
transient still lies 12 % and 7 % below. The static check itself reads
2 % below that estimate. The rest of the gap is not explained, and no run
with a shorter step was made.

The ``sampling`` and ``share`` figures are read 0.4 ns before their
switches open, so they are the stationary variances of the charge, which
correlate only about 0.46 with the charge that is trapped. The ``island``
figure holds the trapped charges themselves.

The seeds are set with ``set rndseed`` in every deck, and they do not fix
the trnoise sequence. ngspice 45 fills the generator behind trnoise once
at start-up, seeded from the process number, and neither ``set rndseed``
(in the deck or in ``.spiceinit``), ``option seed`` nor ``setseed``
reaches it, while ``sgauss()`` repeats. The runs above are therefore one
draw each and cannot be repeated exactly. The test of the seed is kept as
a strict expected failure (``miss:noise_trnoise_seed``).

6. Tests and what was not run
=============================

``tests/test_noise.py`` holds the analysis to the hand calculation at
Cs = 1 pF, CF = 2 pF and Cu = Cs/15, fails a missing, zero, negative or
non-numeric capacitor, holds the agreement limits just inside and just
past 5 % and 10 %, and fails a missing, short, garbled or non-finite raw
file. It also holds the recorded run of section 5 to its limits.
``tests/test_noise_benches.py`` runs the static check of the Cs branch
(12 us, within 5 % of ``.noise``), repeats a trnoise run with the same
seed (a strict expected failure), and runs 100 periods of the new front
end with 2 mV on Cs. Its output must step up by Cs/CF of the input within
2 %, and its noise must lie between 0.6 and 1.6 times the analysis.
The two files ran in 52 s on the worktree (39 passed, 2 expected
failures).

The study was run at tt and 27 C only. It leaves out the OTA's noise,
reference and supply noise, clock jitter, the switches' charge injection,
and every parasitic capacitance. ``make noise`` is not part of the
sign-off.
