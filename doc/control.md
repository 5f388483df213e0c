# Bias, clock generator and comparator

## 1. Bias

`bias` is a bandgap-type current reference. An nfet pair holds the emitter of one pnp_05v5 and the top of a 22.2 kohm resistor above eight more at one voltage, so each branch carries the Veb of the single pnp over a poly string (about 2 uA, falling with temperature) plus the current that the 57 mV Veb difference sets in the 22.2 kohm resistor (about 2.6 uA, rising). The string ratio makes the sum flat within 0.5% from -20 to 85 C, so the current follows the sheet resistance of the poly alone. Cascoded 32/8 um pfets mirror the core into a 4/4 um nfet diode, whose copies sink 20 uA at ib1 (ota1, two units) and 10 uA at ib2 (ota2) and ib3 (clkgen). The second string is 15% shorter than the first, because with equal strings the core could rest at a low current at ss_cold. A start-up device pulls the cascode gate until a quarter-unit detector sees the current, and then carries nothing. The ready flag rdy waits 3.5 to 5 us after that on a 3.5 pF capacitor charged by half a core pfet. vcm and vcmi come from six 26.4 kohm units (20 uA) with 20 pF of MIM on each node, so their time constants are 0.79 us and 0.70 us.

## 2. Clock generator

`clkgen` makes the non-overlapping phases from both clock edges with cross-coupled logic whose feedback is taken from the loaded lines, with RC delays for the delayed phases and 24/48 um drivers for 3 pF lines. run is registered on the rising clock edge, and while run is low the gated clock is held high, so p1 and p1d stay high and p2 stays low. strb rises after p2 falls, only after a whole p2, and ends when lnch rises. lnch comes from a 66 kohm and 0.19 pF RC that draws no static current, 9 ns after strb at tt. The missing-clock detector charges a capacitor with 1 uA mirrored from ib and empties it at every clock edge, and it resets both run registers asynchronously.

The Cs and Cfb phases of sc1 come from a second pair with the same non-overlap logic and 8/16 um drivers for about 0.5 pF a line. p3 samples from the end of p4 until the node late rises, and p4 follows after the non-overlap and ends with the next rising clock edge. late is set by a delay-locked loop, so the sampling instant (the fall of p3, where Cs and Cfb open) stands a fixed fraction of the period after lnch whatever the clock duty, plus a poly and MIM delay that follows the time constant tau of one prefilter side. The target is

t_a - t_lnch = 0.445 T + 0.045 tau

with T the clock period (195.3125 ns). It is the best instant that the loop model finds at tt, ss_hot, ss_cold and ff_cold, within 0.3 ns, that is 95.8, 98.5, 97.9 and 93.5 ns after lnch, and it is held within 0.5 ns at every duty from 45 to 55%.

The loop runs from the buffered clock ck from start-up on, whether run is high or not. A pulse at every rising clock edge, about 3 ns long from ck and the complement of its RC-delayed copy, clears two ramp capacitors of 0.4 pF (lock ramp) and 0.175 pF (sample ramp), which two equal 8/2 um pfets then charge from one control node ctl. From the instant at which the lock ramp passes the threshold of an inverter until the next pulse, a 1 uA copy of ib charges ctl, and the pulse itself draws 1 uA from it. In lock the two charges are equal, so the lock ramp passes its threshold one pulse width before the next rising edge, and the falling edge of the clock takes no part. The sample ramp runs through the same swing to the threshold of an equal inverter with 0.44 of the capacitance, so it fires at that fraction of the lock ramp's time, and the threshold and the output resistance of the pfets cancel in the ratio. ctl sits on 3.2 pF, which leaves a third to a half of a timing error after each period at tt. While the missing-clock detector sees no clock, at start-up and after a stop, ctl is held at the gate of the ib diode, where the sample ramp first fires at 0.4 (ff_cold) to 0.7 (ss_hot) of its locked time. The loop then always approaches lock from the fast side, where its phase detector is proportional. Started from the slow side it would gain only one pulse width of charge a period.

