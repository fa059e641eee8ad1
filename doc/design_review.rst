..
   ----------------------------------------------------------------------------
   design_review.rst   findings of the plan review and their tests
   ----------------------------------------------------------------------------

=============
Design review
=============

1. Review
=========

The plan of the library and its first integrator (mobstone-cells
architecture) was given, with the statement of work and the reference
"A New DAC Mismatch Shaping Technique for Sigma-Delta Modulators" (Aboudina
and Razavi), to reviewers who had no part in it. Each reviewer hunted one
kind of failure across the whole design: ordinary operation, limits and mode
changes, or the budgets. Every finding was shown with a failing case worked
through the plan, and a finding reached by two reviewers apart is recorded
once. The fix of every finding is now written into the plan.

The plan of the oscillator (the plan, section 10) was later given, with the
statement of work and the whole plan, to one reviewer who had no part in
it, who hunted the same kinds of failure with ngspice runs on the PDK's
models and a model of the envelope. Its findings are numbers 12 to 16. A
later change of the architecture gets the same review.

The behavioural model, the noise study and the integrator on its schematic
were then given, each with the plan and the requirements, to reviewers who
ran programs of their own beside the project's. Findings 17 and 18 are
theirs on the model, 19 and 20 on the noise study, and 21 to 23 on the
integrator's schematic. A fourth reviewer took the layout plan of the
plan's section 8, and findings 24 to 28 are that review's. Section 12 of
the plan, the CI budget, was rewritten after its elapsed time was measured
and given, with the statement of work and the whole plan, to one more
reviewer, who read the benches, the configuration and the sign-off
command's scheduler, and whose wrap levels and run costs are hand
calculations.
Findings 29 to 35 are that review's. Findings 26 and 27 are recorded when
the layout work that covers them lands. Finding 36 came from a random legal
draw of the MIM array generator's parameters (seed 20261226, 64 draws)
taken at a later review and judged by the sign-off's DRC.

2. Findings
===========

The table gives each finding with its failing case, its severity, the fix now
in the plan and the test or run that covers it. The project has built the
primitives of steps 1 and 2, the behavioural model of step 3 and the
integrator's schematic of steps 4 and 5, so the last column names the step
of the build order (the plan, section 13) that delivers each test and
whether it is in place yet.

