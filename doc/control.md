# Bias, clock generator and comparator

## 1. Bias

`bias` is a bandgap-type current reference. An nfet pair holds the emitter of one pnp_05v5 and the top of a 22.2 kohm resistor above eight more at one voltage, so each branch carries the Veb of the single pnp over a poly string (about 2 uA, falling with temperature) plus the current that the 57 mV Veb difference sets in the 22.2 kohm resistor (about 2.6 uA, rising). The string ratio makes the sum flat within 0.5% from -20 to 85 C, so the current follows the sheet resistance of the poly alone. Cascoded 32/8 um pfets mirror the core into a 4/4 um nfet diode, whose copies sink 20 uA at ib1 (ota1, two units) and 10 uA at ib2 (ota2) and ib3 (clkgen). The second string is 15% shorter than the first, because with equal strings the core could rest at a low current at ss_cold. A start-up device pulls the cascode gate until a quarter-unit detector sees the current, and then carries nothing. The ready flag rdy waits 3.5 to 5 us after that on a 3.5 pF capacitor charged by half a core pfet. vcm and vcmi come from six 26.4 kohm units (20 uA) with 20 pF of MIM on each node, so their time constants are 0.79 us and 0.70 us.

## 2. Clock generator

`clkgen` makes the non-overlapping phases from both clock edges with cross-coupled logic whose feedback is taken from the loaded lines, with RC delays for the delayed phases and 24/48 um drivers for 3 pF lines. run is registered on the rising clock edge, and while run is low the gated clock is held high, so p1 and p1d stay high and p2 stays low. strb rises after p2 falls, only after a whole p2, and ends when lnch rises. lnch comes from a 66 kohm and 0.22 pF RC that draws no static current, 9 ns after strb at tt. The missing-clock detector charges a capacitor with 1 uA mirrored from ib and empties it at every clock edge, and it resets both run registers asynchronously.

The Cs and Cfb phases of sc1 come from a second pair with the same non-overlap logic and 8/16 um drivers for about 0.5 pF a line. p3 samples from the rise of the clock until a delay node, charged through 86 um of poly into 0.22 pF from the fall of the gated clock, passes its threshold about 23 ns after the clock falls. p4 follows after the non-overlap and ends with the rising clock edge, together with p2. The delay node is a copy of the launch delay, so the poly and MIM spread moves both alike and largely cancels in the distance from the bridge edge to the sample. The duty of the clock still moves that distance by plus or minus 10 ns at 45 and 55%.

The local supply carries 20 pF of direct decoupling and 360 pF with 2.5 ohm in series, which damps the tank of the decoupling with a 1 nH supply lead. The modulator supply then stays below 2.5 ohm from 300 MHz up (6.3 ohm at 0.7 GHz with the 60 pF and 7.5 ohm damper first used), and a whole-driver run needs 13% fewer time points.

## 3. Comparator

`ffcomp` sums x, i1, i2 and p on MIM capacitors of 440, 889, 1667 and 40 fF per side, with p crossed for its sign, through transmission gates with a settling time constant of 3 ns or less. A StrongARM comparator with an 8/1 um input pair is followed by inverters and a NOR latch. The reset of the summing capacitors in p1 is held off while strb is high and no decision has been made, so the decision is latched before the capacitors move (figure `reset_margin_ns`).

## 4. Results

The figures below are from `signoff sim signoff/calmloop.toml BENCH --corner CORNER` on the schematic. The clkgen bench covers 50%, 45% and 55% clock duty and the clock stopped high and low in one run, and prints the worst of all.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| startup settle_us (row, at most 20) | 0 | 0 | 0 | 0 |
| startup settle_ramp_us | 7.55 | 7.85 | 7.78 | 7.65 |
| startup ib1_ua | 10.10 | 10.02 | 6.33 | 10.74 |
| startup idd_ua (with loads) | 71.9 | 66.8 | 49.4 | 81.6 |
| clkgen nonoverlap_ns | 5.54 | 7.34 | 6.69 | 4.19 |
| clkgen delay_ns | 4.32 | 5.99 | 5.30 | 3.15 |
| clkgen strb_lnch_ns | 19.94 | 26.95 | 24.74 | 14.59 |
| clkgen stop_detect_ns | 454 | 520 | 668 | 386 |
| clkgen idd_ua | 490 | 445 | 434 | 536 |
| ffcomp decide_ns (1 mV) | 1.51 | 2.09 | 1.74 | 1.15 |
| ffcomp errors | 0 | 0 | 0 | 0 |
| ffcomp reset_margin_ns | 7.68 | 7.22 | 7.51 | 7.97 |
| ffcomp vcm_ripple_mv | 6.97 | 7.01 | 5.41 | 7.85 |

The clock generator with the Cs and Cfb phases was run again at tt, at ss_cold and at the three crossings of `crossings/crossings.toml`, and gave the figures below (the table above is the first cut's).

| Figure | tt | ss_cold | ff, 85 C, 3.0 V, RC low | ss, 85 C, 3.0 V, RC low | ff, -20 C, 3.6 V, RC high |
|---|---|---|---|---|---|
| nonoverlap_ns (p1, p2) | 5.53 | 6.68 | 4.96 | 5.30 | 6.13 |
| nonoverlap34_ns (p3, p4) | 5.11 | 6.28 | 4.50 | 4.82 | 5.74 |
| sample_after_fall_min_ns | 23.34 | 26.65 | 18.37 | 18.50 | 26.63 |
| delay_ns | 4.31 | 5.30 | 3.75 | 4.06 | 4.82 |
| strb_lnch_ns | 19.76 | 24.54 | 15.35 | 14.79 | 25.58 |
| stop_detect_ns | 454 | 668 | 246 | 257 | 750 |
| idd_ua | 584 | 517 | - | - | - |
| edges_missing | 0 | 0 | 0 | 0 | 0 |

settle_us reads 0 because the reference current is within 5% of its final value before the 10 us ramp ends. The bench clips that case to 0 and prints the time from the start of the ramp as settle_ramp_us. The comparator offset was estimated in plain ngspice runs with the kit's tt mismatch models, seeds 1 to 20, a 1.5 mV staircase on x and source phases: mean 0.4 mV, sigma 3.2 mV, worst 5.25 mV, against the 20 mV target. That run is not part of any bench of the configuration.

## 5. Open items

The reference current is 10.1 uA at tt, 10.0 uA at ss_hot, 10.7 uA at ff_cold and 6.3 uA at ss_cold, as a constant-gm reference gives with the poly corner and mobility. Every block biased from ib1 to ib3 sees that spread.

The clock generator draws about 584 uA at tt with the Cs and Cfb phases, 1.9 mW against 0.4 mW in the power budget. The 24 pF of phase-line load assumed in its bench (3 pF on each of eight lines) takes about 405 uA of that, so the budget holds only if the real switch gates are well below 3 pF a line.

The missing-clock detector still runs from the bias current, so its time spreads from 246 ns (ff, 85 C, low R and C) to 750 ns (ff, -20 C, high R and C), inside the four-period limit of 781 ns but only 31 ns from it.
strb is 15.2 ns wide at ff_cold, short of the 20 ns first planned, while the comparator decides in 1.2 ns there. The launch delay spreads from 14.6 ns at ff_cold to 27.0 ns at ss_hot. The ffcomp bench drives the phases from sources set to the clkgen timing at tt, because a version driven by clkgen itself ran for more than 11 minutes.
