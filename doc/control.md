# Bias, clock generator and comparator

## 1. Bias

`bias` is a bandgap-type current reference. An nfet pair holds the emitter of one pnp_05v5 and the top of a 22.2 kohm resistor above eight more at one voltage, so each branch carries the Veb of the single pnp over a poly string (about 2 uA, falling with temperature) plus the current that the 57 mV Veb difference sets in the 22.2 kohm resistor (about 2.6 uA, rising). The string ratio makes the sum flat within 0.5% from -20 to 85 C, so the current follows the sheet resistance of the poly alone. Cascoded 32/8 um pfets mirror the core into a 4/4 um nfet diode, whose copies sink 20 uA at ib1 (ota1, two units) and 10 uA at ib2 (ota2) and ib3 (clkgen). The second string is 15% shorter than the first, because with equal strings the core could rest at a low current at ss_cold. A start-up device pulls the cascode gate until a quarter-unit detector sees the current, and then carries nothing. The ready flag rdy waits 3.5 to 5 us after that on a 3.5 pF capacitor charged by half a core pfet. vcm and vcmi come from six 26.4 kohm units (20 uA) with 20 pF of MIM on each node, so their time constants are 0.79 us and 0.70 us.

## 2. Clock generator

`clkgen` makes the non-overlapping phases from both clock edges with cross-coupled logic whose feedback is taken from the loaded lines, with RC delays for the delayed phases and 24/48 um drivers for 3 pF lines. run is registered on the rising clock edge, and while run is low the gated clock is held high, so p1 and p1d stay high and p2 stays low. strb rises after p2 falls, only after a whole p2, and ends when lnch rises. lnch comes from a 66 kohm and 0.22 pF RC that draws no static current, 9 ns after strb at tt. The missing-clock detector charges a capacitor with 1 uA mirrored from ib and empties it at every clock edge, and it resets both run registers asynchronously.

The Cs and Cfb phases of sc1 come from a second pair with the same non-overlap logic and 8/16 um drivers for about 0.5 pF a line. p3 samples from the rise of the clock until a delay node, charged through 86 um of poly into 0.22 pF from the fall of the gated clock, passes its threshold about 11 ns after the clock falls (8.3 to 15.0 ns over the corners). p4 follows after the non-overlap and ends with the rising clock edge, together with p2. The delay node is a copy of the launch delay, so the poly and MIM spread moves both alike and largely cancels in the distance from the bridge edge to the sample. The duty of the clock still moves that distance by plus or minus 10 ns at 45 and 55%.

The local supply carries 20 pF of direct decoupling and 360 pF with 2.5 ohm in series, which damps the tank of the decoupling with a 1 nH supply lead. The modulator supply then stays below 2.5 ohm from 300 MHz up (6.3 ohm at 0.7 GHz with the 60 pF and 7.5 ohm damper first used), and a whole-driver run needs 13% fewer time points.

## 3. Comparator

`ffcomp` sums x, i1, i2 and p on MIM capacitors of 440, 889, 1667 and 40 fF per side, with p crossed for its sign, through transmission gates with a settling time constant of 3 ns or less. A StrongARM comparator with an 8/1 um input pair is followed by inverters and a NOR latch. The reset of the summing capacitors in p1 is held off while strb is high and no decision has been made, so the decision is latched before the capacitors move (figure `reset_margin_ns`).

## 4. Results

The figures below come from `signoff sim signoff/calmloop.toml BENCH --corner CORNER` and, for the crossings, `signoff sim crossings/crossings.toml BENCH --corner CORNER`, on the schematic of commit 197527b (bandgap-type reference, 66 kohm launch delay, 360 pF supply damper). The clkgen bench covers 50%, 45% and 55% clock duty and the clock stopped high and low in one run, and prints the worst of all. The crossings are ff, 85 C, 3.0 V with low R and C (ff_hot_low), ss, 85 C, 3.0 V with low R and C (ss_low_rc) and ff, -20 C, 3.6 V with high R and C (ff_high_rc).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| startup settle_us (row, at most 20) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup settle_ramp_us | 8.67 | 9.02 | 9.76 | 8.23 | 8.99 | 9.24 | 8.20 |
| startup ib1_ua (ota1, two units) | 20.01 | 17.52 | 17.54 | 23.28 | 22.86 | 23.30 | 17.47 |
| startup idd_ua (with loads) | 81.6 | 69.3 | 70.4 | 97.9 | 90.4 | 92.1 | 73.7 |
| clkgen nonoverlap_ns (p1, p2) | 5.54 | 7.33 | 6.68 | 4.18 | 4.97 | 5.30 | 6.13 |
| clkgen nonoverlap34_ns (p3, p4) | 5.11 | 6.80 | 6.28 | 3.81 | 4.50 | 4.82 | 5.74 |
| clkgen delay_ns | 4.31 | 5.99 | 5.29 | 3.14 | 3.75 | 4.06 | 4.81 |
| clkgen sample_after_fall_min_ns | 11.14 | 15.01 | 13.42 | 8.33 | 9.69 | 10.06 | 12.94 |
| clkgen strb_lnch_ns | 8.79 | 11.98 | 11.09 | 6.33 | 6.52 | 6.13 | 11.75 |
| clkgen stop_detect_ns | 457 | 577 | 528 | 362 | 334 | 361 | 577 |
| clkgen idd_ua | 574 | 523 | 514 | 628 | 519 | 509 | 655 |
| clkgen edges_missing | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ffcomp decide_ns (1 mV) | 1.51 | 2.08 | 1.72 | 1.15 | 1.78 | 2.08 | 1.15 |
| ffcomp errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ffcomp reset_margin_ns | 7.68 | 7.23 | 7.52 | 7.96 | 7.46 | 7.23 | 7.96 |
| ffcomp vcm_ripple_mv | 5.97 | 5.83 | 4.59 | 7.01 | 6.36 | 5.39 | 6.81 |

settle_us reads 0 because the reference current is within 5% of its final value before the 10 us ramp ends. The bench clips that case to 0 and prints the time from the start of the ramp as settle_ramp_us. The comparator offset was estimated in plain ngspice runs with the kit's tt mismatch models, seeds 1 to 20, a 1.5 mV staircase on x and source phases: mean 0.4 mV, sigma 3.2 mV, worst 5.25 mV, against the 20 mV target. That run is not part of any bench of the configuration.

## 5. Open items

The reference current for ota1 spreads from 17.5 uA (ss_hot, ff_high_rc) to 23.3 uA (ff_cold, ss_low_rc), -12.7% to +16.4% of tt, because the current follows the poly sheet resistance alone.

The clock generator draws 509 to 655 uA, about 1.9 mW at tt against 0.4 mW in the power budget. Its bench loads each phase line with 3 pF, about ten times the switch gates of the driver, so the figure is high for the driver itself.

The missing-clock detector runs from the bias current, so it fires 334 ns (ff_hot_low) to 577 ns (ss_hot) after the last edge, inside the four periods (781 ns) but before two periods at ff_cold and at ff_hot_low. A larger timing capacitor would centre the fast end and push the slow end past four periods.

strb is 6.8 ns wide at ff_cold, because it ends when lnch rises, while the comparator decides in 1.2 ns there. The ffcomp bench drives the phases from sources set to the clkgen timing at tt, because a version driven by clkgen itself ran for more than 11 minutes.