Every figure in the failing case and fix columns comes from the review's
worked cases or from the plan's feasibility runs, and the project has run
none of them. Each stands as an estimate until the step that covers its
finding reproduces it with the project's own benches. The figures of
feasibility runs and quick models are marked "plan estimate". The status
column gives the project's own figures. Those of findings 2, 4, 5, 7 and
11 come from ``signoff run signoff/integrator.toml`` on a clean clone of
commit cc8e5be, the run of section 4 of the integrator's datasheet.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 30 7 30 7 24 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Plan section
     - Covered by
     - Status
   * - 1
     - In the held integrating phase the virtual grounds, the top plates of
       Cs and C4 and the CMFB node see only capacitors and off switches.
       Off-switch leakage (8 to 32 pA at 125 C) and the gmin of ngspice pull
       a node held at 0.6 V down to 0.115 V (tt, 27 C), and CF is open at
       DC.
     - high
     - Static benches close their DC loops with bench-only 1 GH inductors in
       series with sources (vcmo - vcmi from output to virtual ground, the
       held voltage on each CMFB sense capacitor). Gain and swing are read at
       1 kHz, never from a DC sweep.
     - 6
     - Operating point of the loop-gain bench against the transient steady
       state within 5 mV (outputs, virtual grounds, CMFB node), and a test of
       the netlist edit.
     - Covered in step 4 on the OTA's schematic at tt and in step 5 on the
       integrator's schematic at tt (``tests/test_benches_integrator.py``,
       held operating point against the end of a p2 in an idle clocked run
       after reset), and by ``tests/test_probe.py`` and
       ``tests/test_flatten.py`` (netlist edit).
   * - 2
     - DAC1 top plates sit on the virtual ground, so charge flows when d
       changes. At a wrap (s from 7 to 0, carry +1) a code change in p1
       moves the held output by 7 units (0.37 V differential) and the
       8-unit carry follows in p2. Wraps occur in about one sample in five
       to six.
     - high
     - The code d and the carry are registered by p2-clocked flip-flops, so
       every charge packet of a sample moves on the same p2 edge.
     - 5.2
     - Wrap step of the settling bench (seven units falling with a +1
       carry), and a transient test that the held output does not move in
       p1 when d changes.
     - Covered in step 5 on the integrator's schematic at every corner:
       the wrap step of the settling bench (``settle_wrap_ns``, 13.1 ns at tt, 18.0 ns at ss_hot),
       and ``p1_code_move_mv``, the move of the held output over the p1 in
       which the code falls and the carry rises (at most 0.06 mV over the seven corners, against 373 mV
       without the registers), held under 1 mV by
       ``tests/test_integrator.py`` at tt and ss_cold.
   * - 3
     - With delaying integrators an error e on one DAC1 element at k0
       returns -e at k0 + 2 and +e at k0 + 3, so an undelayed test of
       (1 - z^-1) Xmis fails a correct model. The two-run difference also
       cancels the carry, and with the carry inverted it still matched to
       4e-12.
     - high
     - Every run checks that the DAC1 count change plus 8 c equals y at
       every sample and that Y - z^-2 X - (1 - z^-1)^2 E = 0 (an inverted
       carry leaves 16 units at each carry). The impulse is checked in the
       loop's own delay and sign, and the model documents the convention.
     - 4
     - Identity and impulse tests of the model, and the faults
       ``carry_polarity_impulse`` and ``carry_polarity_ordering``.
     - Covered by ``tests/test_model.py`` (identities at every sample of
       every run, ``test_impulse_on_dac1_is_shaped``,
       ``test_impulse_on_dac3_enters_unshaped``) and both faults in
       ``signoff/integrator.toml``.
   * - 4
     - With a 340 uA tail and 250 uA sinks, a steer beyond 80 uA (about
       73 mV differential at the pair, a 2-unit step) cuts one cascode off.
       One output rises at 46 V/us while the other falls at 97 V/us, the
       common mode drops about 70 mV and the 3 ns slewing allowance is used up at ss and 125 C.
     - medium
     - Sinks of 340 uA each, with 170 uA cascode branches. The supply
       current rises to about 0.75 mA, within the specification's 1.0 mA
       limit.
     - 5.3
     - Settling bench at ss_hot with the largest step, and the
       ``supply_current`` row.
     - Covered on the integrator's schematic: the settling bench at
       ss_hot with the largest input step (13.7 ns) and the
       ``supply_current`` row (0.905 mA at ff_hot).
   * - 5
     - Shorting CF for reset puts the virtual grounds at 0.9 V. At ss and
       -40 C the PMOS pair needs a gate drive of 0.8 V, which leaves its
       tail 0.1 V of the 0.25 V it needs. After release the common mode
       recovers only by charge sharing (factor 0.64 per period), in about
       10 periods.
     - medium
     - Reset connects the virtual grounds to vcmi and the outputs to vcmo.
     - 5.1
     - Transient from reset release at ss_cold, whose first sample must
       settle like any other (settling bench).
     - Covered by the settling bench's first sample after reset at every
       corner and by ``tests/test_integrator.py`` at tt and ss_cold, which
       hold it within 10 % of the same step later in the run (11.0 ns
       against 10.7 ns at ss_cold).
   * - 6
     - Feedback levels run from -4 to +3 units. In a quick model of the
       loop (plan estimate) the SQNR held at 78 dB up to 2.75 units, fell
       to 50 dB at 3 units, and the integrators ran away at 3.25 units. The
       largest input is about 0.27 V peak differential, not 0.37 V.
     - low
     - The plan states about 0.27 V. The model prints the exact figure, and
       the datasheet and the settling bench use it.
     - 4, 5.1
     - Largest stable input printed by the model.
     - Covered by ``make model``, which prints 2.90 steps, 0.309 V peak
       differential (behavioural model datasheet, section 6).
   * - 7
     - The sigma of one half (0.075 %) was taken for a unit. One code line
       switches a capacitor in each half and the transferred charge is
       differential, with sigma 0.053 %, so the specification's 0.25 %
       limit is 4.7 sigma, not 3.3.
     - low
     - The unit is the pair of capacitors. The bench prints the worst single
       half beside the row.
     - 5.3, 6
     - DAC unit bench.
     - Covered by the DAC unit bench: ``unit_error_pct`` is the pair's,
       ``half_error_pct`` the worst single half's, read across its CF.
       Over the 20 samples the pair's sigma is 0.051 % and a half's
       0.072 %.
   * - 8
     - The plan let the project add only ``tool:`` rows to its pending list
       yet asked for ``unbuilt:`` rows. Because ``signoff`` fails a row under
       which nothing fails, a fault row cannot stand before its fault
       exists.
     - low
     - The locked ceiling holds the ``unbuilt:`` rows. The project's list
       holds exactly the rows that still stand, starting from the ceiling
       without the fault rows.
     - 11
     - ``signoff run`` in CI, which compares ``signoff/pending`` with the
       locked list.
     - Covered now, from step 1.
   * - 9
     - A pfet_01v8 pair at gm/Id 13 and 170 uA needs a gate drive of 0.96 V
       (l 0.15 um) to 1.21 V (l 0.5 um) at ss and -40 C, not 0.8 V. With
       vcmi at 0.6 V and 0.25 V for the tail the stack needs 1.81 to 2.06 V
       from 1.8 V, so the tail leaves saturation and every row fails at
       that corner.
     - high
     - vcmi is 0.3 V and the pair sits in its own nwell tied to the common
       source. The plan's feasibility run puts the tail at 1.49 V at ss and
       -40 C (plan estimate, to be reproduced by the sizing code of step 4).
       The 0.39 pF input capacitance of the l 0.5 um pair is carried into
       beta (0.45).
     - 5.1, 5.2, 5.3
     - Loop-gain and settling benches at ss_cold, and an operating-point
       check in the sizing code that every transistor keeps 100 mV beyond
       its saturation voltage at every corner.
     - Covered in step 4 on the OTA's schematic: the phase_margin row at
       ss_cold and ``tests/test_oppoint.py`` (every saturated device at
       every corner, least 126 mV at ff_cold). The tail sits at 1.505 V at
       ss_cold and beta reads 0.42 at tt (datasheet of the first
       integrator, sections 2.1 and 3.1, run on commit 09aa071). The
       settling bench at ss_cold comes with step 5.
   * - 10
     - The gain budget took intrinsic gains of 110 and 185 at a Vds of
       0.9 V, but the sinks see about 0.25 V at the folding node, where the
       same devices give 27 and 42, and the input devices load that node
       too. Recomputed, the gain is 54 to 59 dB at ff and 125 C with an
       l 0.15 um pair.
     - high
     - The sinks are nfet_01v8 with l 2 um and the cascodes have l 1 um,
       both wide for small saturation voltages. The folding node sits at
       0.35 V and the input pair has l 0.5 um. The plan's feasibility run
       gives 73 dB at 125 C and 70 dB at a 1.0 Vpp differential output
       (plan estimate). The sizing code of step 4 must reproduce it with
       its real bias network.
     - 5.3
     - ``dc_gain``, ``swing`` and ``swing_gain`` rows at every corner, and
       the fault ``cascode_l_min``.
     - Covered in step 4 on the OTA's schematic: the rows at every corner
       (least gain 72.4 dB at ff_hot, run on commit 09aa071) and the fault
       ``cascode_l_min``,
       caught by ``dc_gain``. The rows on the extracted netlist come with
       step 6.
   * - 11
     - With a per-capacitor sigma of 0.075 % against the mean, a 0.05 %
       systematic shift per unit raises the chance that 30 fixed seeds hold
       a failing sample from 18 % to 57 % (one half) or 82 % (both halves).
     - medium
     - The unit is measured as the differential pair (sigma 0.053 %) and
       its systematic error is held below 0.05 % at every corner without
       mismatch. The limit then lies 3.8 sigma away (about 2 % chance of a
       failing sample in 20 seeds). A 2 % longer unit still reads about
       0.86 % on the pair.
     - 5.3
     - ``dac_unit_corners`` row (no mismatch, every corner) and
       ``dac_unit`` row (20 samples).
     - Covered on the schematic by ``dac_unit_corners`` and
       ``dac_unit_systematic`` (no mismatch, every corner, worst
       0.0023 %) and ``dac_unit`` (20 samples, worst 0.129 %).
       The extracted items wait for the layout (step 6).
   * - 12
     - At tt, Rm 40 ohm, 70 uA at start-up and 0.6 Vpp regulated, the
       envelope integrates at about 1e4 per second. A filter of 1 ms, a
       decade below the envelope bandwidth, gives a damping ratio near 0.16
       (plan estimate), so the amplitude overshoots 27 % and settles in
       3.4 ms, and a gain of 10 lets the current fall to zero.
     - high
     - The regulator's filter sits a decade above the amplitude loop's
       crossover (about 10 us) and still rejects the 20 MHz ripple a
       thousandfold.
     - 10.2
     - Overshoot (at most 10 %) and settling (within 5 %) in the binding
       row ``starts``.
     - Step 8, oscillator. Not covered yet.
   * - 13
     - Trapezoidal integration lowers an LC resonance by (w h)^2 / 12, which
       is -1,314 ppm at 1 ns steps and -13 ppm at 0.1 ns, and Gear
       integration adds a loss that stops the oscillator. With the MIM
       corners taking up to 47 ppm, any step above about 0.19 ns fails the
       100 ppm row on a correct circuit. Lm of 7.92 mH also resonates
       129 ppm above 20 MHz at 8 pF.
     - high
     - The steady bench runs trapezoidal integration with a 0.1 ns maximum
       step, and its reference is the same crystal ringing with an ideal
       8 pF load in the same bench. Lm is stated as 7.9221 mH.
     - 10.3
     - The ``frequency`` row and its reference run in the steady bench.
     - Step 8, oscillator. Not covered yet.
   * - 14
     - A 1 mV kick on xin of a linear Pierce at gm 1.27 mS leaves 0.42 uV
       on the crystal (plan estimate), so reaching 90 % of the amplitude
       takes 1.5 ms at tt and 3.0 ms with the start-up current 25 % low. At
       125 C the planned 70 uA gives only 4.1 times Rm.
     - medium
     - The benches seed the motional arm directly, and the start-up
       current is sized for five times Rm at 125 C (about 86 uA).
     - 10.2, 10.3
     - The negative-resistance stretch row at every corner and the binding
       row ``starts``.
     - Step 8, oscillator. Not covered yet.
   * - 15
     - A Pierce of 28 transistors costs 0.154 s per simulated microsecond
       at 1 ns steps and 1.19 s at 0.1 ns before extraction (plan
       estimate). Start-up runs of 1.5 to 3 ms over seven corners and a
       100 us steady run would take 46 of the 80 core-minutes of CI.
     - medium
     - In CI the start-up is seeded at 10 % of the regulated amplitude, the
       steady bench starts near the regulated state and measures 500
       periods, and the 1 uV start-up runs at tt only, with the reason in
       the configuration.
     - 10.3
     - The elapsed time of each configuration printed by CI.
     - Step 8, oscillator. Not covered yet.
   * - 16
     - A self-biased squarer sized for 59 uA at tt and 27 C draws 146 uA at
       ff and 125 C (plan estimate). The regulated amplifier needs about
       42 uA, because a single nfet at 25 uA holds at most 0.37 Vpp, and
       the total reaches 218 uA. The drive level at 0.6 Vpp is 11.4 uW.
     - low
     - The squarer runs from the bias generator at a fixed 20 to 30 uA, the
       regulated amplifier is budgeted at 45 uA, and the datasheet states
       the drive level.
     - 10.1, 10.2
     - The current stretch row at every corner and the ``amplitude`` row.
     - Step 8, oscillator. Not covered yet.
   * - 17
     - The independent run behind the 10 dB ordering at OSR 32 summed its
       noise from bin 1, inside the window's DC lobe, so the thermometer
       DAC's static offset read as in-band noise and its DR fell from 67.2
       to 57.7 dB. With the lobe left out, the unshaped mismatch floor at
       OSR 32 lies within 3 dB of the in-band quantization noise
       (-82.2 dBFS), so shaping can win back only about 3 dB there (plan
       estimate).
     - high
     - The ordering is taken at OSR 64, shaped at least 5 dB above
       unshaped. The 10 dB test at OSR 32 stays in as a listed miss with
       the analysis as its reason.
     - 4
     - The ordering test at OSR 64, the fault ``carry_polarity_ordering``,
       and the hand estimate of the unshaped floor against the model.
     - Covered by ``tests/test_model.py`` (``test_ordering_at_osr_64``,
       8.3 dB over 16 seeds and 18.3 dB in the short form, and the listed
       miss at OSR 32, 1.9 dB) and the fault in
       ``signoff/integrator.toml``. The white hand estimate of the unshaped
       floor reads 5.3 and 8.3 dB low at OSR 32 and 64, a listed miss
       (``miss:model_unshaped_floor_by_hand``), and the same estimate with
       the indicator's measured spectrum lands within 0.2 dB
       (``tests/test_model_second.py``). Figures from ``make model`` on
       commit 44d5bfb, the run of the model's datasheet.
   * - 18
     - The DR ran from the level of peak SNDR, on a 5 dB grid, to the zero
       of a line fitted to a tonal low-level curve. Over eight start phases
       the ideal DR spanned 71.6 to 76.8 dB at OSR 32 and 82.9 to 88.4 dB
       at OSR 64 (plan estimate), and the thermometer DAC's peak one grid
       step lower made most of the 4.6 dB gap.
     - medium
     - The DR is the largest stable input less the small-signal floor, the
       power mean of the in-band noise over -60 to -40 dBFS and four start
       phases. The resolution is printed as the spread between two tones.
     - 4
     - The model's DR table and its tests of the hand estimates.
     - Covered by ``make model`` (the table of the model's datasheet,
       section 3, with its resolution, 0.3 dB at OSR 32 and 1.6 dB at OSR
       64) and ``tests/test_model_second.py``, which holds the ideal floor
       within 3 dB of the textbook noise (2.2 and 2.1 dB at OSR 32 and 64)
       and within 2 dB of pydsm's floor (0.0 dB). Figures from
       ``make model`` on commit 44d5bfb.
   * - 19
     - Each switch of the noise benches had a noise source of fixed
       amplitude in series with a conductance that ramps to zero over its
       0.1 ns edge. Integrated through the edge, the charge trapped when
       p1e opens carried 0.950 kT C instead of 1.000, and the p2 shares
       came out 0.657 and 0.567 instead of 0.708 and 0.618, most of the new
       front end's 14 % shortfall per sample (plan estimate).
     - medium
     - The switch noise is a current of density 4 kT G(t) that follows the
       conductance.
     - 7
     - A deterministic test of one edge, and the study's transient figures
       against the analysis.
     - Covered by ``tests/test_noise.py``
       (``test_switch_noise_follows_the_conductance_through_an_edge``:
       1.000 of kT/C, against 0.899 for a source in series on 300 ohm and
       1 pF) and by ``make noise`` on commit 9341a61, the run of the noise
       datasheet's section 5: 2.580 +- 0.120 kT/Cs per sample against
       2.620 for the new front end, and 3.346 +- 0.144 against 3.234 for
       the standard one.
   * - 20
     - ngspice 45 seeds trnoise from its process id. Over 4 to 32 million
       draws a deck's sources shared a variance factor of 0.954 to 1.006,
       drifting from 0.99 to 0.90 inside one run, so the static check
       against ``.noise`` gated CI on a fresh draw with a systematic offset
       of -1.9 % and read 0.949 against its 0.95 floor in one CI run (plan
       estimate).
     - medium
     - The gate runs a PWL twin carrying a fixed-seed Gaussian sequence at
       the same step; every trnoise deck carries a monitor whose variance
       normalises its figures, and the trnoise runs are scores.
     - 7
     - The twin's test against the exact response and ``.noise``, and the
       monitor factors printed in the study.
     - Covered by ``tests/test_noise_benches.py`` (the twin of the Cs
       branch, seed 11, within 0.1 % of its exact response and 5 % of
       ``.noise`` times the step factor; the trnoise run a printed score)
       and by ``make noise`` on commit 9341a61 (monitor factors 0.969 and
       0.964 in the front-end runs, 0.969 to 1.024 in the static runs).
       Two 120 us static runs of the Cs branch before the monitor read
       1.009 and 0.902. ``miss:noise_trnoise_seed`` stands.
   * - 21
     - A wrap that the model produces at an input of 0.84 steps (code 7 to
       0, carry +1) has a net step of -8.43 mV, but its DAC1 and C4
       packets kick the virtual grounds by about 300 mV differential at
       ss and 125 C. The residue of the kick does not shrink with the net
       step, so the wrap needed 21.42 ns to reach 0.1 % of its own step
       (plan estimate).
     - medium
     - The bench measures every wrap that the loop makes, both carries,
       against its own step and against its largest packet, and the
       design aligns DAC1's and C4's packets so that the kick shrinks to
       about one unit.
     - 6
     - The settling bench's wrap table and its kick figure.
     - Covered by the settling bench on commit 86c44e5 (the integrator's
       datasheet, section 4.1): eight wraps of the model, the worst 18.2 ns
       against its own step at ss_hot (input 0.86 steps, -7.5 mV), within
       20 ns. C4's bottoms now move on a registered line of their own, and
       the seven-unit wrap's kick at ss_hot fell from 283 mV to 111 mV.
       It does not reach one unit (about 25 mV); the datasheet's section
       7.1 gives the tries and the cause. With the OTA's tail at 420 uA
       (commit 61a32ea) the worst wrap takes 17.7 ns at ss_hot and the
       seven-unit wrap's kick is 110 mV.
   * - 22
     - The bench's ideal p1, p1e and p2 sources charge the block's switch
       gates and inverters, 16.1 uA at tt and 15.3 uA at ss and 125 C,
       which vdd does not see (plan estimate).
     - low
     - The current bench prints the phase drive as its own figure, and the
       datasheet gives the current with and without it.
     - 6
     - The current bench.
     - Covered by the current bench on commit 86c44e5: 9.1 to 10.8 uA over
       the corners, 0.921 mA with the drive at ff_hot against 0.910 mA
       without. That bench counted the positive part of each phase
       source's current. Since commit 5f1f292 the drive is the charge that
       each source puts out while its phase is high, ramp included, as a
       driver on vdd supplies it: 5.7 to 6.3 uA over the corners and
       0.916 mA with the drive at ff_hot (``signoff run`` on that commit).
       A test holds it to 100 fF and 1 Mohm at 20 MHz within 0.1 %.
   * - 23
     - The wrap at ss and 125 C settles in 18.4 ns on the schematic; with
       +50 fF on each virtual ground and +100 fF on each output it takes
       19.3 ns, and with +100 fF and +150 fF 19.97 ns (plan estimate).
     - high
     - Before the layout, the wrap kick is made small and a pre-layout form
       of the settling bench carries the wiring budget (section 8.2), with
       a stretch row of 16 ns.
     - 6, 8.2
     - The stretch row ``settling_budget``, then the binding row on the
       extracted netlist.
     - Covered by ``settling_budget`` on commit 86c44e5: 19.3 ns at ss_hot
       with 60 fF and 100 fF, within 20 ns and over the stretch row's
       16 ns (missed at ss_hot and tt_hot). On commit 61a32ea, with the
       tail at 420 uA, 18.7 ns at ss_hot. The binding row on the
       extracted netlist waits for the layout.
   * - 24
     - The plan spread the units that touch each virtual ground over one
       interleaved array. Drawn with the array generator of the time and
       extracted, vgn carried 580 fF, 213 fF of it to vgp, and outp 545 fF;
       the plan's own budgets already moved the wrap at ss and 125 C from
       18.0 to 19.37 ns (plan estimate).
     - high
     - Only the DAC1 units are interleaved; each half's CF, Cs and C4 sit as
       a block on their own side with a short met5 spine to the pair;
       grounded buses separate the halves; the budget covers the whole
       node, and the array is extracted alone and its values tried on the
       settling bench before assembly.
     - 8.1, 8.2
     - The settling bench with the array's extracted values at ss_hot, the
       wiring table of the datasheet, and the settling row on the extracted
       block.
     - The array is drawn with each half's CF, Cs and C4 on its own side
       and a met5 spine for each virtual ground, but its DAC1 units stand
       in two mirrored rows of seven rather than interleaved, because a row
       that holds both halves needs ten buses under a plate with room for
       nine (integrator section 8.2). An interleaved core that fits (four
       units wide, dummy rows between the DAC1 rows) was drawn as a second
       arrangement on commit dbc29d2: clean, but 1.55 times the area, its
       virtual grounds 172.2 and 200.5 fF, and its wrap 18.35 and
       18.87 ns at tt and ff_cold. The generator carries per row only
       its own buses, leaves free places as dummies and can keep opposite
       halves apart. On commit 0bc79f9 the array alone extracts to 127.1 fF
       on each virtual-ground node and 110.9 fF on each output, over the
       60 and 100 fF budgets, with no coupling between the halves.
       ``make caps-extracted`` on commit d43ea60 put the extracted array in
       the schematic netlist, and the wrap settled in 18.56 ns at ss_hot
       against 17.75 ns on the schematic. The settling row on the extracted
       block waits for the assembly.
   * - 25
     - The DAC unit bench read each capacitor by its schematic name, which
       Magic's netlist does not have, so the three DAC rows would get no
       value on the extracted block and no fault planted on them could be
       caught. A patch to the sizing code stopped the build at its drift
       check, 2 % of 5.625 um is off the 5 nm grid, and cascode_l_min
       rebuilt ota.sch but not the GDS (plan estimate).
     - high
     - Benches find devices by net and terminal, tested on a netlist of
       renamed devices; the long DAC unit is one layout-only patch of
       5.74 um with two fault entries; every fault's build regenerates
       sheets, netlists and GDS; every probed net is labelled in the top
       cell.
     - 8.3, 8.4
     - The four faults of the block in CI, and the bench tests on renamed
       netlists.
     - The benches' part is covered by ``tests/test_extracted_names.py``
       and ``tests/test_dacunit.py``: the loop-gain, operating-point and
       DAC unit benches and the register pulls give the same figures on a
       copy of the schematic netlist with Magic's device names and
       generated net names, and fail with the net's name when a needed
       net is missing. The faults and the labels wait for the layout
       (step 6).
   * - 26
     - ota.sch holds the CMFB sense capacitors, which the plan drew in the
       array, so the ``ota`` cell would have been four units short, and the
       array generator refuses outp as both a top and a bottom net. The
       array, switch and logic regions had no schematics, forty switches
       are nfet_01v8_lvt at 0.15 um beside pfet_01v8_lvt at 0.35 um, which
       the switch primitive could not draw, and the locked pending list
       has no drc or lvs row for the integrator, so a region listed before
       it is clean fails CI (plan estimate).
     - high
     - The sense capacitors stay in the OTA region; each region gets its
       sheet from the same parts list; the transistor primitives draw lvt
       devices with separate n and p lengths in the switch; a region is
       listed only in the change in which it is clean.
     - 8.1
     - Each region's drc and lvs in CI.
     - The lvt part is covered by ``signoff run signoff/primitives.toml``
       (three lvt devices and two lvt switches, one at 0.15 and 0.35 um,
       DRC, LVS and bench each) and ``tests/test_lvt.py``. The OTA region
       holds XCCA and XCCB (two units each) and XCSA and XCSB, is a cell of
       ``signoff/integrator.toml`` since it is DRC and LVS clean with pins
       and sizes, and its drc, lvs and pex items passed in CI on a clean
       clone of commit 7759aed. The region sheets are written from one
       parts list (``tests/test_regions.py``), and ``integrator_caps``,
       ``integrator_switches`` and ``integrator_logic`` are cells of
       ``signoff/integrator.toml``, each added in the change in which its
       drc, lvs with pins and sizes, and pex passed. All three passed
       together in ``signoff run signoff/integrator.toml --only
       drc,lvs,pex`` on commit 0bc79f9.
   * - 27
     - A unit's strap lands on its bus just below the next row's plate and
       couples about 40 aF to it. Seven units a half, point-symmetric in a
       6 by 6 core, differed by up to 90 aF within a half, and the worst
       sat 37 aF (0.056 %) from the mean (plan estimate).
     - medium
     - Every DAC1 unit has the same kind of neighbour below it, or a
       grounded shield lies between the straps and the next row; a project
       check holds each unit's effective capacitance equal within 33 aF.
     - 8.1, 8.2
     - The array wiring check with its tests, and dac_unit_systematic on
       the extracted block.
     - Every DAC1 unit of ``integrator_caps`` has a grounded dummy above and
       below it. ``python -m mobstone.checks.arraywiring``, run on the
       built array by ``tests/test_arraywiring.py`` in CI, found the
       fourteen units within 4.8 aF of each other on commit 0bc79f9, with
       331 to 336 aF of wiring to their own virtual ground and none to the
       other. Its tests hold it to hand values, to an ngspice run of a
       written case, to cases just inside and past 33 aF and to a unit
       drawn 5.74 um long. With the extracted array the DAC unit bench
       read 0.0044 to 0.0061 % at tt, ss_hot and ff_cold (``make
       caps-extracted`` on d43ea60). dac_unit_systematic on the extracted
       block waits for the assembly.
   * - 28
     - One schematic corner cost about 150 s on one thread, and an
       extracted netlist with every finger and unit as a device and 1,552
       coupling capacitors ran the settling transient in 119 s instead of
       42 s, so the rows alone would need about 76 of the 80 core-minutes
       once extracted (plan estimate).
     - medium
     - CI is budgeted on 2 cores (45 minutes, measured with ``taskset -c
       0,1``); current and settling share one clocked transient and the
       DAC unit bench runs all seven lines in one run, with every row,
       corner and sample kept.
     - 12
     - The elapsed time that ``.ci/run`` prints for each configuration on
       2 cores.
     - Covered by the elapsed times that ``.ci/run`` prints. On a clean
       clone of commit 5f1f292 under ``taskset -c 0,1`` CI took 2,290 s,
       of which the integrator's sign-off took 1,749 s (1,632 s of rows
       and 117 s of faults). The extracted block's cost waits for the
       layout (step 6).
   * - 29
     - A short settling form that kept only the wraps within 1 ns of the
       worst would start each kept up-wrap from another level (-336, -742,
       -1069 and -1027 mV instead of -336, -293, -241 and -198 mV), the
       last outside the output range, and a wraps-only form already read
       18.3 ns against 19.3 ns at ss_hot (plan estimate).
     - high
     - Every wrap stays in its order; the run is made cheaper by shorter
       holds and a larger time step, each held to the full form by
       ``make characterise`` at tt and ss_hot.
     - 12
     - ``make characterise``, and the settling row on every corner in CI.
     - Covered by ``make characterise`` on clean clones of commits
       5f1f292 and 61a32ea. The lean settling run keeps all eight wraps
       in their order, at a 0.2 ns step with holds of three and two
       times the normal p2, and every step's own settling time lies
       within 0.06 ns of the full form at tt and ss_hot (at most 0.058 ns
       on 5f1f292 and 0.046 ns on 61a32ea).
   * - 30
     - The DAC unit bench already ran its seven lines in one transient and
       the current bench took the phase drive from one transient, so
       dropping wraps alone left 57 to 66 core-minutes on the schematic
       against the 18 planned, and 170 to 197 once extracted (plan
       estimate).
     - high
     - The cost comes out where it is spent: a larger settling step,
       shorter holds, the current over ordinary periods appended to that
       run, a cheaper sound measure of the DAC units' charge, a search for
       the swing's edges. The budget is runs times cost per run, for every
       bench.
     - 12
     - The cost table in the README and the elapsed times that ``.ci/run``
       prints on 2 cores.
     - Covered by the README's cost table, from ``signoff run`` on commit
       5f1f292: the schematic's sign-off took 43 core-minutes, 31 without
       the budget form, against about 100 at review and the 18 of the
       plan, which are not reached. The settling run with the supply
       periods costs 183 s a run at tt and is most of it.
   * - 31
     - ``signoff`` runs the faults after the rows, one core to each planted
       copy, and ``dac_unit_long_spec`` rebuilds and extracts the layout
       and runs the DAC unit bench at seven corners in series, about 17.5
       minutes on one core with the bench of the time (plan estimate).
     - high
     - The faults have their own line in the budget, and the lean DAC unit
       bench serves them too.
     - 12
     - The faults' elapsed time in the sign-off report on 2 cores.
     - The block's faults wait for the layout (step 6). The three faults
       of today took 117 s of the integrator's sign-off on 2 cores
       (commit 5f1f292).
   * - 32
     - The oscillator was priced at 13.3 core-minutes on the schematic and
       about 40 once extracted, where the first budget left it 15 minutes
       of the 60 (plan estimate).
     - high
     - The oscillator is priced when its issue is filed, and both blocks
       together stay within 50 minutes on 2 cores.
     - 10.3, 12
     - The elapsed times that ``.ci/run`` prints.
     - Step 8, oscillator. Not covered yet.
   * - 33
     - ``.ci/run`` ran ``make all`` and then ``make test``, whose target
       depended on the phony ``all``, so the build ran twice, and pytest
       ran in one process, so the tests took 12 minutes on 2 cores.
     - low
     - One build, and the tests on two workers.
     - 12
     - The elapsed times that ``.ci/run`` prints.
     - Covered. ``make`` builds once and marks the build, ``make test``
       depends on that mark, and pytest runs on two workers with each
       file on one worker. On a clean clone of commit 5f1f292 under
       ``taskset -c 0,1`` the build took 46 s and the tests 387 s,
       against 730 s at review, 22 s over half of that.
   * - 34
     - The budget form of the settling bench adds 60 fF and 100 fF to a
       netlist that would already hold its wiring once extracted, and costs
       as much as the settling run itself.
     - low
     - The stretch row ``settling_budget`` and its bench leave in the change
       that first judges the extracted block.
     - 12
     - That change's configuration.
     - Step 6, layout. Not covered yet; the row runs on the schematic at
       the lean settings, without the appended periods.
   * - 35
     - Taken from the settling run as it stood, the current would be
       averaged over 22 periods of 95.6 ns on average, resets included,
       so each edge's charge would count at about half its rate (plan
       estimate).
     - low
     - The current is measured only over ordinary 20 MHz periods appended
       to the run, and ``make characterise`` holds it to the separate
       current run within 0.5 %.
     - 12
     - ``make characterise`` at tt and ss_hot.
     - Covered by ``make characterise`` on clean clones of commits
       5f1f292 and 61a32ea: the supply current over ten ordinary periods
       appended to the settling run lies within 0.04 % of the separate
       current run at tt and ss_hot (0.886397 against 0.886544 mA at tt
       on 61a32ea).
   * - 36
     - A random legal draw at review, seed 20261226, gave
       ``mimarray(w=1.105, l=2.935, rows=6, columns=2, groups=((3, "TA",
       "BA"), (4, "TB", "BB"), (5, "TC", "BC")), ring=1)``, whose last
       column's straps sat 1.595 um from their neighbours, 8 m5.2 errors.
       Each strap was centred on its capm's own snapped midpoint, which
       at an odd width lies on 2.5 nm and rounded differently from column
       to column, and where the strap rule sets the pitch (3.2 um) no
       slack is left. A 1 x 6 core at l 3.0 um failed met5.2 at 17 widths
       from 1.005 to 1.195 um.
     - medium
     - The strap's offset in its column is snapped once for the array and
       added to every column's origin. The drawn cell and two more narrow
       arrays of odd width join the edge set.
     - 13
     - ``tests/test_mimarray.py`` (strap, pad and via4 at one offset in
       every column at every width from 1.0 to 2.0 um, and the written
       case ``tests/cases/mimarray/random_draw_20261226.toml``), and DRC
       of the three narrow arrays in ``signoff run
       signoff/primitives.toml``.
     - The construction test passes at all 201 widths, and a probe of the
       generator's met5 over the same sweep found no met5.2 error (17
       widths before). ``signoff run signoff/primitives.toml`` failed DRC
       on all three narrow arrays with the generator of 488df98 and ended
       SIGNOFF PASS on 6123cc3, with the arrays' bench rows (hand value
       and deviation, primitives section 7.4).