The output of the sample ramp (fire) charges the delay node through 135 um of 0.5 um poly into 0.22 pF, and late rises where the node passes an inverter threshold. The node is a longer copy of the launch delay, so the difference of the two follows the RC of the prefilter's own poly and MIM. The clock-rise pulse clears the node directly and holds p4 off, so p4 ends with the rising clock edge as before. The loop has 28 transistors and three MIM capacitors (3.8 pF in all), and the gate that held late off while the clock was high is gone.

In the clkgen bench, sample_after_launch_d50_ns, _d45_ns and _d55_ns are the time from the rise of lnch to the fall of p3, averaged over the last four periods of each duty before the clock stop, and lock_periods counts the clock periods from the first edge until the firing of the sample ramp stays within 0.25 ns of its final value. The table below gives them from `signoff sim signoff/calmloop.toml clkgen --corner CORNER` on the schematic, with the target and the worst error of the three duties against it.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sample_after_launch_d50_ns | 95.71 | 99.26 | 98.30 | 93.04 |
| sample_after_launch_d45_ns | 95.68 | 99.27 | 98.30 | 93.02 |
| sample_after_launch_d55_ns | 95.70 | 99.29 | 98.31 | 93.03 |
| target, 0.445 T + 0.045 tau | 95.8 | 98.5 | 97.9 | 93.5 |
| worst error (ns) | -0.12 | +0.79 | +0.41 | -0.48 |
| lock_periods | 6 | 9 | 6 | 4 |
| nonoverlap34_ns | 5.11 | 6.80 | 6.28 | 3.81 |
| idd_ua | 656.9 | 582.9 | 566.4 | 744.3 |

Every node of the sample, delay, lock, launch and reset-pulse chains drives a 5 um MIM square (55 fF), with 4/8 um second stages. A node of a few fF can switch inside one time step of the whole-driver settings, which moved the sample by up to 6.7 ns from period to period, and with the loads the whole-driver settings (reltol 2.5e-4, trtol 1) place every event within 0.043 ns of a tight reference at all four corners (`doc/design_notes.md`, sections 2.8 to 2.10). The loads are slower at the slow corners, so the sample stands 0.79 ns late against the target at ss_hot and 0.48 ns early at ff_cold, and the spread over duty fell to 0.01 to 0.03 ns. The table comes from that circuit. The crossings of the earlier circuit are not repeated here. The model bench of the CI run of 13ab74a, which runs the clock generator with the first integrator at 50% duty, gives sndr_db at the load of 85.58, 86.61, 86.82 and 82.46 dB at tt, ss_hot, ss_cold and ff_cold, with t_a 107.43, 115.41, 112.90 and 101.60 ns after the clock rise; the whole driver of the same run samples at 107.456 to 107.490, 115.450 to 115.473, 112.962 to 112.990 and 101.610 to 101.650 ns (sampletime bench).

The loop adds about 70 uA at tt to idd_ua (44 uA before the chain loads), much of it through the threshold inverters while the ramps cross them slowly and in charging the 55 fF loads. Threshold inverters 4 um long save 24 uA at tt, but their longer delay moves the sample by about 9 ns and needs the sample cap and the delay node set again, which was not done.

The loop leaves the en-low state only when the lock flag is set, after en rises, after power-up and after the clock returns from a stop. The flag lock is a third input of the gate that joins en and rdy in front of the run register, so run rises at the first rising clock edge after all three are high. lock comes from a switched-capacitor period counter of ten transistors. A 0.4 pF bucket is held at vdd through a pfet gated by present while the clock is absent, together with the preset of ctl, and through a second pfet while rdy is low, when a third pfet presets ctl as well. The clock can run through the whole supply ramp, so without the rdy presets both the count and the loop would start long before the bias is ready, and at ss_cold the sample fired 11 ns after the clock rise, against about 90 ns when locked, in the period in which run first rose. In every low clock phase it shares its charge with a cup of about 29 fF (a 24 fF MIM and the junctions of its two switches), which the ramp reset pulse empties after every rising edge. The bucket keeps 0.933 (ss_hot) to 0.937 (ff_cold) of its voltage in each period, and an inverter with its threshold at 0.455 to 0.47 of vdd raises lock after the 11th or 12th low phase. A weak 1/4 um nfet then pulls the bucket empty, so lock switches cleanly and holds until present falls, when the preset pfet overrides it. After a stop high the clock returns with a falling edge, whose share is partly lost to the preset, and lock rises one period earlier.

