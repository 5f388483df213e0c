# calmloop design notes

## 1. Design failures

Each failure met while designing is kept here with its cause and fix, by block.

### 1.1 Loop

**Starting coefficients lose margin at tau = 1.3 T.** With the coefficients of the plan (c2 = 0.25, kd 2.2, k1 4.8, k2 8.5, kp 0.9, and c1 = 0.267 from 18 and 225 units) the behavioural loop of `model/coefficients.py` gives 88.0, 89.5 and 75.9 dB at -6 dBFS for tau of 0.76, 1.0 and 1.3 T on one 2^16-point record. At 1.3 T the integrator states grow about seven times (i2 peak 1.12 against 0.15). A coarse search over k1, k2 and kp on 2^15 points moved the worst case over the three taus between 82.9 and 87.6 dB with the tone placement, so one record does not decide it. The first cut keeps the plan's coefficients. The coefficient search at the real sampling instants over many tones belongs to the loop model, which is listed in `signoff/pending`.

**Gain at the load was 3.9% high.** With Cs/Cfb = 50/17 units (2.94), the drive bench at tt gave 3.116 V/V at the load against the 3.00 aimed at. The prefilter droop 1/(1 + R Cfb fs) and the filter resistance do not cancel the ratio as the plan reckoned, and the 2.85 to 3.15 row left only 1% of room for the rise of R at ss_hot. Cs and Cfb are now 51 and 18 units (2.833), which moves the gain by 2.833/2.941 to about 3.00 at tt. The noise and offset benches carry the same unit counts.

**The load power of the second drive run missed 50 +- 0.5 mW.** With plain 128-period averages the gain read from the first run and the power of the second run differed by 1 to 2%, and the second run gave 49.4 mW at tt and 50.9 mW at ss_hot. The window ends fall on the ripple current of the 90 uH inductors (L di/dt averaged over 25 us is about 1% of 1.26 V) and on the loop's state, and a plain 128-period average of the behavioural bit stream is off by 2.1% (one sigma). The gain and the steady load power now come from Hann-weighted averages over the same window (0.02% on the behavioural loop), while efficiency keeps load and supply energy over the plain window so that they balance exactly.

**The gain depends on the level.** Even with the weighting, the gain moved by 0.3 to 0.55% between the first and second runs (0.42 V and about 0.43 V), so one extrapolation cannot land within 1% of 50 mW. A third run trims the input from a power law through the last two runs whenever the second misses. At ff_cold the first cut read 2.941, 2.957 and 2.928 V/V at 0.4200, 0.4300 and 0.4284 V, a 1% jump for a 0.4% step of input, and the trim run gave 49.17 mW.

