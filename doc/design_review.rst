=============================
calmloop design review record
=============================

1. Method
=========

The plan was reviewed before any circuit was designed. The reviewers had only
the specification and the plan, and each worked concrete cases through it by
reading and by arithmetic with small behavioural loops. No circuit was
simulated in the review. A second review of the plan, again by reading only,
added case R2-1. A third reading of the plan, the first cut's circuits and the
next work, hunting the same kinds of fault with small behavioural loops, added
cases 8 to 13. A fourth reading ran held-out cases on the transistors of the
landed driver (16 DC levels, a -6 dBFS sine with in-band harmonics, and a
70-period timing run under ten solver settings) and added cases 14 to 16 and
20. Each finding below is fixed in the plan or in the circuits, and
each names the bench, printed figure or make target that covers it. Section 3
keeps the repairs that the first cut's own runs called for.

2. Findings
===========

The table below keeps every finding with its failing case, severity and fix.
The last column names the run that covers it and its state in this cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With en low the bridge pulled both outputs to ground. A bench that
       starts the filter at VDD/2 then rings the filter common mode (59 kHz,
       Q near 22, 120 us decay) through the whole run, and the supply power
       in the window moves by -47 to +37 mW, so idle power and efficiency
       measure the bench.
     - high
     - In the en-low state all four bridge switches are off and a weak
       divider holds both outputs at VDD/2. Power is the supply energy less
       the change of energy stored in the external filter, and every
       whole-driver bench prints the filter common-mode excursion.
     - Benches idle and drive (``p_supply_w`` in ``benches/driver_meas.inc``,
       figure ``cm_excursion_mv``): the common-mode excursion is 5.6 mV in
       idle and 2.2 to 7.9 mV in drive over the corners. The en-release
       sweep (``make en-release`` at tt: en after 1, 2 and 5 us) gives
       3.929, 3.936 and 3.726 mW on the first cut, a spread of 0.209 mW
       against 0.2 mW; at 13ab74a, at the settings that place the sample,
       6.429, 6.441 and 6.441 mW, a spread of 0.012 mW, with the common
       mode within 3.2 mV of VDD/2 (design notes, section 3).
   * - 2
     - The quantization-limited SNDR came from one short record. Over ten
       tone placements it is 85.4 to 86.6 dB, 84.5 dB with the 1.3 T
       prefilter of ss_hot and 73.9 dB with 40% duty and a late bridge edge;
       thermal noise then takes it below 85 dB.
     - high
     - A local resonator (g c2 about 2e-4) in the first integrator. The
       bridge is launched by a clock-derived edge a fixed delay after the
       strobe, and the clock duty is held to 45 to 55%. Coefficients are to
       be searched at the real sampling instants over tau, duty, supply and
       tones.
     - Resonator capacitor Cg in sc1 (from ``model/coefficients.py``);
       launch edge lnch in clkgen; strobe-to-bridge delay printed by the
       drive bench as ``strb_bridge_ns`` (21.8 ns at ff_cold to 36.6 ns at
       ss_hot). The model bench and the sweep of
       tau, duty and tones are not built yet (``signoff/pending``).
   * - 3
     - The OTA's thermal noise is sampled on Cs and Cfb, so its in-band
       share is its folded closed-loop noise, about 2.6 times what ``.noise``
       shows up to 20 kHz. The old 7.3 uV total was really about 8.3 uV,
       which leaves 85.1 dB.
     - high
     - Cs = 10 pF (kT/C 4.6 uV) and ota1 scaled to match. The noise estimate
       adds the in-band ``.noise``, the folded wideband part and kT/C.
     - Bench noise prints ``inband_uvrms``, ``folded_uvrms`` and
       ``ktc_uvrms`` apart, with the total ``input_uvrms`` (2.61, 3.19, 4.25
       and 5.92 uVrms at ss_hot).
   * - 4
     - The gain at the load is 3 x 32/33 = 2.91 before the prefilter and
       source load it, and 2.865 at ff_cold, just above the 2.85 floor. A
       fixed 0.42 V input gives 45 to 47 mW, not the 50 mW that the
       efficiency row names.
     - medium
     - Cs/Cfb = 2.94 centres the gain at the load. The drive bench measures
       the gain, sets the input for 50 mW and holds the load power to
       50 +- 0.5 mW.
     - Bench drive: ``gain_vv`` (rows closed_loop_gain_typical and
       closed_loop_gain, 2.941 to 3.107 V/V over the corners with Cs/Cfb of
       51/18 units), ``p_load_mw`` (row drive_load_power). The row misses at
       ff_cold (49.17 mW after a trim run) and is listed in
       ``signoff/pending``.
   * - 5
     - Full scale at 3.0 V needs a modulation index of about 0.9. The second
       integrator then peaks at 2.5 times its nominal swing, beyond the
       folded cascode, and full-scale SNDR falls from 79.7 to 67.6 dB.
     - medium
     - The integrators are scaled for index 0.9 at ss_hot, with the OTA
       swing limits in the model.
     - Scaling in ``model/coefficients.py`` (i1 at 0.3 VDD and i2 at 0.2 VDD
       per unit). The full-scale model runs and the overload recovery are
       not built yet (``signoff/pending``).
   * - 6
     - If clk stops with en high, the comparator is never strobed and the
       latch holds the whole supply across the load (105 mA, 0.35 W at
       ff_cold). With en tied high at power-up the loop runs unbiased for
       up to 30 us.
     - medium
     - A missing-clock detector in clkgen and a bias-ready flag force the
       en-low state.
     - Bench clkgen prints ``stop_detect_ns`` (386 to 668 ns over the
       corners). ``make clock-stop`` runs the whole driver with the clock
       stopped low and high at ff_cold and ss_hot: the bridge is off 382 to
       519 ns after the last edge and the load DC is 4.2 to 5.4 mV after
       10 us (``doc/design_notes.md``, section 3). The power-up with en tied
       high is not run yet and is listed in ``signoff/pending``.
   * - 7
     - Each whole-driver run also simulated the bias settling with en low,
       60 to 80 us instead of 50, so the planned runs alone took 22 to 29
       minutes of CI.
     - medium
     - Whole-driver runs start from the operating point with the bias
       settled and release en after 1 us. CI records each bench's CPU time.
     - CPU times in ``doc/design_notes.md``, section 2. One whole-driver
       run takes about 9 minutes of CPU, 2.3 times the budget; the reason
       is recorded there.
   * - R2-1
     - One RC sample per period does not measure volt-seconds. At ss_hot,
       -6 dBFS, 1 kHz and 5 ns dead time the dead-time error is a 1.5%
       square wave in phase with the load current. A single sample weights
       an edge error by (T/tau) exp(-t/tau) / (1 - exp(-T/tau)), t being
       the time from the edge to the sample, against 1 for the full-period
       levels. With tau = 1.3 T and t = 68 ns that weight is 1.09, so 2 to
       9% of the error reaches the load unshaped (-68 to -56 dBc).
     - high
     - Not fixed in this cut. The feedback must average the bridge output
       over exactly one clock period before Cfb takes it (for example on
       interleaved, reset capacitors), and SNDR must be taken at the load
       in the model, with current-dependent dead time, before sc1 is
       drawn.
     - ``make volt-seconds`` (``model/volt_seconds.py``, behavioural loop)
       confirms the case. With 5 ns of dead time the load gets 47.4 dB at
       tau = T and 50.4 dB at 1.3 T, while the loop's own samples give 89.5
       and 75.9 dB. The best single sampling instant recovers only 69 to
       75 dB, and exact per-period averaging removes the dead-time loss.
       Still open, listed in ``signoff/pending`` as ``volt_second_feedback``.
       The loop model, which must take SNDR at the load, is not built yet.
   * - 8
     - A narrow error pulse at the bridge a time x before the Cfb sample
       reaches the loop with the weight W(x) = (T/tau) exp(-x/tau) /
       (1 - exp(-T/tau)). At the first cut's 65 ns W = 1.13, and 5 ns of
       current-dependent dead time leaves 47 to 50 dB SNDR at the load while
       the loop's own samples give 89 dB.
     - high
     - Cs and Cfb sample on phases of their own (p3, p4) that open about
       0.47 T after the hard bridge edge, and the dead time is cut to the
       2 ns floor. The third measure (timing locked to T, or servoed edges)
       and the SNDR at the load come with the loop model.
     - Bench drive prints ``edge_to_sample_ns`` at every corner; bench
       deadtime prints the gate dead time and the node crossings of each
       edge kind over the load current. The residual at the load in dBc is
       not built yet (``signoff/pending``, ``volt_second_feedback``).
   * - 9
     - The end of p1 follows the falling clock edge, so 45% or 55% duty moves
       the sample by 10 ns; the W = 1 point with Cfb's charge sharing is
       0.458 to 0.480 T, about 2 ns later than first stated.
     - high
     - The sample is timed from the falling edge through a copy of the
       launch RC, so the poly and MIM spread cancel. The duty still moves it.
     - ``make edge-to-sample`` (drive at 45% and 55% duty, ss_hot and
       ff_cold), figures in ``doc/design_notes.md``.
   * - 10
     - Soft edges lag by C VDD / (2 abs(i)) and are only partly soft below
       about 7 mA, so a fixed compensation replica gains little over good
       placement.
     - high
     - No replica is built. The deadtime bench sweeps the load current and
       prints the node crossing of every edge kind for the model.
     - Bench deadtime, ``node_outp_rise_p10ma_ns`` and the rest of the
       table, at every corner.
   * - 11
     - The -92 dBc share of the SNDR budget needs the edge-to-sample
       distance within about 1 ns of the W = 1 point, which the first
       tolerances did not give.
     - high
     - The timing budget states it; each measure records its residual.
     - ``edge_to_sample_ns`` at four corners and both duty ends. The model
       sweep of placement error is not built yet.
   * - 12
     - The deadtime bench cannot measure edge-to-sample, a shorter launch
       path cannot place the edge, and a later Cfb sample changes sc1's
       ports.
     - medium
     - edge-to-sample is measured in the whole driver; the launch path is
       unchanged; the new phases were settled before sc1 was drawn.
     - Bench drive; bench ``cfbsettle`` for the transfer at ss_cold and 55%
       duty.
   * - 13
     - The coefficient search could be counted as an attempt on the sndr
       row, though it moves 83 dB only to 83.3 dB.
     - medium
     - Only measures on the dead-time residual count as attempts.
     - Recorded with the loop model (``signoff/pending``, ``sndr``).
   * - 14
     - With the whole-driver settings (reltol 1e-3, trtol 10, chgtol 1e-13,
       bypass, 5 ns ceiling) the clock rise to Cfb's sample moves from
       103.8 to 109.1 ns between periods at tt, against 107.37 ns in every
       period with tight settings. The settings had been checked on
       averaged gain and power only.
     - high
     - Settings are trusted only after a period-by-period check of the
       sample, lnch and the hard edge against a tight reference (design
       notes, sections 2.8 to 2.10). Every node of the timing chains
       carries 55 fF. Each bridge switch is written as its fingers in
       parallel, so that its body diodes clamp a soft edge as drawn, and
       the whole driver then runs through every corner at reltol 2.5e-4
       and trtol 1; the long benches reach those settings eight periods
       before their window. The check is repeated whenever a timing
       circuit changes.
     - Bench ``sampletime`` and row ``sample_spread`` (0.1 ns) at all
       four corners. Against the tight reference of the same circuit
       every period lies within 0.043 ns at 0.42 V (design notes,
       section 2.10).
   * - 15
     - No transistor run with a signal had been compared with the loop
       model on the same record, so the model's 86 dB was not yet a figure
       of the transistors.
     - high
     - A -6 dBFS sine whose second and third harmonics fall in band runs
       on the transistors and on the model with the same corner's block
       parameters, and one script reduces both to per-period load means.
     - ``make sine`` at tt and ss_hot (design notes, section 3). With
       the settings that place the sample, the transistors at tt lie within
       the model's spread over its seeds (in-band error -79.8 dBc against
       -71.2 to -88.3 dBc). ss_hot stopped at a soft bridge edge with
       those settings; with the switches written per finger the whole
       driver runs through ss_hot, and its sine has not been run yet.
   * - 16
     - The model's gain was 1.1 to 1.3% below the transistors' at every
       corner (agree 0.60 to 0.82% of full scale, all one sign).
     - medium
     - Cfb's plates and switches take 4.116 pF a side from the prefilter at
       tt against the 3.771 pF of Cfb, and late, because the switches
       charge it with a time constant of about 5 ns. The model charges
       that capacitance from a block run at the mean instant of the charge.
     - Bench ``agree`` at every corner (row ``dc_agreement``), aimed at
       0.25% of full scale.
   * - 20
     - After a clock stop, and after en or power-up, the loop ran from the
       first edge while the delay-locked sample was still moving from its
       preset at the fast end, sampling early.
     - medium
     - A lock flag from the clock generator holds the en-low state until
       the sample has had the periods it needs to lock from its preset.
     - Bench ``clkgen`` (run against lock), ``make clock-stop`` with a
       restart at ss_cold and ff_cold, ``make power-up``,
       ``make en-release``.