A count of clock periods was chosen over a lock detector. The sample must be within 0.25 ns of its locked time, about 90 ns after the clock rise, so a detector would have to resolve about 0.5 ns on the lock ramp, while the loop always starts from the same preset and its convergence from there is fixed at each corner. A count set for the slowest corner therefore holds at every start. A four-bit ripple counter of the run register's flip-flops needs 86 transistors and made a whole-driver run 22% slower (`doc/design_notes.md`, section 1.5). The switched-capacitor count needs ten. Its length follows a capacitor ratio and an inverter threshold, so it moves by a period over the corners instead of being exact, and it waits 11 periods at ss_hot, where the sample needs 10, and 12 elsewhere, 6 to 8 periods more than the sample needs at tt, ss_cold and ff_cold.

The clkgen bench runs 18 periods at 50% duty from the first clock edge, with en rising at 1 us, and 13 periods after each of the two stops. For each start it prints the lock count (lock_periods and its two restart copies, with the same rule against the 13th firing of that start) and the period of the rising clock edge at which run first rises, counted from 0 at the first rising edge of the start. run_after_lock_periods is the smallest difference of the two over the three starts and must be 1 or more. The table below gives them from `signoff sim signoff/calmloop.toml clkgen --corner CORNER` on the schematic with the loaded chains.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lock_periods (first clock) | 6 | 9 | 6 | 4 |
| lock_periods_stop_high | 5 | 3 | 7 | 3 |
| lock_periods_stop_low | 6 | 8 | 5 | 4 |
| run_period_start | 12 | 11 | 12 | 12 |
| run_period_stop_high | 11 | 10 | 11 | 11 |
| run_period_stop_low | 12 | 11 | 12 | 12 |
| run_after_lock_periods | 6 | 2 | 4 | 8 |

The counter draws no static current. In the whole-driver benches, whose clock starts at 0.5 ns, run now rises 2.15 to 2.35 us into the run instead of at the first edge after en at 1 us, and the clock-stop, power-up and en-release runs with the flag are recorded in `doc/design_notes.md`, section 3. Two cases are open there: at power-up at ff_cold run still rises with the sample 45 ns from its locked time, and after a stop high at ff_cold the whole driver's run register followed the flag 4.5 ns after it rose, in the low clock phase.

The local supply carries 20 pF of direct decoupling and 360 pF with 2.5 ohm in series, which damps the tank of the decoupling with a 1 nH supply lead. The modulator supply then stays below 2.5 ohm from 300 MHz up (6.3 ohm at 0.7 GHz with the 60 pF and 7.5 ohm damper first used), and a whole-driver run needs 13% fewer time points.

## 3. Comparator

`ffcomp` sums x, i1, i2 and p on MIM capacitors of 440, 889, 1667 and 40 fF per side, with p crossed for its sign, through transmission gates with a settling time constant of 3 ns or less. A StrongARM comparator with an 8/1 um input pair is followed by inverters and a NOR latch. The reset of the summing capacitors in p1 is held off while strb is high and no decision has been made, so the decision is latched before the capacitors move (figure `reset_margin_ns`).

## 4. Results