Idle tones were tested first. The behavioural loop of `model/coefficients.py`, with the differential external filter and the same Hann window over periods 128 to 256, gives 2.9088 to 2.9108 V/V for 41 inputs from 0.415 to 0.435 V at 3.6 V, including the three above. Tones move its window average by 0.03% at most, so they do not explain the jump. The transistors were then run at ff_cold with the window moved. A plain ngspice copy of the whole driver with the new clock phases, at 0.4300 V for 384 periods and with the first cut's solver settings, read -0.935 V/V over the standard window and 1.62 V/V over periods 256 to 384, so the loop itself was failing there, not the window. Saving the launch flip-flop showed why. With chgtol = 1e-13 the charge on its nodes of a few femtofarads is below the truncation tolerance, the simulator stepped over the lnch edge in one 0.8 ns step, and the flip-flop took the wrong value. The first cut's circuit did that in 2 of 54 periods at ff_cold, the circuit with the new clock phases in every second period. With chgtol = 1e-14 (the simulator's default) no period of 23 to 30 missed at ff_cold, with trtol 7 or 10 and with or without device bypass. trtol 20 or chgtol 3e-14 missed 9 to 10 periods of 29, and gear integration or xmu = 0.3 did not help. The harness now keeps the simulator's defaults (section 2.2), and at ff_cold the second run lands at 50.05 mW.

The third run first trimmed the input from a power law through the last two runs. At ss_cold the power barely moved between them and the law asked for 6.6 kV, which stopped the run at its operating point; the trim now takes the gain of the last run alone. With it the CI run lands at 50.12, 49.89 and 50.05 mW at tt, ss_hot and ff_cold, but at ss_cold the gain read 3.055, 3.079 and 2.932 V/V at 0.420, 0.414 and 0.411 V and the third run gave 45.43 mW. A 5% step for 0.8% of input is far beyond the loop's linear errors and points to wrong bits. A plain ngspice copy of the whole driver at ss_cold and 0.411 V with the defaults (schematic ota1 and sc1, 256 periods) showed the flip-flop missing only 2 periods of 250, but a gain of 2.03 V/V. Its integrator outputs showed why: the loop had fallen into a limit cycle of about 20 clock periods, in which the bridge stays at one rail for 8 to 14 periods, i1 ramps by 0.12 V a period between +0.8 and -0.9 V and i2 swings by plus and minus 0.6 V. The comparator followed its weights in every period, so the fault lay in the loop, not in a block.

**The plan's coefficients cycle at the slow corners.** The behavioural loop of `model/coefficients.py` was given the sampling instants of the Cs and Cfb phases and the part alpha of the p4 transfer that the comparator sees, and released from a prefilter charged to the low rail, as after en. With the plan's k1 = 4.8, k2 = 8.5 and kp = 0.9 it fell into the same cycle at tau = 1.26 T (the prefilter at ss_cold) with alpha = 0.75 to 0.85, the settling that `cfbsettle` gave at ss_cold, and even with alpha = 1 it cycled at 0.8 to 0.9 of full scale from tau = 1.0 T. The modulation index of 0.9 had never been run. A search over k1, k2 and kp (4 to 13, 4 to 14 and 0.6 to 2.4, with g of 4e-4 to 1.2e-3) kept the sets that settle after an en release at 0.3 to 0.9 of full scale for tau of 0.76 T (alpha 1), 1.0 T (0.95), 1.33 T (0.95), 1.26 T (0.7) and 1.45 T (0.85), and took the one with the best mean SNDR of four tones at -6 dBFS at four of those points: k1 = 4, k2 = 5 and kp = 0.6, with kd = 2.2 and g = 8e-4 kept. On one 2^16-point record of the loop's own bits (`make coefficients`) it gives 84.1, 87.1 and 85.8 dB at tau of 0.76, 1.0 and 1.3 T, against 86.5, 88.9 and 89.2 dB for the plan's set, so the margin costs 2 to 3.4 dB of quantization noise. The summing caps of ffcomp now hold Cx : C1 : C2 : Cp = 6.6 : 13.33 : 25 : 0.6 with C1 kept at 889 fF. The coefficient search at the real sampling instants with all the block parameters belongs to the loop model.

**The p4 window was short.** The launch delay of 20 to 23 ns was four times what the comparator needs (1.2 to 2.1 ns to decide). It is now 8.8 ns at tt and 11.1 ns at ss_cold (100 um of poly into 0.22 pF), and the copy that times the sample went from 195 to 86 um, so the sample stays 0.47 T after the hard edge while p4 starts about 12 ns earlier. With both changes the drive bench at ss_cold lands at 50.03 mW in two runs, with 3.107 and 3.108 V/V at 0.420 and 0.407 V (`signoff sim ... drive --corner ss_cold`, 19 min 25 s of wall time).

**One prefilter sample does not measure volt-seconds.** `model/volt_seconds.py` runs the behavioural loop with the bridge edge late by the dead time on the side that the load current holds (rising edges for current out of the bridge, falling edges for current into it). It takes SNDR at the load from the volt-seconds of each period. At -6 dBFS, 1 kHz and 5 ns of dead time, with the edge 30 ns into the period and the Cfb sample at 95 ns, the loop keeps 89.5 dB on its own samples, but the load gets 47.4 dB at tau = T and 50.4 dB at tau = 1.3 T. Moving the sample to the best single instant (0.62 T, 0.47 T after the edge) recovers only 69 to 75 dB over tau of 0.76 to 1.3 T. Feeding back the exact average of each period (boxcar) gives 82.3 dB with dead time against 81.0 dB without, so the dead-time loss disappears, but the coefficients were never searched for that feedback. The fix needs a feedback path that averages the bridge output over exactly one period. It is listed in `signoff/pending` as `volt_second_feedback`.

**SNDR at the load: three recorded attempts on the sndr row.** The row asks for 85 dB at ss_hot at the load, at -6 dBFS and 1 kHz, from the loop model with block parameters.

1. Cfb's own sampling edge. One prefilter sample a period weights an edge error by W(x), and the first cut sampled 65 ns after the hard edge (W = 1.13), which left 47 to 50 dB at the load. Cs and Cfb now sample on p3 until about 0.47 T after the hard edge. At ss_hot the sample fell 90.0 ns after the hard edge and the model gave 81.83 dB, with a dead-time residual of -83.7 dBc and 86.40 dB with fixed edges (`signoff sim signoff/calmloop.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2` at 5c9162a, ota1 and sc1 extracted).
2. The shortest dead time (2.15 to 3.92 ns) and the sample placed from the measured edges. A sweep of the sample in 1 ns steps (`make model-measures`, block parameters of the run above, as then recorded in `tests/cases/model_corner_*.json`; the files hold the model run at 13ab74a since) put the best instant 93.0 ns after the hard edge at ss_hot, 3 ns after the one built: 86.24 dB there (-98.2 dBc), 86.06 and 84.60 dB at -1 and +1 ns, 83.98 and 82.18 dB at plus and minus 2 ns, 76.5 and 75.4 dB at plus and minus 6 ns. The row needs the sample within -1.5 and +0.8 ns of its best point. The best instant moves by 5.2 ns of launch-to-sample over the corners, and the clock duty alone moved the sample built by plus and minus 10 ns, which gave 70.1 and 74.4 dB at 45% and 55% duty at ss_hot (73.7 and 72.4 dB at tt).
3. Measure 3, chosen on the model. (a) The sample at one fraction of T after lnch gave 86.27 dB at ss_hot at 0.5075 T but 84.50 dB with +1 ns of lock error, and 81.3 dB at tt and 78.4 dB at ff_cold; no single fraction serves every corner, because the best instant follows the prefilter's tau and the bridge's own delay. (b) Every bridge edge servoed to one delay gave 86.1 to 86.9 dB at ss_hot at 45 to 55% duty, but only with 0.2 ns rms per edge and under 0.1 ns of error correlated with the dead time (84.9 dB at 0.25 ns). A fit of the best instant over the four corners gave 86.9 ns + 0.045 tau after lnch, within 0.32 ns at every corner, and the model with that timing gave 85.95, 86.54, 87.01 and 82.98 dB at tt, ss_hot, ss_cold and ff_cold (84.90 dB at ss_hot with 1 ns early). That timing was built: a delay-locked ramp pair in clkgen fires a fixed fraction of T after each clock rise, whatever the duty, and a 158 um copy of the launch RC (poly into MIM, as the prefilter) adds the tau part. On the schematic the sample falls within 0.27 ns of that target at four corners and three duties and locks in 4 to 9 periods, and the model bench reads 85.97 dB at ss_hot (residual -96.8 dBc), 85.77 at tt, 86.75 at ss_cold and 83.02 at ff_cold. ff_cold stays at 83.0 dB even with fixed edges, because the quantization share of a 0.75 T prefilter decides there. It is not a row of the specification and is recorded as open.

**The locked sample, first cut.** With a 9.5 um sample capacitor and 190 um of delay poly, the sample fell 102.8, 106.7 and 99.8 ns after lnch at tt, ss_hot and ff_cold against 95.8, 98.5 and 93.5 ns, and the corners spread 1.9 ns too wide. The poly is now 158 um and the sample capacitor a 9.285 um square. The phase detector is proportional only when the lock ramp fires early, and from the slow side the loop gains one pulse width of charge a period, which would take hundreds of periods. The control node is therefore preset to the fast end while the clock is absent, and lock takes 4 to 9 periods. The clkgen bench first checked p3 and p4 from the clock fall, which counted missing edges once p3 could end before the fall at 55% duty; the check is now anchored on consecutive rising edges. The two threshold inverters, driven by ramps of about 18 mV/ns, draw about 20 uA through each crossing; longer inverters would cut it but move the sample by about 9 ns, and are left for a later cut.

**The loop model read the gain at the load 1.0 to 1.4% low.** The agreement bench put the transistors 11 to 20 mV above the model at plus and minus 0.5 of full scale at every corner. The gain at the load is Cs/Cfb times 32/33 over the prefilter's droop H, and H follows the charge that the Cfb plates take from the prefilter in each p3. The model took that charge as Cfb alone at the rise of p3. A first integrator with its clock generator, x held at +0.4 V and the prefilter nodes held by stiff sources at 51/18 times that (extracted ota1 and sc1), drew 4.116 pF a side at tt and 4.612 pF at ss_hot against the 3.771 and 4.261 pF of Cfb read from the netlist. The other 0.35 pF is the parasitic capacitance of the fa and fb plates and their switches (96 to 154 fF to ground, 41 fF between the plates and 108 fF to the sb plate in the extraction). The charge also arrives late, because p3d follows p3 and the switches (about 1.1 kohm at ss_hot) charge 4.6 pF with a time constant of about 5 ns. Its mean instant lay 7.4 ns after the rise of p3 at tt (17.02 ns from the clock rise) and 11.1 ns at ss_hot (24.15 ns). In the model, the added capacitance alone raised the gain by 0.9% at ss_hot and the later instant by another 0.5%. The model now charges Cl from that block run at its mean instant t_fb (`model/bench.py`, feedback run). With the whole-driver runs of the agreement deck on the tree of c49d050, and the model from the block runs of `signoff sim signoff/calmloop.toml model --corner tt` and `--corner ss_hot`, the errors at -0.5, 0 and +0.5 of full scale read -0.275, -0.044 and -0.185% at tt (-0.73% at +0.5 before) and -0.091, 0.013 and -0.127% at ss_hot (-0.82% before). The odd part agrees within 1.1 mV at tt and 0.4 mV at ss_hot. What remains at tt is an even part of 5.5 mV in the transistor runs at plus and minus 0.5 (1.2 mV at zero input), which tight solver settings take below 0.6 mV. ss_cold and ff_cold were not run. On the model bench, sndr_db at ss_hot fell from 85.97 to 85.44 dB (residual -91.8 dBc against -96.8), because the point at which the loop returns an edge error in full moved about 1 ns later. The same records with the sample 1 ns later read 86.62 dB. In the circuit the Cfb sample also lags the prefilter node by the switch's time constant of about 5 ns at ss_hot, and the model does not hold that lag.

### 1.2 Sampling instant and charge transfer

1. Cfb first got its own phases alone: it sampled on p3 until about 0.47 T after the hard bridge edge and moved its charge on p4, the rest of p2, while Cs kept p1 and p2. At ss_cold with 55% clock duty p4 is only 50 ns long, and a bench of the first integrator driven by the clock generator (`cfbsettle`) showed a fifth of Cfb's charge still missing when p4 opened, against a fully settled Cs. The driver's gain Cs/Cfb would then have moved with corner and duty. Cs now samples and transfers on the same p3 and p4, so the OTA settles only the difference of the two charges and the gain ratio holds whatever the settling.
2. The transfer still does not settle at the slow corner. The OTA's closed loop in p4 has a time constant of 10.2 ns at tt and 16.4 ns at ss_cold on the schematic, and the first move of i1 is a kick the wrong way through Ci1. With 2.7 V of prefilter step the part of the move in p4 still missing when p4 opens is 0.8% at tt and 50% duty and 22.6% at ss_cold and 55% duty. The lost charge scales the first integrator's coefficient and is not a gain error. It is listed in `signoff/pending` for the loop model, which takes the settling as a parameter. A faster ota1 or a sampling instant locked to the launch edge (measure 3 of the timing plan) would shorten or remove it.
3. Between the fall of the clock and the opening of p3, the summing nodes carry neither Cs nor Cfb. With less feedback capacitance the loop is faster there and its phase margin at tt was 64.6 degrees against 65.8 in p1. The `ota1_ac` bench now holds a third copy in that state, and `pm_deg` is the worst of the three.
4. The sample delay first copied the launch RC exactly (209 um of poly into 0.22 pF), which put the sample 91 to 93 ns after the hard edge at tt with the first bridge. The shorter dead time moves the hard edge earlier, and at 93 to 95 ns the resistor went to 195 um.

5. The `cfbsettle` bench first flipped only the prefilter sources, and the prefilter's own RC left i1 a move of 37 mV a period, a fifth of what the loop makes. With the input flipped by 0.8 V as well, so that the Cs and Cfb charges add (a move of 0.17 to 0.21 V), the part missing when p4 opened was 55% and 92.5% at ss_cold with 50% and 55% duty, and 9% and 27% at ss_hot: ota1 slewed, and the comparator saw almost nothing of the move at ss_cold. The loop model read the same (alpha 0.47 at ss_cold). ota1 now takes 20 uA from the bias block instead of 10 uA (two output units), which gave 2.8% and 2.4% at ss_cold and ss_hot with 55% duty; 15 uA gave 23.8% and 6.1%. The OTA benches (`ota1_ac`, `noise`, `offset`) now bias each ota1 from a bias block instead of an ideal 10 uA, so that they see each corner's own current.
6. With the constant-gm reference, 20 uA at tt became 33 to 36 uA at 85 C with low poly resistance, where ota1's DC gain fell to 58 to 60 dB and its phase margin to 59.9 degrees. The reference was replaced by one with a flat current (section 1.5, item 11), and ota1 now reads 69.0 to 88.3 dB and 64.2 to 66.4 degrees over the four corners and three crossings. With it the p4 transfer leaves 1.21% at ss_cold and 3.54% at ss_hot with 55% duty.

### 1.3 Integrators

1. The in-band noise was 5.5 uVrms at tt, 76% of it the flicker of the NMOS sinks, because a folded cascode passes the sink current noise straight to the output. Degenerating every current source with poly units and enlarging the sinks brought the in-band part to 2.4 uVrms. At ss_hot the pair now gives 56% of the in-band noise and the sinks 33%.
2. Longer sinks (8 um) for flicker cut the p1 phase margin of ota1 to 55 degrees through the drain capacitance at the folding node. The sinks went back to 4 um, where the degeneration still holds their flicker down, and Cr grew to 0.5 pF, which loads only p1. The margin came back to 64 to 66 degrees over the corners.
3. The first loop-gain runs used 1 Tohm DC paths. The summing nodes sat at 0.3 V and the outputs at the rail, because the off switches leak about 1e-11 S under the simulator's gmin. The paths are now 1 Gohm.
4. The CMFB DC path was first shifted by cmref - vcm instead of vcm - cmref, which left the output common mode at 2.2 V. The sign of the source was corrected.
5. With voltage injection alone, the p1 UGF of ota1 read 182 MHz instead of 91 MHz and the phase margin 130 degrees instead of 66. Both injections are now used.
6. ngspice numbered the AC plots from ac2, so a fixed plot name failed, and `meas` does not see vectors made with `let`. The benches keep the plot name from `$curplot` and find the 0 dB crossing with their own loop.
7. `.noise` totals are rms unless `sqrnoise` is set, and the first kT/C figure read 923 uVrms. The noise bench sets `sqrnoise`.
8. A single pfet wider than 1010 um has no model bin in the kit and stops the run ("could not find a valid modelname"). The pair of ota1 is 1000 um.
9. In `offset`, `meas ... find v(a,b)` fails, so each side is measured on its own.
10. The first reset shorted the two outputs together and left the output common mode to the CMFB. Released after two periods from a cold start at ss_cold, Ci kept the wrong common-mode charge, the summing nodes came out near 1.6 V instead of 1.0 V and the tail went into triode, with the output common mode 200 mV low. Reset now holds the outputs at vcm and `cmc` at `cmref` as well, and the summing nodes settle within 10 mV of vcmi.

11. With the new Cs and Cfb phases in the loop-gain bench, the extracted ota1 read a phase margin 360 degrees too high, because the unwrapped phase of the loop started a turn away at 1 Hz. The crossing phase is now brought into (-360, 0] before it becomes a margin, and the bench lines are shared by `ota1_ac` and `ota2_ac` in `benches/loopgain.inc`. A test of them with a known two-pole loop also showed that a missing break printed the search's start value of 1000 dB as the DC gain; a copy whose gain cannot be computed now reads -1.
12. Magic extracts every finger as a transistor of its own, so the extracted ota1 had 206 transistors against 19, and an `idle` run took 10 min 7 s against 9 min 22 s. `layout/fold_fingers.py` folds the fingers that share gate, bulk, length and channel nets into one device with their widths, junction areas and perimeters summed per net, and `make layout` writes that netlist beside Magic's. The main configuration simulates it (`extracted`), and sign-off matches it against the schematic. The analog configurations of ota1 and sc1 keep Magic's own netlist.
13. Ci1 of 225 units a side would have made the sc1 array 450 units larger. It is one 75.35 by 300 um plate a side (45.35 pF), since it sets only a loop coefficient. Its bottom plate adds 387 fF from i1 to ground against the 50 fF wire estimate, which slows the p4 settling at tt from 10.2 to 12.3 ns (`cfbsettle`, extracted sc1).
14. ota1 was sized for 10 uA at ib and then fed 20 uA (section 1.2, item 5). Its poly degeneration dropped 0.30 and 0.41 V instead of 0.15 and 0.20 V, and the two cascode gate diodes (xmb4, xmb5) at twice their current moved the folding nodes from 0.6 to 1.0 V. ota1_ac read 69.0 dB at ff, 85 C, 3.0 V with low R and C and 69.8 dB at ss, 85 C, 3.0 V with low R and C, and the block bench of the ota1 configuration, fed a fixed 20 uA, read 52.6 dB at ss_hot. Every unit now has half its resistance (14.78 and 20.93 um, from the kit's head and body model, with the same counts), and the diodes are 2.3/4 and 5/4 um. ota1_ac reads 75.8 to 87.1 dB and 63.7 to 65.6 degrees over the four corners and the three crossings, extracted. The in-band noise rose by 0.1 to 0.2 uVrms (6.06 uVrms at ss_hot).
15. Wider sinks (240 and 336 um) gained 2 and 3 dB at the hot crossings, but their capacitance at the folding node cost 2.5 to 3.5 degrees of phase margin in the sampling phase (59.3 degrees at ss_cold on the schematic), so they were not kept. The gain margin at the two hot crossings at 3.0 V is 0.8 dB.
16. The block bench of the ota1 configuration now takes ib from a bias block, as the driver does (19.98, 17.48 and 23.25 uA at tt, ss_hot and ff_cold), and reads 80.0 dB at ss_hot. In a schematic operating point ota1 keeps 72 dB at 1.2 V of differential output at tt and ss_cold, but 51 dB at ss_hot and 45 dB at ff, 85 C, 3.0 V, where the p cascodes leave saturation. The swing run of the integrator document predates this sizing and has not been repeated.

### 1.4 Bridge and prefilter

1. The 5 V devices are binned up to 1010 um of width. Without `ngbehavior=hsa` the kit's models find no bin for a 2400 um device even with fingers. Sign-off sets it, and plain ngspice runs need the same line in `.spiceinit`.
2. The first driver sensed the opposite gate directly and gave only 1.6 to 2.4 ns of dead time at tt. The dead time was moved into weak long-channel turn-on stacks in the sensing stage, which needs no extra delay chain.
3. The 1 nH supply leads rang against the few tens of femtofarads of the logic, and each `lnch` edge cost hundreds of time points. A decoupling capacitor with a series resistor near sqrt(L/C) on each supply removed the ringing.
4. The first cut took 97 s for 53 periods, with a maximum step of 0.2 ns, three flip-flops and separate sense delay chains. A 5 ns maximum step, one flip-flop with the enable taken from `run`, and the delay folded into the sensing stage brought it to 16 s.
5. In the bench, `min` and `max` with three arguments are not available in the control language, and a failed `meas` keeps the old value. Comparisons replace them, every measured value starts from a sentinel that is checked, and no figure is printed when any check fails.
6. The supply energy at idle depended on the energy exchanged with the external filter, which is far from steady state in a short run. The loss is taken instead as the supply energy less the energy delivered at the outputs.
7. A first shoot-through check compared unsigned channel currents and flagged the reverse channel conduction during commutation as overlap. Signed by the terminal voltages, the overlap is below 0.16 mA.

8. The long-channel turn-on stacks (1/1.7 um p, 1/5 um n) made the dead time follow mobility: they slowed 2.5 times from ff_cold to ss_hot, against 1.6 times for the taper, and gave 3.38 to 7.21 ns. Short-channel stacks, with the last taper stage setting the dead time, give 2.15 to 3.92 ns over the corners and the crossings.
9. A weaker last taper stage added dead time but also spread it with the load current: with a 30 um low-side p the soft and hard edges at ss_hot lay 0.94 ns apart. The last stage stays at 32 um, and part of the delay moved into the sensing threshold (a 12 um p on the other gate).
10. Delay added early in the taper cost 3 to 6 times more at ss_hot than at ff_cold, because slow edges compound, so none was added there.
11. At plus and minus 40 mA the current sweep stalled ngspice at ss_hot with reltol 1e-4: soft edges drive the node about 1.2 V past the rail into the body diodes and kick the gates past vddp. The sweep runs at reltol 1e-3 and then resets for the main run; its node crossings lie within 50 ps of a run with 20 ps steps.
12. In the control language, `compose` read a list such as `40e-3 -2e-3` as a subtraction, so negative values need parentheses, and vectors made after a second `tran` belong to that run's plot, so results are carried in the const plot.

13. The launch flip-flop and the two run flip-flops held their state through clocked feedback gates. When the simulator crossed lnch in one step with chgtol 1e-13, the slave's hold path fought the master through the slave's input gate and the pair kept its old decision (26 of 38 periods at ff_cold, trtol 20). Each latch now holds its node with a weak keeper (0.42/2 um in the bridge, 1/4 um in clkgen), which misses no period at trtol 10 and chgtol 1e-13 at ss_cold and ff_cold, and the clock generator has 250 transistors instead of 266. The launch-to-output delay is 3.88 ns against 3.91 ns.
14. With tight tolerances the whole driver stopped on a time step too small at a soft bridge edge at ss_hot, whatever the setting (section 2.9). The kit's 5 V models put a body network of fixed 50 ohm resistors (rbodymod 1, rbdb, rbsb, rbpb, rbpd and rbps all 50 ohm, not scaled with width) behind every device, so a 152-finger switch written as one device sees its drain diode through about 25 ohm. In an operating-point run at ss and 85 C, with the gate, source and body at 3 V and the drain 1 V above them, a 7600 um p switch conducted 22.5 mA written as one device with nf 152 and 214 mA written as 152 one-finger devices in parallel (m 152); at 1.5 V, 193 mA against 2.06 A. So at a soft edge the inductor current drove the node 1.5 to 1.8 V past the rail into the reverse channel. Each switch is now written as its 50 um fingers in parallel, with each finger's share of the junctions, as the drawn switch with a body tie in every finger conducts. In the deadtime bench (`signoff sim` on the working tree, against the CI run of 3336007) the on-resistance is unchanged (0.887 ohm p and 0.908 ohm n at tt), the smallest dead time reads 2.558, 3.204, 2.296 and 2.155 ns at tt, ss_hot, ss_cold and ff_cold (was 2.463, 2.897, 2.314 and 2.149) and the largest 3.22, 3.89, 3.221 and 2.745 ns (was 3.22, 3.912, 3.236 and 2.761), and the whole driver runs through ss_hot at the tight settings (section 2.10).

### 1.5 Bias, clock generator and comparator

1. The first ready flag rose while the supply ramp was still at 1.6 V, when the reference was at 58% of its final current. The current comparator trips near 30% of the final current and the core is headroom-limited below about 2.3 V. A 3.5 pF delay cap, charged by a quarter-size copy of the reference current, now holds rdy low for about 3 us after the trip.
2. The first comparator trip point sat 7 mV off zero in a nominal run and moved with the previous decision. The NAND latch loaded op and on with a gate capacitance that depends on the latch state, so each decision biased the next. Matched inverters now isolate op and on from a NOR latch, and the ready-for-reset gate moved behind them. The nominal trip point is now within 0.25 mV of zero with no measurable hysteresis.
3. The clock generator bench ran for about 10 minutes at tt. The phase drivers pulled 10 mA edges through the 1 nH supply model with nothing but device capacitance on the local rail, and the ringing forced tiny time steps. A 20 pF local MIM decoupling cap in `clkgen` keeps the rail quiet and cut the run to about 3 minutes.
4. With a 0.25 pF timing cap the missing-clock detector fired 258 ns after the last edge at tt, short of the intended centre. The cap was raised to 0.46 pF, which gives 455 ns at tt and 387 ns at ff_cold.
5. The summing network floats between p2 and the reset, so the comparator's evaluation and reset kicks move its common mode by about 300 mV, and that charge lands on vcm at the next reset. With a strobe held to the end of p1 the two kicks were 90 ns apart and vcm carried a 12 mV step for most of the period. The strobe now ends when lnch rises, about 20 ns after it starts, while the caps are still in reset, so the two opposite steps on vcm are about 10 ns apart.
6. Checks in the control section first compared values with `>` inside `let`, which ngspice reads as output redirection, so every decision counted as an error. The benches use `gt` and `lt` throughout.
7. A strobe search window ran into the clock stopped high, where strb stays high until the detector stops the loop, and the failed measure voided the run. That edge is now excluded from the strobe-width search, and the stop itself is checked by the idle-line measure.
8. The launch delay was first set by the 10 uA bias current charging a cap. The constant-gm current falls to 6.3 uA at ss_cold (high poly resistance and cold mobility), which stretched strb to lnch to 32 ns against 18 ns at ff_cold. A 140 kohm poly resistor into 0.22 pF now sets it, switched so that it draws no static current, and the spread is 20 to 23 ns from tt to ss_cold.
9. The 20 pF local decoupling of the clock generator and the 1 nH supply lead rang near 1 GHz after every phase edge, which held about a third of the time points of a whole-driver run. A series resistor on that capacitor removed the ringing but left the logic without a stiff supply at those frequencies. The 20 pF now stays direct, and a 60 pF MIM with 7.5 ohm in series damps the tank (45 periods in 61 s against 76 s without it, at tt).
10. The clock generator bench first counted two missing Cs and Cfb edges, from the periods that the clock stops in. Only falling clock edges with a rising edge after them are now taken for the p3 and p4 checks.

11. The constant-gm reference gave 12.3 to 35.7 uA for a 20 uA output over the corners and crossings. A threshold-referenced source would not do much better here, because the kit's res_high_po has a positive temperature coefficient and a sheet spread of plus and minus 13.8%, and the crossings pair slow transistors with low resistance. The reference is now a bandgap-type core (a 1:8 pair of 5 V pnp devices and a poly string for Veb, cascoded pfets), whose voltage is flat within 0.5% from -20 to 85 C, so the current follows the poly alone: 17.5 to 23.3 uA at the seven conditions, -12.7% to +16.4% of tt. Its second string is 15% shorter than the first, because with equal strings the core stalled at a low current at ss_cold.
12. The missing-clock detector runs on 1 uA mirrored from the reference. With the flat reference it fires 334 to 577 ns after the last edge, within the four periods (781 ns), but at ff_cold (362 ns) and at ff, 85 C, 3.0 V with low R and C (334 ns) it fires before two periods; the old reference gave 386 and 246 ns there. A 0.54 pF timing cap would centre it; it is recorded here, not changed.
13. With the keeper flip-flops and trtol 10, a 45-period profile of the idle deck at tt still took 6.5 Newton iterations for each accepted time point, and 22% of the points were rejected for truncation error. Replacing the 1 nH lead of the modulator supply by a resistor cut the iterations by 16%: the lead against the 80 pF of damped decoupling peaked at 6.3 ohm near 0.7 GHz, and every phase edge rang it. The damper of the clock generator is now 360 pF with 2.5 ohm (three 100/1 um poly units in parallel), which holds the supply under 2.5 ohm from 300 MHz up and cuts the iterations by 13%. The 360 pF is a 424 um square of MIM, which may sit over the logic.
14. The first lock flag was a four-bit ripple counter of the clock generator's keeper flip-flops, which raised lock after ten falling clock edges. It added 86 transistors to the 274 of the clock generator, and an idle run at tt took 350.5 s of CPU against 286.3 s without it, the two run side by side, with 1% more Newton iterations. Every transistor costs its model evaluation in every iteration whether it switches or not. The flag is now a switched-capacitor period counter, and the same pair of runs with its first eight transistors took 253.9 s against 264.1 s, less than before because the loop now runs about 1.2 us less of the 51 us. The two presets of item 17 were added after that pair and were not timed.
15. With the flag, the clkgen bench's 13 periods at 50% duty ended one or two periods after run rose, and its supply-current window (1.4 to 3.0 us) lay mostly before run, so idd_ua read 416 uA at ss_hot against 551 uA. The 50% section is now 18 periods long and the window runs from the period after run rises to its end.
16. In the whole driver the lock count against the 13th firing after the return read 12 periods at ss_cold and ff_cold, after run. The running loop moves the sample of the whole driver by -2.4 to +0.2 ns from its value before run (the open sample_timing_agreement item), so that count measures the shift, not the lock. The clock-stop bench prints it, and beside it the step of the firing between the two periods before run, which shows whether the loop had settled from its preset.
17. In the power-up runs with the first flag, lock followed the supply from the start (it passed half the final supply at 5.0 us at ss_cold and ff_cold), and run rose 190 ns (ss_cold) and 70 ns (ff_cold) after rdy with the sample firing 10.9 and 7.9 ns after the clock rise, against 89.9 and 87.8 ns at the end of the runs. The bucket starts empty at zero supply, and the clock runs through the supply ramp, so the missing-clock detector never presets the bucket and releases the preset of ctl before the bias is ready. rdy low now presets the bucket and ctl through two more 1/0.5 um pfets in the flag's section, so the count and the loop start again from the preset when rdy rises.

### 1.6 Longer-run benches

1. ngspice's SIN source holds VO + VA sin(phase) before its delay, so a 90 degree phase at 1 Hz made no step for the burst. A damping of 5e7/s now takes it from VO + VA to VO after the delay.
2. signoff's check of `--at` names read only the first word after an equals sign, so `tburst` in `.param xdelay = {ten + tburst}` was not seen. The expression is written without spaces.
3. A 1% band on the raw load never closed, because of the shaped noise at half scale (see section 3). The band applies to a 21-period centred mean.
4. The datasheet generator rejected a valid report: signoff prints the worst value to 7 digits and the range to 5, so 2.83098 fell below the printed 2.831. The check allows 1e-4 of the range.
5. The efficiency sweep stopped on a normal exit, because `signoff sim` exits 1 when the idle row misses, as it must at every level but zero. The script accepts status 0 or 1 and requires every run's figures.

## 2. CPU times

Every ngspice run uses one thread. CPU times are user time on this machine (8 cores, AMD EPYC). "Alone" means no other simulation ran beside it; the others had four to seven beside them, which costs up to a third more.

### 2.1 Where the time goes

A plain ngspice copy of the first cut's idle deck at tt, run for 1 us and 40 periods, took 79 s with 296 time points a period at about 4 Newton iterations each. The points gather at the clock edges: 127 from 0 to 35 ns after the rising edge (p2 to p1, strobe, comparator, launch and bridge) and 97 from 95 to 125 ns (p1 to p2 and the start of the transfer). 64 a period were steps at the 2 ns ceiling in the quiet parts. Variants of the same 45 periods gave the times below.

| Variant of the 45-period profile | CPU (s) | points |
|---|---|---|
| first cut as it was | 79 | 16 296 |
| 1 nH supply leads replaced by 1 mohm | 38 | 8 653 |
| 15 ohm in series with the clock generator's 20 pF | 47 | 10 786 |
| 10 ns step ceiling | 58 | 13 929 |
| reltol 2e-3 | 45 | 10 540 |
| gear integration | slower, stopped | - |

The leads rang with the undamped 20 pF of the clock generator, so that capacitor now has a 60 pF damper beside it (section 1.5, item 9). With it, removing the leads saves nothing more.

### 2.2 Solver settings against a tight reference

Each setting was compared on the same circuit (new clock phases, first bridge, schematic) at tt in full 256-period runs at a fixed 0.42 V input, with the gain, the Hann-weighted load power and the efficiency of driver_meas.inc. The tight reference uses trtol 1 and chgtol 1e-14 without bypass.

| Settings (reltol 1e-3, KLU) | gain (V/V) | load power (mW) | efficiency (%) | CPU |
|---|---|---|---|---|
| trtol 1, chgtol 1e-14 (reference) | 2.97921 | 48.929 | 83.976 | 29 min 29 s |
| trtol 10, chgtol 1e-13 (first cut) | 2.97584 | 48.824 | 83.930 | 6 min 36 s |
| trtol 10, chgtol 1e-14, bypass | 2.97788 | 48.897 | 84.138 | 7 min 34 s |
| trtol 20, chgtol 1e-14, bypass | 2.97819 | 48.896 | 84.127 | 5 min 9 s |

On an earlier copy of the circuit, device bypass alone moved the gain by 0.05%, the load power by 0.09% and the efficiency by 0.15 points, with 18% less CPU; a 4 ns ceiling moved the load power by 0.12%, and reltol 2e-3 with a 10 ns ceiling by 1.7%. Those two were dropped.

The figures at tt do not show the launch flip-flop. Short runs at 0.43 V (ff_cold) and 0.416 V (ss_cold) counted the periods in which the bridge did not take the comparator's decision.

| Settings | ff_cold | ss_cold |
|---|---|---|
| trtol 10, chgtol 1e-13 (first cut's circuit) | 2 of 54 | - |
| trtol 10, chgtol 1e-13 (new phases, damped decoupling) | about 1 in 2 | - |
| trtol 10, chgtol 1e-14, bypass | 0 of 23 | 1 of 59 |
| trtol 7, chgtol 1e-14, bypass | 0 of 23 | 0 of 59 |
| trtol 20, chgtol 1e-14, bypass | 9 of 29 | - |

The harness keeps the simulator's defaults, trtol 7 and chgtol 1e-14, with KLU and device bypass.

### 2.3 Whole-driver runs

One whole-driver run at tt (idle, 1 us and 256 periods, extracted ota1 and sc1) took 10 min 39 s of CPU alone on the machine, against 6 min 45 s for the first cut here at the start of this work and 4 minutes in the budget. It is listed in `signoff/pending` as `cpu_whole_driver`. The flip-flop needs the default tolerances, and about 600 transistors (266 of them in the clock generator) switch through about 320 time points a period. Fewer transistors in the clock generator and a launch flip-flop that the simulator can step over safely are the ways left.

### 2.4 CI

`.ci/run` in a clean clone with an empty HOME took 40 min 6 s of wall time and 134 min 25 s of CPU on 8 cores, with three to five simulations of the make targets beside it. The spec check of the whole driver took 2330 s of that, set by the drive bench, whose four corners run in parallel with two or three whole-driver runs each (ss_cold needed three). The analog configurations of ota1 and sc1 took under a minute each, with DRC, LVS and extraction, and the planted faults 16 s and 5 s. That misses the 30 minutes aimed at on 8 cores, and on a machine with 2 cores the 134 CPU-minutes would take over an hour. The deadtime bench takes 14 to 16 s a corner, the other block benches of the rows a few seconds each and offset about 9 minutes of CPU for its 30 samples.

### 2.5 Keeper flip-flops and looser tolerances

With keepers in the flip-flops, the tolerances could be loosened again. The table below gives full 256-period runs at tt and 0.42 V, against a tight reference of the same circuit. The reference at trtol 1 stopped on a time step too small at a soft bridge edge, where the node is driven 1.5 to 1.8 V past vddp into a body diode, so trtol 2 serves as the reference (two runs with the input moved by 0.1 uV agreed within 0.001%). CPU times are user time with other simulations beside them (repeats varied by about 20%).

| Circuit and settings | CPU (s) | points a period | gain | load power | efficiency (points) |
|---|---|---|---|---|---|
| clocked feedback, trtol 1, chgtol 1e-14 (reference) | 1587 | 1053 | 3.03338 | 50.725 mW | 84.772% |
| clocked feedback, trtol 7, chgtol 1e-14, bypass, 2 ns | 606 | 388 | -0.067% | -0.134% | -0.125 |
| keepers, trtol 2, chgtol 1e-14 (reference) | 1238 | 795 | 3.03341 | 50.725 mW | 84.704% |
| keepers, trtol 10, chgtol 1e-13, bypass, 5 ns (kept) | 274 | 177 | 0.000% | +0.005% | -0.075 |
| keepers, trtol 20, chgtol 1e-13, bypass, 5 ns | 171 | 102 | -0.130% | -0.253% | -0.069 |

The kept settings missed no period at ss_cold (0.416 V) or ff_cold (0.43 V) in 58 periods; at trtol 20 the comparator latch itself flipped at the end of a strobe in one period at each. The whole-driver run is estimated at 4 min 34 s of CPU at tt, from this table and the extracted ota1 and sc1, against the 4 minutes of the budget; it was not measured alone on the machine then (section 2.7 measures it). The phase edges of 0.1 to 0.2 ns (drivers sized for the 3 pF lines of the clock generator's bench, with about a tenth of that in the driver) set most of the remaining time points. `cpu_whole_driver` stays in `signoff/pending`.

### 2.6 CI

`.ci/run` of fc70741 in a clean clone with an empty HOME took 24 min 45 s of wall time on 8 cores. The main configuration met every transistor row at the four corners, drive_load_power included (49.85 mW at ff_cold), agree read 0.59 to 0.91% of full scale, the model 81.8 dB at ss_hot, and both planted faults were caught; the ota1 configuration failed its own row at ss_hot.

`.ci/run` of ee1db6c in a clean clone with an empty HOME took 30 min 25 s of wall time and 187 min of CPU (619% of one core), with two full-scale transistor runs of the longer runs beside it for its first 18 minutes. The spec check of the main configuration took 1587 s and its planted faults 166 s. Every configuration ended SIGNOFF PASS: all 22 rows of the main configuration met at the corners they name (sndr 85.97 dB at ss_hot on the model bench, agree 0.60 to 0.82% of full scale, drive_load_power 49.67 to 50.19 mW), ota1 and sc1 with zero DRC errors and an LVS match, and all three planted faults caught. The tables of `doc/datasheet.md`, section 4, are generated from its report.

`.ci/run` of bde14ab (documents, pending list, make targets and bench entries changed since ee1db6c) in a clean clone with an empty HOME, with nothing else running, took 26 min 10 s of wall time and ended SIGNOFF PASS for every configuration, with the spec check of the main configuration at 1333 s and 102 tests passed.

`.ci/run` of e881260 (the lock flag, Cl and t_fb in the model, the sampletime bench) in a clean clone with an empty HOME took 19 min 30 s of wall time and 100 CPU-minutes and ended SIGNOFF FAIL: the model bench's block runs still started two periods after the first clock and found no running loop behind the lock flag, so the model, agree and loop-coefficient rows and the model fault had no figure. The block runs now start 12 periods later (`LOCK_WAIT` in `model/bench.py`). `.ci/run` of 1d8e19b took 35 min 36 s of wall time, with one longer transistor run beside it for most of that, and ended SIGNOFF FAIL again, because the model bench at ss_hot, now 12 periods longer in each of its three block runs, ran past its 10-minute limit, which also left the model fault without its row; every other row was met except sample_spread (listed), with agree at 0.190, 0.092, 0.107 and 0.321% of full scale at tt, ss_hot, ss_cold and ff_cold. The limit is now 30 minutes. ff_cold misses the 0.25% that the model's new charge term aimed at, and its cause was not analysed.

`.ci/run` of ac33bdb (the loaded timing chains, with the tight settings in the long benches) was stopped after 37 minutes, when drive and agree at ss_hot had stopped on a time step too small (section 2.9). `.ci/run` of 4f5dc95 in a clean clone with an empty HOME, with two transistor sine runs of the longer runs beside it for the whole time, took 42 min 25 s of wall time and 227 CPU-minutes and ended SIGNOFF PASS for all three configurations, with 129 tests passed. The spec check of the main configuration took 2168 s and its planted faults 296 s. Every row was met, sample_spread at 0.048, 0.065 and 0.077 ns at tt, ss_cold and ff_cold, and agree at 0.116, 0.207, 0.118 and 0.223% of full scale at tt, ss_hot, ss_cold and ff_cold, within the 0.25% aimed at. The model bench read sndr_db 85.29, 86.45, 86.82 and 82.44 dB and psrr_217_db 87.6, 96.0, 93.5 and 92.1 dB at the same corners.

`.ci/run` of 3336007 on the project's CI machine ended with exit 2 after 1846 s, the failing item unseen (section 2.10); in a clean clone here, with one whole-driver run beside it for its last 20 minutes, it passed every row in 30 min 44 s of wall time and 195 CPU-minutes. `.ci/run` of 13ab74a (switches per finger, every whole-driver bench at reltol 2.5e-4 and trtol 1 after the looser warm-up, sample_spread at all four corners) in a clean clone with an empty HOME took 1 h 2 min 57 s of wall time and 430 CPU-minutes on 8 cores, with three tight reference runs of section 2.10 beside it for its first half hour, and ended SIGNOFF PASS for all three configurations, with 129 tests passed. The spec check of the main configuration took 3413 s and its planted faults 288 s. The three whole-driver benches set that time: agree took 2940 to 3303 s of CPU for its three runs at a corner, and drive at ss_hot, ss_cold and ff_cold needed two runs each.

### 2.7 Whole-driver run alone

One idle run at tt (`/usr/bin/time -v signoff sim signoff/calmloop.toml idle --corner tt`, nothing else running) took the CPU times below. The machine's single-thread speed falls when other cores are busy: the same 45-period profile took 43.1 s alone and 48.1 s with six simulations beside it, so only runs alone are compared.

| Tree | CPU (s) |
|---|---|
| 5c9162a (keeper flip-flops, trtol 10, 60 pF damper) | 255.6 |
| 81c120f (360 pF damper, ota1 at 20 uA), with one or two simulations beside it | 265.5 |
| ee1db6c (delay-locked sample) | 258.6 |

The 45-period profile of 81c120f needed 39 680 Newton iterations against 45 941 for 5c9162a, 14% fewer, and its CPU time fell by 12% in back-to-back runs. The locked sample added 5.8% of iterations and 16% of analysis time to the clock generator alone, because its two threshold inverters are driven by slow ramps. A 10 ns ceiling saved a further 2.5% of iterations, but moved the gain at 0.42 V by 0.07% and could not be checked on the efficiency at a fixed input, so it was not kept. One whole-driver run stays over the 4 minutes of the budget by 19 s, and `cpu_whole_driver` stays in `signoff/pending`. Schmitt-type thresholds on the two ramps are the next step.

### 2.8 Single events against a tight reference

The settings of sections 2.2 and 2.5 were checked on averaged gain, load power and efficiency only. Checked instead on the timing of single events, they misplace the delay-locked sample. Each run below is a plain ngspice copy of the whole driver at tt and 0.42 V with ota1 and sc1 extracted, 70 periods after en (tree of c49d050 unless the line names a variant), and each event is timed from its own clock rise over 57 periods after lock. The reference holds the sample (p3 falling) within 0.004 ns in every period. The harness's settings put it anywhere in a 6.3 ns window, 0.68 ns early on average, and lnch 0.17 ns early. Time points and Newton iterations are those of the whole 70-period run.

| Circuit and settings | p3 spread (ns) | p3 mean (ns) | fire spread (ns) | lnch spread (ns) | time points | iterations |
|---|---|---|---|---|---|---|
| reference: reltol 1e-4, trtol 2, chgtol 1e-14, no bypass, 0.5 ns | 0.004 | 107.370 | 0.003 | 0.001 | 201 442 | 672 339 |
| harness: reltol 1e-3, trtol 10, chgtol 1e-13, bypass, 5 ns | 6.265 | 106.691 | 4.216 | 0.235 | 12 852 | 71 871 |
| harness with a 1 ns ceiling | 1.329 | 107.022 | 0.949 | 0.092 | 22 100 | 101 366 |
| harness with trtol 2 | 2.943 | 107.327 | 2.181 | 0.120 | 38 251 | 175 325 |
| harness with gear integration and chgtol 1e-14 | 2.742 | 106.646 | 1.961 | 0.021 | 53 107 | 224 283 |
| harness with trtol 1 and chgtol 1e-12 | 4.259 | 107.590 | 3.624 | 0.128 | 29 481 | 144 278 |
| harness with trtol 1 and chgtol 1e-14 | 0.207 | 107.412 | 0.207 | 0.003 | 104 747 | 381 188 |
| the same without bypass | 0.212 | 107.412 | 0.186 | 0.004 | 104 257 | 378 747 |
| the same with a 2 ns ceiling | 0.190 | 107.380 | 0.144 | 0.004 | 106 294 | 383 319 |
| harness with reltol 1e-4 and chgtol 1e-14 | 0.160 | 107.413 | 0.159 | 0.004 | 104 279 | 397 915 |
| harness with reltol 2e-4, trtol 5 and chgtol 1e-14 | 0.180 | 107.417 | 0.179 | 0.004 | 104 410 | 392 986 |

The bridge edges of the runs at trtol 1 or reltol 1e-4 matched the reference within 0.01 ns in their mean of each edge kind. The error comes from the trapezoidal truncation check. Its tolerance for a capacitor scales with that capacitor's own current, so with trtol times reltol at 1e-2 a whole transition inside one step passes, and a node of a few femtofarads lies below the chgtol floor as well. A linear ramp has no truncation error at all, so the steps reach the 5 ns ceiling during the ramps, and the inverter that detects the ramp flips inside one step. The next stage then starts at the end of that step, so the event is late by a random part of the step. The lock ramp's detector has the same error, and through the charge pump it moves ctl by 0.31 mV for each nanosecond, which moves the sample ramp by 0.68 ns a millivolt in the next periods. At trtol 1 with chgtol 1e-14 that wander of ctl (0.19 mV) is all that is left.

A single ramp of 18.9 mV/ns into an inverter chain, placed at 12 offsets against the time grid, showed the same threshold: it is placed within 0.03 ns only when trtol times reltol is 1e-3 or less and the detecting nodes carry 50 fF or more (chgtol 1e-13), or with chgtol 1e-14. At 1.5e-3 the spread was 0.8 to 0.9 ns, and at 1e-2 it was 4 to 4.4 ns whatever the load or the chain.

Circuit variants were run to make the events sharp enough for looser settings. None held 0.1 ns with the harness's settings.

| Variant of the clock generator | Settings | p3 spread (ns) | fire spread (ns) |
|---|---|---|---|
| regenerative pull-up (1 um pfet) on both ramps, the delay node and the launch node | harness | 5.430 | 4.921 |
| the same with 2 um and 4 um pull-ups | harness, trtol 5, trtol 3, trtol 2 | 5.356, 6.304, 5.761, 7.117 | 4.703, 6.263, 5.814, 7.024 |
| the same with 50 fF on each detector output | harness | 6.159 | 6.344 |
| 55 fF on fireb, fire, lockb, lockd, early, lateb and late | trtol 2 | 1.929 | 0.432 |
| 55 fF on every node of the sample, lock, pulse and launch chains, stronger second stages | harness, trtol 3, trtol 2 | 5.052, 2.522, 1.531 | 3.363, 1.252, 0.717 |
| the same | trtol 1 (61 187 points, 254 911 iterations) | 0.122 | 0.117 |
| the same | reltol 1e-4 (60 969 points, 267 107 iterations) | 0.107 | 0.126 |
| the same, reference | reference | 0.004 (mean 111.588) | 0.004 |
| 0.5 pF on every detector node, stronger stages | trtol 1, chgtol 1e-12 | 5.572 | 5.519 |

A regenerative pull-up flips the ramp node within one step, and the step is accepted whatever the node's size, so it did not help. With the regenerative variant and with the 0.5 pF variant the reference itself stopped on a time step too small at the filter node (ln_b) in the first periods. The best variant, 55 fF on every detecting node, reached 0.12 ns at trtol 1 and 3.5 times the iterations of the harness, which is the starting point of section 2.9.

### 2.9 Loaded timing chains

Every node of the sample, delay, lock, launch and reset-pulse chains of the clock generator now carries 55 fF (a 5 um MIM square), with 4/8 second stages, and the sampletime bench runs at reltol 5e-4 and trtol 1 with the harness's chgtol 1e-13, bypass and 5 ns ceiling. The table below gives the sampletime bench (64 periods at 0.42 V, periods 24 to 63 each timed from its own clock rise) on the loaded chains before they were retimed, with the Newton iterations of the whole run at tt. The harness row of the unloaded circuit is the CI run of c817cea at ss_cold and ff_cold.

| Circuit and settings | tt (ns) | ss_cold (ns) | ff_cold (ns) | iterations |
|---|---|---|---|---|
| unloaded, harness (reltol 1e-3, trtol 10) | 6.720 | 4.47 | 6.03 | 61 665 |
| loaded, harness | 5.418 | - | - | 65 942 |
| loaded, trtol 1 | 0.099 | 0.147 | 0.255 | 217 965 |
| loaded, trtol 1 and a 1 ns ceiling | 0.094 | 0.121 | 0.244 | 232 635 |
| loaded, trtol 1 and chgtol 1e-14 | - | - | 0.123 | 337 013 at ff_cold |
| loaded, trtol 0.5 | 0.062 | 0.065 | 0.097 | 267 395 |
| loaded, reltol 5e-4 and trtol 1 (sampletime bench) | 0.040 | 0.065 | 0.086 | 271 602 |
| unloaded, tight reference | 0.003 | - | 0.003 (gear) | 573 704 |

At trtol 1 the fire time followed the control voltage at the clock rise by 0.67 ns/mV at tt and 0.89 ns/mV at ff_cold, so 0.04 to 0.15 ns of the spread came through ctl and 0.06 to 0.15 ns from the ramp detectors themselves. ctl moved most in the few nanoseconds of the charge pump, where the threshold time of the lock ramp sets the charge. A 19 pF control capacitor with six times the pump current, which keeps the loop gain, read 0.078 ns at tt and 0.22 ns at ss_cold, and at ff_cold it needed 25 periods to slew from its preset, so it was dropped. Time-step probes in the harness were tried as well: voltage-controlled switches on an isolated node, whose truncation limit shortens the steps as their control nears its threshold. On the detector outputs, which jump inside one step, they did nothing (4.76 ns). A ladder of 21 thresholds on each ramp read 1.15 ns at 2.4 times the iterations of the harness. The harness has no probes.

The loads delayed the sample by 4.22 ns and lnch by 1.77 ns at tt (tight reference runs), so three sizes were retimed. The sample ramp's cap went from 9.285 to 9.18 um square, the delay resistor from 158 to 135 um and the launch cap from 10.35 to 9.49 um square. The clkgen bench of the earlier and the retimed circuit reads as follows.

| Corner | sample after lnch, 50% duty (ns) | strb to lnch (ns) | spread over 45 to 55% duty (ns) | lock (periods) | run after lock (periods) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 95.667, 95.707 | 8.975, 8.977 | 0.155, 0.030 | 6, 6 | 6, 6 | 631, 657 |
| ss_hot | 98.452, 99.264 | 12.220, 12.510 | 0.078, 0.028 | 10, 9 | 1, 2 | 561, 583 |
| ss_cold | 97.683, 98.299 | 11.283, 11.587 | 0.060, 0.013 | 5, 6 | 5, 4 | 548, 566 |
| ff_cold | 93.474, 93.041 | 6.477, 6.373 | 0.112, 0.024 | 4, 4 | 8, 8 | 710, 744 |

The loaded stages are slower at the slow corners, so the sample moved 0.8 ns later at ss_hot and 0.4 ns earlier at ff_cold. The loop model at ss_hot on the retimed circuit reads 86.45 dB and 96.0 dB of 217 Hz ripple rejection (`signoff sim` of the model bench on the working tree before commit).

The retimed circuit was checked against the tight reference at tt, ss_cold and ff_cold, at 0.42 V and at zero input, over the same 40 periods (sampletime bench, each period timed from its own clock rise). Every event lies within 0.06 ns of the reference in its own period. The hard edge also moves with the inductor ripple (its spread is 0.06 to 0.12 ns in the reference runs too), so it is compared period by period as well.

| Corner | input | sample spread (ns) | sample against reference (ns) | lnch against reference (ns) | hard edge against reference (ns) |
|---|---|---|---|---|---|
| tt | 0.42 V | 0.048 | -0.038 to +0.010 | -0.016 to +0.006 | +0.010 to +0.014 |
| ss_cold | 0.42 V | 0.065 | -0.008 to +0.055 | -0.016 to +0.015 | +0.004 to +0.017 |
| ff_cold | 0.42 V | 0.077 | -0.043 to +0.032 | -0.018 to +0.002 | +0.007 to +0.009 |
| tt | 0 V | 0.046 | -0.042 to +0.007 | -0.016 to +0.007 | +0.011 to +0.013 |
| ss_cold | 0 V | 0.071 | -0.016 to +0.056 | -0.017 to +0.011 | +0.004 to +0.017 |
| ff_cold | 0 V | 0.070 | -0.041 to +0.029 | -0.021 to +0.001 | +0.007 to +0.010 |

The tight reference of section 2.8 stopped on a time step too small at the filter node ln_b at ss_cold and ff_cold, so those corners use the same tolerances with gear integration.

These settings cost 4.3 times the iterations of the harness over the 64 periods of the bench, and about 5 times in the running periods. To afford them in the long benches (drive, idle, agree), their first 120 periods after en, which only bring the filter and the loop to their steady state, ran at the harness's settings, and ngspice's `option` command switched to reltol 5e-4 and trtol 1 eight periods before the window. The same switch after period 20 of the sampletime bench gave a spread of 0.047 ns over periods 24 to 63 at tt. With it, `signoff sim` on the working tree gave at tt 3.036 V/V, 50.20 mW and 82.38% in drive's single run (edge_to_sample_ns 90.911 over ten edges, which lie within 0.02 ns of each other), 6.20 mW in idle (6.09 mW before, the 55 fF loads and the 4/8 stages draw about 26 uA more), and at ff_cold an agreement of 0.170% of full scale (0.321% before). Each run took 940 to 1030 s of CPU with six to ten simulations beside it. The model bench of the CI run of 4f5dc95 puts the hard edge 90.698 ns before the sample at tt, 0.21 ns short of that drive run. The drive runs of that CI run, at the harness's settings, read 90.74, 92.33, 92.07 and 88.08 ns at tt, ss_hot, ss_cold and ff_cold against the model's 90.70, 92.75, 92.75 and 89.00 ns, but their ten edges lie 4.9, 4.4, 4.2 and 2.7 ns apart, so those averages say little.

At ss_hot the same runs stopped on a time step too small one period after the switch, at a soft bridge edge 21 ns after the clock rise (drive at 0.4175 V and agree at -0.4 and +0.4 V, 24.63 to 25.41 us), so the clean-clone CI run of ac33bdb was stopped. The drive deck at ss_hot was then run to 30 us with one change at a time. Every variant stopped at 24.63 to 25.61 us.

| Variant at ss_hot (switch at 24.44 us unless named) | stopped at (us) | trouble node |
|---|---|---|
| reltol 5e-4, trtol 1, tight from the start | 12.52 | ln_b |
| reltol 1e-3, trtol 0.5 | 24.63 | ln_b |
| reltol 2.5e-4, trtol 2 | 24.63 | ln_b |
| reltol 5e-4 in the warm-up too, trtol 10 to 1 | 24.83 | ln_b |
| switch 0.1 us later | 24.63 | ln_b |
| gear integration, reltol 5e-4, trtol 2.5 | 24.83 | ln_b |
| itl4 100, abstol 1e-10, both, xmu 0.45, no bypass | 24.63 to 24.83 | ln_b |
| 1 ns ceiling | 24.63 | ln_b |
| 1 pF from each filter node to ground (bench) | 24.83 | lfn#branch |
| 100 kohm across each filter inductor (bench) | 25.61 | source of xbr.xhb6n |
| xmu 0 (the trapezoidal rule fully damped) | ran through to 30 us | - |

The filter nodes only carry the trouble. With the inductors shunted it moved into the low-side switch of the bridge, where an earlier note (section 2.5) found a soft edge driving the node 1.5 to 1.8 V past vddp into a body diode. Tight truncation at that edge is what stops the run; the cause, the kit's fixed body network behind a switch written as one device, was found later (section 1.4, item 14, and section 2.10). Only xmu 0, which damps the trapezoidal rule fully, ran through it, but in the sampletime bench it misplaces the sample itself: spreads of 0.098, 0.147 and 0.086 ns at tt, ss_cold and ff_cold, and every period 0.13 to 0.23 ns (tt) and 0.19 to 0.33 ns (ss_cold) early against the tight reference, with lnch 0.07 to 0.18 ns early. It was found at the end of this work and is a lead for the next attempt, with a smaller trtol. The long benches and the longer runs therefore keep the harness's settings and still misplace the sample by up to about 6 ns from period to period, and `sample_timing_agreement` in `signoff/pending` stands for that. The sampletime bench holds the spread at its three corners, where the settings run through.

### 2.10 Switches per finger and the tight settings in every whole-driver bench

The CI run of 3336007 on the project's CI machine ended with exit 2 after 1846 s; the tail it printed shows only the ota1 and sc1 configurations (both SIGNOFF PASS), so the failing item of the main configuration was not seen. The same commit in a clean clone here, with one whole-driver run beside it for its last 20 minutes, passed every row in 30 min 44 s of wall time and 195 CPU-minutes, with sample_spread at 0.048, 0.065 and 0.077 ns at tt, ss_cold and ff_cold. The sampletime bench of that run was then repeated with the input moved by 0.1 uV or less, far below any effect on the loop, which moves only where the solver's steps fall:

| Corner | input (V) | sample spread at reltol 5e-4, trtol 1 (ns) |
|---|---|---|
| tt | 0.42, 0.4200001, 0.4199999 | 0.048, 0.051, 0.052 |
| ss_cold | 0.42, 0.4200001 | 0.065, 0.054 |
| ff_cold | 0.42, 0.42000003, 0.4200001, 0.4199999 | 0.077, 0.078, 0.074, 0.108 |

So at ff_cold the row had no margin against a change in the last bits of the arithmetic, and a machine whose library rounds differently can read over 0.1 ns. The settings were tightened rather than the row eased. On the circuit with the switches per finger (section 1.4, item 14), at ff_cold, with about eleven simulations beside each run:

| Settings (with chgtol 1e-13, bypass, 5 ns ceiling) | sample spread at 0.42, 0.4199999 and 0.4200001 V (ns) | CPU (s) |
|---|---|---|
| reltol 5e-4, trtol 0.5 | 0.053, 0.063, 0.051 | 300 to 310 |
| reltol 2.5e-4, trtol 1 (kept) | 0.040, 0.046, 0.036 | 310 |

With the switches per finger, the tight reference (trap, reltol 1e-4, trtol 2, chgtol 1e-14, no bypass, 0.5 ns ceiling) runs through ss_hot, and so do the kept settings. Against the reference of the same circuit (gear at ss_cold and ff_cold, where the trap reference stops at ln_b), each period of the sampletime bench (periods 24 to 63, each timed from its own clock rise) lies as below. Each run is `signoff sim` of the sampletime bench on a private copy of the working tree, with the waveforms written out.

| Corner | input | sample spread (ns) | sample against reference (ns) | lnch against reference (ns) | hard edge against reference (ns) |
|---|---|---|---|---|---|
| tt | 0.42 V | 0.034 | +0.000 to +0.033 | -0.008 to +0.001 | +0.002 to +0.006 |
| ss_hot | 0.42 V | 0.023 | +0.014 to +0.036 | -0.006 to +0.003 | +0.004 to +0.012 |
| ss_cold | 0.42 V | 0.028 | +0.022 to +0.043 | -0.004 to +0.002 | +0.002 to +0.007 |
| ff_cold | 0.42 V | 0.040 | -0.004 to +0.025 | -0.006 to -0.000 | +0.004 to +0.005 |
| tt | 0 V | 0.026 | +0.003 to +0.029 | -0.007 to +0.001 | +0.003 to +0.007 |
| ss_hot | 0 V | 0.022 | +0.018 to +0.034 | -0.007 to +0.001 | +0.003 to +0.012 |
| ff_cold | 0 V | 0.040 | -0.009 to +0.029 | -0.007 to -0.001 | +0.005 to +0.006 |

ss_cold was not run at 0 V with this circuit. Every period lies within 0.043 ns of the reference, so the kept settings hold the 0.1 ns asked for with margin.

The sampletime bench now runs at driver.inc's settings from the start, and its row holds at all four corners. drive, idle and agree run their first 120 periods after en at reltol 1e-3 and trtol 10 (`benches/driver_run.inc`) and switch to driver.inc's settings eight periods before their window. Before the change to reltol 2.5e-4, drive at ss_hot with that switch at reltol 5e-4 ran through both its runs (gain 3.11632 V/V, 49.94 mW, 82.75%, edge_to_sample_ns 93.053 with its ten edges within 0.03 ns) in 1333 s of CPU with about ten simulations beside it, and agree at ss_hot read 0.142% of full scale in 2334 s of CPU for its three runs (`signoff sim` on private copies of the working tree).

The CI run of 13ab74a (section 2.6) then gave, with every whole-driver figure made at the settings that place the sample:

| Corner | drive gain (V/V) | load power (mW) | efficiency (%) | drive edge_to_sample (ns), ten edges within | model edge_to_sample (ns) | difference (ns) | agree (% of FS) | sample spread (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.03542 | 50.19 | 82.37 | 90.995, 0.01 | 90.743 | +0.252 | 0.139 | 0.034 |
| ss_hot | 3.11642 | 49.95 | 82.76 | 93.119, 0.03 | 92.788 | +0.331 | 0.145 | 0.023 |
| ss_cold | 3.09716 | 50.00 | 84.29 | 93.095, 0.02 | 92.861 | +0.234 | 0.142 | 0.028 |
| ff_cold | 2.96438 | 49.98 | 80.95 | 89.217, 0.04 | 89.017 | +0.200 | 0.198 | 0.040 |

Idle read 6.22 mW at tt (6.41 mW at the harness's settings in the CI run of 4f5dc95), and the model bench 85.58, 86.61, 86.82 and 82.46 dB of SNDR and 92.06, 92.74, 95.81 and 92.86 dB of 217 Hz ripple rejection (87.6, 96.0, 93.5 and 92.1 dB in the CI run of 4f5dc95; the change at tt and ss_hot, with the switches per finger, was not analysed). drive's ten edges now agree within 0.04 ns, but drive's edge_to_sample lies 0.20 to 0.33 ns above the model bench's at every corner, so `sample_timing_agreement` stays listed. The sample itself is not the cause: the whole driver samples 0.008 to 0.087 ns after the model's t_a (the sampletime bench of the same run against the model bench). From the waveforms of the kept-settings runs above (mean over periods 24 to 63 at 0.42 V), the difference splits in two:

| Corner | lnch after the clock rise, whole driver against the model's t_launch (ns) | hard edge after lnch, whole driver against the deadtime bench at +40 mA (ns) |
|---|---|---|
| tt | 11.852 against 12.001 | 4.594 against 4.686 |
| ss_hot | 16.303 against 16.495 | 5.997 against 6.131 |
| ss_cold | 14.738 against 14.901 | 5.100 against 5.140 |
| ff_cold | 8.678 against 8.795 | 3.700 against 3.791 |

lnch comes 0.12 to 0.19 ns earlier in the whole driver than in the model bench's clock-generator run, which loads lnch with 50 fF where the bridge's clock buffer (1 and 2 um gates) takes a few femtofarads; and the hard edge follows lnch 0.04 to 0.13 ns sooner than in the deadtime bench, whose lnch comes from a 50 ohm source with 1 ns edges and whose load current comes from a stiff source with the filter disconnected. Both are the model's block runs not seeing the load and the edge that the whole driver gives, and neither was changed in this work: a change of the model bench changes the model's figures and needs another whole CI run. The next step is to load lnch in the model's clock-generator run with the bridge's own clock buffer and to drive the deadtime bench's lnch through the clock generator's last stage.

One model bench run at tt on a private copy of 13ab74a, with the 50 fF on lnch replaced by the bridge's clock-buffer inverter (1/0.5 um n, 2/0.5 um p) driving 10 fF, read t_launch_ns 11.86 (the whole driver's 11.852) and edge_to_sample_ns 90.882, 0.113 ns short of drive's 90.995; sndr_db moved from 85.58 to 85.59 and psrr_217_db from 92.06 to 94.02. It was not adopted in this work, and the other corners were not run.

## 3. Longer runs

The longer runs are make targets outside CI. Their results are recorded here, with the run that made them. ota1 and sc1 are extracted in all of them and the other blocks are schematics, unless a line says otherwise.

Every run of this section was made with the harness's settings (reltol 1e-3, trtol 10), which misplace the sample from period to period, and with the clock generator before its timing chains were loaded (section 2.9), except the clock-stop and power-up runs marked as made at 13ab74a, which run at the settings that place the sample (section 2.10) on the present circuit. The others have not been rerun, and `signoff/pending` lists them (`longer_runs`).

**Clock stop** (`make clock-stop`, bench clockstop at ff_cold, ss_hot and ss_cold). The whole driver runs at 0.42 V of input, and the clock stops low and then high after 40 periods, about 7.7 us into the run. The bridge must be off within 1 us of the last clock edge, and the load DC must be under 10 mV in the microsecond after 10 us of stop. The table below gives the tree before the lock flag (ff_cold and ss_hot) and, for ff_cold and ss_cold, the runs with the flag, `signoff sim signoff/calmloop.toml clockstop --corner ff_cold` and `--corner ss_cold`. ss_hot was not run with the flag.

| Corner | tree | off after stop, low and high (ns) | load DC after 10 us, low and high (mV) |
|---|---|---|---|
| ff_cold | before the flag | 381.7, 383.8 | 4.49, 4.14 |
| ss_hot | before the flag | 515.6, 519.3 | 3.61, 4.23 |
| ff_cold | with the flag | 359.9, 362.4 | 2.63, 2.91 |
| ss_cold | with the flag | 523.4, 524.2 | 4.44, 4.89 |

With the flag the clock returns 97 periods after the start (18.95 us, with a falling edge half a period later after the stop high) and runs 160 more periods. The deck cuts the harness clock off with `alter` and drives clk from two pulse sources in series. lock falls 9 to 22 ns after run in every stop. The table below gives the time from the returning clock edge to lock, to run and to the first bridge edge (the bridge differential passing VDD/2), the step of the sample's firing between the last two periods before run, and the settling of the load from the first bridge edge against the same parts of the external filter driven by an ideal step, both as the last time a centred 21-period mean leaves 1% of its Hann mean over the last 64 periods.

| Corner, stop | lock (ns) | run (ns) | first edge (ns) | firing step before run (ns) | load settling (us) | filter alone (us) |
|---|---|---|---|---|---|---|
| ff_cold, low | 2251 | 2345 | 2347 | 0.04 | 15.82 | 15.82 |
| ff_cold, high | 2161 | 2166 | 2166 | 0.62 | 16.10 | 15.82 |
| ss_cold, low | 2165 | 2346 | 2348 | 0.07 | 16.79 | 15.82 |
| ss_cold, high | 2194 | 2248 | 2251 | 0.06 | 15.62 | 15.82 |

In three of the four stops run rises at the rising clock edge after lock (in period 12 or 11 of the restart) and the first bridge edge follows 2 to 3 ns after run. After the stop high at ff_cold run rose 4.5 ns after lock, 17 ns after a falling clock edge with ck low, and the slave of the run register followed its master, which the clock generator's own bench (tighter solver settings, no device bypass) never showed at any corner. The cause was not found, and the ff_cold stop-high case is open. The firing step of 0.62 ns there falls on periods 8 and 9, where the clkgen bench reads the sample locked from period 3, so the whole driver's solver settings may be placing the ramp crossing loosely as well. The load settles with the filter within 0.3 us in three stops and 0.97 us later than the filter alone after the stop low at ss_cold. Once the loop runs, the sample of the whole driver fires 1.5 to 2.4 ns earlier than before run in three of the stops and 0.23 ns later in the fourth (the open sample_timing_agreement item), so the lock count against the 13th firing reads 12 in every stop, and the clkgen bench holds the lock figure instead.

At 13ab74a (`signoff sim signoff/calmloop.toml clockstop --corner ff_cold,ss_cold -j 2` on a copy of that tree, every period at reltol 2.5e-4 and trtol 1, switches per finger) the same bench reads as below; here the whole driver's own sample gives the lock count, against the 13th firing of the restart.

| Corner, stop | off after stop (ns) | load DC after 10 us (mV) | lock (ns) | run (ns) | first edge (ns) | lock count (periods) | run in period | firing step before run (ns) | firing shift once running (ns) | load settling (us) | filter alone (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold, low | 364.96 | 2.61 | 2252.8 | 2345.3 | 2346.9 | 4 | 12 | 0.008 | -0.023 | 16.01 | 15.82 |
| ff_cold, high | 366.28 | 2.87 | 2186.4 | 2247.6 | 2249.3 | 3 | 11 | 0.033 | +0.045 | 16.01 | 15.82 |
| ss_cold, low | 533.94 | 4.53 | 2271.4 | 2345.7 | 2348.1 | 6 | 12 | 0.003 | +0.008 | 16.40 | 15.82 |
| ss_cold, high | 534.88 | 4.97 | 2208.1 | 2248.1 | 2250.5 | 4 | 11 | 0.008 | +0.045 | 16.40 | 15.82 |

In every stop run now rises at the first rising clock edge after lock (40 to 92 ns after it) and the first bridge edge follows 1.7 to 2.4 ns after run; the stop-high case at ff_cold, where run had followed lock by 4.5 ns in the low clock phase, does not recur, so that case was the harness's settings. The sample locks 3 to 6 periods after the return, within the 11 or 12 of the count, and its firing moves by 0.045 ns or less between the periods before run and once the loop runs (it moved by 1.5 to 2.4 ns at the harness's settings). The load settles 0.19 us (ff_cold) and 0.58 us (ss_cold) later than the filter alone after the first edge. ss_hot was not run.

A first version of the bench averaged the load from 4 to 9 us after the stop and read 28 to 29 mV. That is the filter discharging through the 32 ohm load (tau about 1.8 us), not an offset, so the window was moved to the end of the 10 us stop.

**Power-up with en tied high** (`make power-up`, bench powerup at ss_cold and ff_cold). Both supplies ramp from 0 in 10 us with en tied to vdd, so only the bias-ready flag holds the loop off. The table below gives the time at which rdy rises, the time from rdy to run and to the first bridge edge (the bridge differential passing VDD/2), and the largest gate drive of any of the four switches before rdy (vgs for the n switches, vddp - vg for the p switches).

| Corner | rdy (us) | run after rdy (ns) | first edge after rdy (ns) | gate drive before rdy (V) |
|---|---|---|---|---|
| ss_cold | 7.65 | 162 | 166 | 0.297 |
| ff_cold | 5.32 | 157 | 161 | 0.296 |

The gate drive stays below the 0.6 V at which a switch passes 1 mA at the fastest corner, so no switch conducts before the bias is ready. With the lock flag (`make power-up`, that is `signoff sim signoff/calmloop.toml powerup --corner ss_cold,ff_cold`, run one corner at a time) the table below adds the time at which lock rises and the error of the sample in the first four running periods against its firing at 24.5 us, each from its clock rise.

| Corner | flag | rdy (us) | lock (us) | run after rdy (ns) | first edge after rdy (ns) | gate drive before rdy (V) | sample error at run (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold | first cut, no rdy preset | 10.36 | 5.00 | 190 | 193 | 0.294 | 79.0 |
| ff_cold | first cut, no rdy preset | 7.94 | 5.00 | 70 | 72 | 0.293 | 80.0 |
| ss_cold | with the rdy presets | 10.37 | 12.51 | 2327 | 2329 | 0.294 | 3.3 |
| ff_cold | with the rdy presets | 7.93 | 9.68 | 1835 | 1837 | 0.293 | 45.7 |

rdy now rises at 10.37 us at ss_cold against 7.65 us in the first table, on a bias block that has changed since. With the rdy presets the count starts when rdy rises, but the flag does not yet hold at power-up. At ss_cold the sample fires 91.9, 93.3, 89.8 and 90.8 ns after the clock rise in the first four running periods against 89.9 ns at the end, which looks like the whole driver's loose placement of the ramp crossings rather than a loop still moving. At ff_cold it fires 43.0, 43.2, 64.8 and 88.5 ns against 87.8 ns, so ctl was still near its preset when run rose at 9.77 us, while the supply was still ramping (3.6 V at 10 us). The cause was not found and the power-up case stays open. A first version of the deck set its ramp and en parameters before including the harness, whose defaults then replaced them; it ran an ordinary start and read rdy at 7 ps. The parameters now follow the include.

At 13ab74a (`signoff sim signoff/calmloop.toml powerup --corner ss_cold,ff_cold -j 2` on a copy of that tree, at the settings that place the sample) ss_cold reads rdy at 10.52 us, lock at 12.82 us, run 2374.9 ns and the first edge 2377.5 ns after rdy, 0.298 V of gate drive before rdy and a sample error at run of 0.06 ns. ff_cold reads rdy at 7.96 us, lock at 9.68 us, run 1811.4 ns and the first edge 1813.2 ns after rdy, 0.297 V before rdy and a sample error at run of 46.1 ns. So the ff_cold case is not the harness's settings: the count ends while the supply is still ramping (3.6 V at 10 us) and the sample has not locked, and the power-up case stays open (`lock_at_power_up`).

**En release** (`make en-release`, bench enrelease at tt). Idle power with en released after 1, 2 and 5 us, each averaged over the last 128 of its own 256 periods, must agree within 0.2 mW, and the filter common mode must stay within 50 mV of VDD/2. The table below gives each run with the rising edges of outp in its window.

| en after | power (mW) | rising edges of outp in 128 periods | common-mode excursion (mV) |
|---|---|---|---|
| 1 us | 4.931 | 59 | 2.78 |
| 2 us | 4.820 | 55 | 1.77 |
| 5 us | 4.795 | 54 | 3.37 |

The spread is 0.137 mW, so the check holds. The power follows the number of bridge edges, about 0.027 mW for each edge more in the window: at zero input the loop settles into an idle pattern that depends on its state when en rises, and the switching power of the bridge and its drivers follows that pattern. The first cut's spread of 0.209 mW (3.929, 3.936 and 3.726 mW) had the same cause; its runs did not count the edges. With the lock flag (`make en-release`, that is `signoff sim signoff/calmloop.toml enrelease --corner tt`) the table below adds the time from en to run. With en at 1 us the loop waits for the flag until 2.15 us, the same instant as with en at 2 us.

| en after | power (mW) | rising edges of outp in 128 periods | common-mode excursion (mV) | run after en (ns) |
|---|---|---|---|---|
| 1 us | 5.788 | 32 | 2.43 | 1150.7 |
| 2 us | 6.068 | 41 | 2.94 | 150.7 |
| 5 us | 6.098 | 42 | 2.14 | 80.2 |

The spread is 0.310 mW, so the 0.2 mW check fails with the flag. The runs with en at 1 and 2 us start the loop at the same clock edge and differ only in where their windows fall, 1 us apart, so the power follows the number of bridge edges in the window (about 0.03 mW an edge, as before) and not the start. This is open.

At 13ab74a (`signoff sim signoff/calmloop.toml enrelease --corner tt` on a copy of that tree, every period at the settings that place the sample) the three runs read as below.

| en after | power (mW) | rising edges of outp in 128 periods | common-mode excursion (mV) | run after en (ns) |
|---|---|---|---|---|
| 1 us | 6.429 | 55 | 3.11 | 1346.0 |
| 2 us | 6.441 | 56 | 3.11 | 346.0 |
| 5 us | 6.441 | 56 | 3.11 | 80.4 |

The spread is 0.012 mW, so the 0.2 mW check holds, and the three runs now settle into the same idle pattern (55 or 56 edges). The 0.31 mW of the earlier runs, at the harness's settings, followed edge counts of 32 to 42. The idle bench of the CI run of 13ab74a read 6.22 mW over the same window, after its warm-up at looser settings; it does not count edges, so whether that 0.21 mW is a different idle pattern was not checked.

**Both ends of the clock duty** (`make edge-to-sample`, bench drive at ss_hot and ff_cold with 45% and 55% duty). The table below comes from the tree before the locked sample, when the sample was timed from the falling clock edge, so the duty moved it. It has not been repeated with the locked sample; the clkgen bench now reads a spread of 0.06 to 0.19 ns over the three duties at the four corners (row sample_duty_spread). In the CI run of ee1db6c at 50% duty the drive bench reads edge_to_sample_ns of 87.99, 91.20, 91.03 and 88.76 ns at tt, ss_hot, ss_cold and ff_cold, 0.6 to 2.6 ns earlier than the model bench (`signoff/pending`, sample_timing_agreement).

| Corner | duty | edge_to_sample_ns | gain_vv | p_load_mw |
|---|---|---|---|---|
| tt | 50% | 91.99 | 3.015 | 50.12 |
| ss_hot | 45% | 80.25 | 3.120 | 50.00 |
| ss_hot | 50% | 89.93 | 3.103 | 49.89 |
| ss_hot | 55% | 99.80 | 3.073 | 50.15 |
| ss_cold | 50% | 90.79 | 3.055 | 45.43 (trim failed) |
| ff_cold | 45% | 83.45 | 2.962 | 50.03 |
| ff_cold | 50% | 93.09 | 2.946 | 50.05 |
| ff_cold | 55% | 103.17 | 2.932 | 49.91 |

Against the W = 1 point of 0.47 T (91.8 ns), the corners at 50% lie within -1.9 and +1.3 ns, and the duty moves the sample by about plus and minus 10 ns. The gain moves by 1.5% at ss_hot and 1.0% at ff_cold from 45% to 55% duty. Timing the sample from the launch edge through a delay locked to T (measure 3) would remove this.

**Settling of the p4 transfer** (`make cfb-settle`, bench cfbsettle). The part of the move in p4 still missing when p4 opens, as defined in `doc/integrators.md`, is given below.

| Case | p4 (ns) | tau (ns) | settle_pct |
|---|---|---|---|
| tt, 50% duty | 67.0 | 12.3 | 1.87 |
| tt, 55% duty | 58.7 | 11.6 | 3.54 |
| ss_cold, 50% duty | 61.8 | 18.3 | 15.1 |
| ss_cold, 55% duty | 52.1 | 18.3 | 26.5 |

The transfer does not settle at ss_cold. The slow cases are those where the constant-gm bias current falls to 6.2 to 6.3 uA with high poly resistance (ss_cold, and ff with high R and C at 11.4%); with low R and C it is 0.2 to 0.3%. This stays listed in `signoff/pending` as `cfb_transfer_settling`.

**Loop model: level, ripple and the tau, duty and supply sweep** (`make model-level`, `make model-ripple`, `make model-sweep`, block parameters of the model run at 5c9162a, as then recorded in `tests/cases/model_corner_*.json` (re-recorded at 13ab74a since), with the sample timed from the clock fall as built then). tt peaks at 88.5 dB at -3 dBFS with 92.4 dB of dynamic range; ss_hot peaks at 82.0 dB at -6 dBFS and falls to 72.2 dB at full scale as the dead-time error grows with the current (89.0 dB of dynamic range). 100 mV of ripple on VDDP from 100 Hz to 20 kHz is rejected by at least 78.1 dB (ff_cold, 217 Hz). The sweep of tau, duty and supply on the tt parameters gives 81.9 to 86.9 dB with fixed edges, below the 88.5 dB mean that the plan aimed at, and 66.9 to 77.5 dB at 45% and 55% duty with current-dependent edges, which the locked sample now removes (section 1.1). At a DC input the loop runs away at 1.1 of full scale at ss_hot and ss_cold (modulation index about 0.89) and holds up to 1.05 of full scale at every corner. These runs were not repeated with the locked sample.

**Full scale and overload** (`make full-scale` and `make burst`, benches fs19k, fs1k and burst, tree of ee1db6c with the locked sample, ota1 and sc1 extracted). A 0.8 V peak sine of 18.96 kHz (270 clock periods) runs for two signal periods after en and the second is measured. At ss_hot i1 and i2 peak at 0.294 and 0.246 V, the longest bridge state is 25 periods and the load carries 2.297 V (THD over one period -40.5 dB, an upper bound, because each one-period harmonic bin is 19 kHz wide and lies above the band); at ss_cold 0.213 and 0.105 V, 16 periods, 2.283 V and -50.6 dB. A 64-period record of the loop model at ss_hot shows odd-order distortion at full scale (HD3 -52 dBc, HD5 -55 dBc), all above 20 kHz, and -76 dBc or less at half scale. Over a quarter period of a 1 kHz full-scale sine centred on its peak (1280 periods after 64 of warm-up) the loop holds 96% high states at the peak with runs of at most 28 periods, i1 and i2 at most 0.32 V, and a gain at the peak of 3.109 V/V at ss_hot and 3.093 V/V at ss_cold. After 20 us at 1.2 of full scale the input steps to half scale: at tt the load is within 1% after 16.0 us, the settling of the external filter alone, but at ss_cold i1 and i2 wind up to 1.87 and 2.86 V and hold the bridge high for 6 us after the step, and the load stays within 1% only from 23.6 us. The driver has no overload reset, so windup costs about 8 us at the slow cold corner; this is recorded as open. The 1% band applies to the mean over 21 periods centred on each period, because at half scale the load carries about 10 mV rms of shaped noise and idle tones (2.2% to 3.7% at the peaks).

**A -6 dBFS sine on the transistors and on the model** (`make sine`, bench sine and `model/sine.py`, tree of c49d050 with the harness's solver settings, ota1 and sc1 extracted). A 0.4 V peak sine of exactly 5 kHz (1024 clock periods) starts from zero phase at the first clock rise after en, and after 256 periods of warm-up two whole signal periods are analysed, so H2 and H3 fall in band at 10 and 15 kHz. Both sides are reduced to per-period means of the load voltage. The model runs the same record from the block parameters of `tests/cases/model_corner_*.json` (model run at 5c9162a, before the locked sample and before Cl and t_fb), and its range over 16 noise seeds is given beside its first seed. Two signal periods give only eight bins in the band, so the in-band error is taken after the tone and its harmonics are fitted under a sine window, with the 20 kHz bin counted half. On one model record of 2^17 periods at tt that method reads -85.9 dBc against -85.2 dBc from the whole record, and plain bins read 4 dB high. The table below gives both sides.

| Figure | tt, transistors | tt, model (16 seeds) | ss_hot, transistors | ss_hot, model (16 seeds) |
|---|---|---|---|---|
| load amplitude (V) | 1.20514 | 1.18989 (1.18987 to 1.18995) | 1.23808 | 1.22326 (1.22324 to 1.22332) |
| H2 (dBc) | -64.14 | -100.58 (-106.62 to -93.97) | -59.47 | -101.48 (-116.63 to -93.69) |
| H3 (dBc) | -57.17 | -92.56 (-105.44 to -86.97) | -66.04 | -84.89 (-87.28 to -82.52) |
| in-band error beside the tone (dBc) | -54.86 | -84.22 (-91.47 to -82.75) | -57.27 | -83.11 (-85.71 to -81.69) |
| phase at the load (deg) | -9.507 | -9.406 | -9.347 | -9.312 |

The phases agree within 0.1 degree, so both sides hold the same record, and the transistors' amplitude lies 1.2 to 1.3% above the model's, the gain gap that Cl and t_fb now close (section 1.1). The transistors' in-band error lies 26 to 30 dB above the model's, as a broad floor of about -60 to -70 dBc in every 2.5 kHz bin, and their H2 and H3 are that floor rather than distortion: taken over each signal period alone they move by up to 16 dB. The suspected cause is the sample that the harness's settings misplace in single periods (section 2.8), whose feedback error the loop does not shape. 448 periods at tt read a smoothed residual against the model of 0.995 mV with the harness's settings and 0.867 mV with reltol 1e-4 alone (where the sample still spreads by about 0.5 ns), against a seed-to-seed floor of 0.19 mV for the model, so reltol alone does not close it. Each full record took about 42 CPU-minutes a corner.

The record was rerun with the loaded timing chains of section 2.9 and the settings that place the sample (reltol 5e-4 and trtol 1 from 16 periods before the signal, the warm-up at the harness's settings), over one signal period to fit the time (`make sine` with the deck of f156eba, run in a private copy of the working tree before commit; the deck now switches to reltol 2.5e-4, and the switches are written per finger since, so the record has not been repeated on the present circuit). The model took its parameters from a model bench run on the same circuits (`signoff sim signoff/calmloop.toml model --corner tt` and `model/corners.py` in that copy). At tt the two sides now agree within the model's spread over its seeds.

| Figure at tt, one signal period | transistors | model, seed 1 | model, 16 seeds |
|---|---|---|---|
| load amplitude (V) | 1.20482 | 1.20356 | 1.20325 to 1.20416 |
| H2 (dBc) | -89.20 | -76.37 | -94.80 to -67.96 |
| H3 (dBc) | -78.42 | -77.33 | -92.74 to -67.92 |
| in-band error beside the tone (dBc) | -79.77 | -78.43 | -88.34 to -71.19 |
| phase at the load (deg) | -9.424 | -9.412 | -9.414 to -9.405 |

The 25 dB gap of the earlier record was therefore the sample that the harness's settings misplace, and the amplitudes now agree within 0.1%. One signal period holds only four bins in the band, so these figures say no more than that the transistors lie inside the model's spread. At ss_hot the transistor run stopped on a time step too small at ln_b at 48.1 us, the soft-edge failure of section 2.9, so ss_hot has no such record. The two runs took 92 CPU-minutes together.

**Efficiency against output power** (`make efficiency-sweep`, idle bench at tt with DC inputs of 0.05 to 0.6 V, tree of ee1db6c). 0.42 V gives 50.8 mW at 82.7%, 0.6 V gives 87.2% and 0.05 V gives 10.9% (`doc/efficiency_tt.csv`, `doc/efficiency.png`).

**Crossings** (`make crossings`). Each block's shortest bench ran once at ss_cold from the main configuration and at three crossings from `crossings/crossings.toml`: ff at 85 C and 3.0 V with low R and C, ss at 85 C and 3.0 V with low R and C, and ff at -20 C and 3.6 V with high R and C. No block stopped working and no row was missed there. The table below gives the main figures; the deadtime figures are in `doc/bridge.md` and the clock generator's in `doc/control.md`.

| Figure | ss_cold | ff, 85 C, 3.0 V, RC low | ss, 85 C, 3.0 V, RC low | ff, -20 C, 3.6 V, RC high |
|---|---|---|---|---|
| bias ib1 (uA) | 6.33 | 16.6 | 17.9 | 6.15 |
| noise input_uvrms | 4.90 | 6.92 | 6.91 | 4.89 |
| ota1 dc_gain_db, pm_deg, cm_pm_deg | 87.9, 65.4, 92.9 | 82.9, 66.1, 95.0 | 83.2, 65.3, 94.8 | 90.3, 66.0, 92.9 |
| ota2 dc_gain_db, pm_deg, cm_pm_deg | 87.3, 71.0, 83.8 | 82.5, 73.7, 84.1 | 82.8, 71.6, 83.4 | 89.6, 74.7, 84.5 |
| ffcomp decide_ns, errors | 1.74, 0 | 1.79, 0 | 2.09, 0 | 1.15, 0 |
| cfbsettle settle_pct (50% duty) | 15.1 | 0.20 | 0.28 | 11.4 |
| startup settle_us | 0 | 0 | 0 | 0 |
| deadtime min_ns, max_ns | 2.31, 3.24 | 2.81, 3.65 | 2.90, 3.92 | 2.15, 2.74 |

The noise row names ss_hot alone, and the crossings at 85 C with low poly resistance read 6.9 uVrms against 5.95 at ss_hot, still under the 12 uVrms of the row. The missing-clock detector reaches 750 ns with high R and C, 31 ns inside its four-period limit.