3. Repairs after the first cut
==============================

The first cut's own runs and its review called for the repairs in the table
below. Each row names the run that covers it; the figures are in
``doc/design_notes.md`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Case
     - Fix
     - Covered by
   * - One whole-driver run took 9 to 14 CPU-minutes against the 4 of the
       budget.
     - Keeper flip-flops in the bridge launch and the clkgen run registers,
       which let the harness run at trtol 10 and chgtol 1e-13 with device
       bypass and a 5 ns ceiling; fingers of the extracted ota1 folded into
       one device; 360 pF with 2.5 ohm damping the modulator supply against
       its 1 nH lead.
     - CPU times in ``doc/design_notes.md``, section 2, against a trtol 2
       reference of the same circuit: 4 min 19 s alone at tt with the
       locked sample, still over the budget and listed in
       ``signoff/pending``.
   * - drive_load_power missed at ff_cold (49.17 mW), and at ss_cold
       (45.43 mW) once the flip-flop ran at the default tolerances.
     - Two causes. The launch flip-flop was stepped over with chgtol 1e-13
       (keeper flip-flops). At ss_cold the plan's coefficients fell into a
       limit cycle with the partly settled p4 transfer (new k1, k2, kp of
       4, 5 and 0.6, a shorter launch delay and ota1 at 20 uA).
     - Row drive_load_power at every corner (``.ci/run`` of ee1db6c:
       49.67 to 50.19 mW); rows loop_k1, loop_k2, loop_kp on the
       capacitors of the netlist.
   * - The en-release spread was 0.209 mW against 0.2 mW.
     - The power follows the number of bridge edges of the idle pattern,
       which depends on the state of the loop when en rises.
     - ``make en-release``: 4.931, 4.820 and 4.795 mW, a spread of
       0.137 mW, with 59, 55 and 54 rising edges in the window (circuit of
       the first repairs, not repeated since).
   * - Power-up with en tied high was not run.
     - Bench powerup.
     - ``make power-up`` at ss_cold and ff_cold (circuit of the first
       repairs, not repeated since).
   * - The crossings of the ranges were run as corners only.
     - ``crossings/crossings.toml`` holds fast and hot at low supply and the
       passives against the transistors; ss_cold comes from the main
       configuration. ota1 fell to 69 dB at the hot crossings once it ran
       at 20 uA, and its degeneration was halved.
     - ``make crossings``; ota1, noise and cfbsettle at the crossings in
       ``doc/integrators.md``, the control blocks in ``doc/control.md``.
   * - The p4 transfer does not settle at the slow corner (15% at ss_cold,
       92.5% with a realistic 0.18 V move at 55% duty).
     - ota1 at 20 uA from a flat reference, with a p4 window 12 ns longer.
     - Bench cfbsettle, ``make cfb-settle``: 1.09% at ss_cold and 3.24% at
       ss_hot with 55% duty.
   * - The clock duty moves the Cs and Cfb sample by plus and minus 10 ns,
       and the loop model reads 70 to 77 dB at 45% and 55% duty.
     - Measure 3 of the timing plan, chosen on the loop model (design
       notes, section 1.1): a delay-locked ramp pair in clkgen times the
       sample a fixed fraction of T after each clock rise, and a copy of
       the launch RC adds a part that follows the prefilter's tau.
     - ``make model-measures``; rows sndr (85.97 dB at ss_hot),
       sample_duty_spread and sample_lock. In the whole driver the sample
       falls 0.6 to 2.6 ns earlier than in the model bench's run, listed in
       ``signoff/pending``.