The figures below come from `signoff sim signoff/calmloop.toml BENCH --corner CORNER` and, for the crossings, `signoff sim crossings/crossings.toml BENCH --corner CORNER`, on the schematic of commit 197527b (bandgap-type reference, 66 kohm launch delay, 360 pF supply damper); the clkgen rows come from the same benches with the delay-locked sample. The clkgen bench covers 50%, 45% and 55% clock duty and the clock stopped high and low in one run, and prints the worst of all. The crossings are ff, 85 C, 3.0 V with low R and C (ff_hot_low), ss, 85 C, 3.0 V with low R and C (ss_low_rc) and ff, -20 C, 3.6 V with high R and C (ff_high_rc).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| startup settle_us (row, at most 20) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup settle_ramp_us | 8.67 | 9.02 | 9.76 | 8.23 | 8.99 | 9.24 | 8.20 |
| startup ib1_ua (ota1, two units) | 20.01 | 17.52 | 17.54 | 23.28 | 22.86 | 23.30 | 17.47 |
| startup idd_ua (with loads) | 81.6 | 69.3 | 70.4 | 97.9 | 90.4 | 92.1 | 73.7 |
| clkgen nonoverlap_ns (p1, p2) | 5.54 | 7.33 | 6.68 | 4.18 | 4.97 | 5.30 | 6.13 |
| clkgen nonoverlap34_ns (p3, p4) | 5.11 | 6.80 | 6.28 | 3.81 | 4.50 | 4.82 | 5.74 |
| clkgen delay_ns | 4.31 | 5.99 | 5.29 | 3.14 | 3.75 | 4.06 | 4.81 |
| clkgen sample_after_launch_min_ns (locked) | 95.53 | 98.27 | 97.63 | 93.37 | 94.32 | 94.54 | 96.88 |
| clkgen lock_periods | 6 | 9 | 6 | 4 | 5 | 5 | 6 |
| clkgen strb_lnch_ns | 8.98 | 12.22 | 11.28 | 6.48 | 6.73 | 6.37 | 11.91 |
| clkgen stop_detect_ns | 457 | 577 | 528 | 362 | 334 | 361 | 577 |
| clkgen idd_ua | 618 | 551 | 538 | 695 | 558 | 535 | 726 |
| clkgen edges_missing | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ffcomp decide_ns (1 mV) | 1.51 | 2.08 | 1.72 | 1.15 | 1.78 | 2.08 | 1.15 |
| ffcomp errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ffcomp reset_margin_ns | 7.68 | 7.23 | 7.52 | 7.96 | 7.46 | 7.23 | 7.96 |
| ffcomp vcm_ripple_mv | 5.97 | 5.83 | 4.59 | 7.01 | 6.36 | 5.39 | 6.81 |

settle_us reads 0 because the reference current is within 5% of its final value before the 10 us ramp ends. The bench clips that case to 0 and prints the time from the start of the ramp as settle_ramp_us. The comparator offset was estimated in plain ngspice runs with the kit's tt mismatch models, seeds 1 to 20, a 1.5 mV staircase on x and source phases: mean 0.4 mV, sigma 3.2 mV, worst 5.25 mV, against the 20 mV target. That run is not part of any bench of the configuration.

## 5. Open items

The reference current for ota1 spreads from 17.5 uA (ss_hot, ff_high_rc) to 23.3 uA (ff_cold, ss_low_rc), -12.7% to +16.4% of tt, because the current follows the poly sheet resistance alone.

The clock generator draws 535 to 726 uA, about 2.0 mW at tt against 0.4 mW in the power budget. Its bench loads each phase line with 3 pF, about ten times the switch gates of the driver, so the figure is high for the driver itself.

The missing-clock detector runs from the bias current, so it fires 334 ns (ff_hot_low) to 577 ns (ss_hot) after the last edge, inside the four periods (781 ns) but before two periods at ff_cold and at ff_hot_low. A larger timing capacitor would centre the fast end and push the slow end past four periods.

strb is 6.8 ns wide at ff_cold, because it ends when lnch rises, while the comparator decides in 1.2 ns there. The ffcomp bench drives the phases from sources set to the clkgen timing at tt, because a version driven by clkgen itself ran for more than 11 minutes.
