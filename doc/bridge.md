# Bridge and prefilter

## 1. Bridge

The bridge (`circuits/bridge.spice`) takes the loop decision `q` into a master-slave flip-flop on the rising edge of `lnch`, drives each half-bridge through a dead-time gate driver and switches the outputs between `vddp` and `vss`. When the stored decision is high, `outp` is driven to `vddp` and `outn` to `vss`. The flip-flop runs from `vdd` and the drivers and switches from `vddp`. Both supplies are assumed to be within a few hundred millivolts of each other, because the flip-flop outputs and `run` drive `vddp` gates without a level shifter.

The flip-flop makes both polarities of the decision, so the `qb` port carries no load. Each of its latches holds its node with a weak 0.42/2 um keeper instead of a clocked feedback gate, so the input gate overrides the stored value as soon as it conducts. With clocked feedback the slave's hold path could fight the master through the slave's input gate, and in a whole-driver run with loose time-step tolerances the flip-flop kept its old decision when the `lnch` edge fell inside one time step. While `run` is low the flip-flop is held reset (decision low), all four switches are off and both outputs are held at VDDP/2 by the hold divider. When `run` rises the bridge turns on at once from the reset state (`outp` low, `outn` high), and the first `lnch` edge after that takes `q`. `run` is expected to change away from the `lnch` rising edge.

Each first driver stage senses the gate of the opposite switch of its half-bridge. Turn-off goes through strong parallel devices. Turn-on goes through a short-channel series stack (2/0.5 um p for the high side, 1/0.5 um n against a 12 um p for the low side), which switches the next stage only after the other gate has passed the stage threshold, so a switch can never be commanded on while the other gate is still above (below) it. The dead time is that crossing plus the on-edge of the taper, whose last stage (32 um) sets it to about 2.2 ns at ff_cold, the fastest case. Short channels keep the spread over the corners to that of the taper, about 1.6 times, where long-channel stacks slowed 2.5 times.

The hold divider is 2 x 50 kohm of res_high_po per side between `vddp` and `vss`, switched by a 12 um p and a 4 um n device that are on only while `run` is low. It presents a 25 kohm source at VDDP/2 and draws about 33 uA per side. The value keeps the en-low state well under the idle budget and still holds the outputs within 1 mV of VDDP/2 against the off-state leakage of the bridge at every corner. Both supplies carry a damped on-chip decoupling capacitor (20 pF with 15 ohm on `vdd`, 50 pF with 7.5 ohm on `vddp`), whose series resistor is near sqrt(L/C) of a 1 nH supply lead.

The main devices are listed in the following table.

| Device | Size | Reason |
|---|---|---|
| high-side switch | pfet_g5v0d10v5 152 fingers of 50/0.5 um in parallel (m 152) | 0.89 ohm at tt |
| low-side switch | nfet_g5v0d10v5 48 fingers of 50/0.5 um in parallel (m 48) | 0.91 ohm at tt |
| high-side gate buffer | 2/6, 8/24, 32/120 um | 2 ns off and 3 to 4 ns on edges at tt |
| low-side gate buffer | 1/3, 6/18, 32/32 um | 1.3 ns off and 3 to 4 ns on edges at tt, holds the gate low against dV/dt |
| dead-time stacks | 2/0.5 um p, 1/0.5 um n, three in series | 2.5 to 3.2 ns of dead time at tt |

Junction areas follow one rule: a single finger has ad = as = 0.29 W and pd = ps = 2 (W + 0.29), and a device with nf fingers has ad = as = 0.29 W and pd = ps = W + 0.58 nf. The four switches are written as their fingers in parallel, each with its share of the junctions (ad = as = 14.5 um2, pd = ps = 50.58 um). The kit's 5 V models put a fixed body network of 50 ohm resistors behind each device, whatever its width, so one 152-finger device sees its drain diode through about 25 ohm, and at a soft edge the inductor current drove the node 1.5 to 1.8 V past the rail; per finger the diodes clamp as the drawn switch, with a body tie in every finger, would (design notes, section 1.4, item 14).

## 2. Prefilter

Each side of the prefilter (`circuits/prefilt.spice`) is a res_high_po of w = 3 um and l = 42.1 um from the bridge output to `pp` (`pn`), and four cap_mim_m3_1 squares of 72.3 um from `pp` (`pn`) to `vss`. The sheet resistance of res_high_po is 325 ohm/sq at nominal (370 high, 277 low) plus a head resistance of 345.8/(w + 0.156) ohm. The width of 3 um gives a body mismatch of 2.06%/sqrt(3 x 42.1) = 0.18% per side. The thermal noise of the resistor does not depend on its width.

The resistance, capacitance and time constant per side were computed in an ngspice AC run of the cell alone, with the kit's parameter files of each corner. They are listed below.

| Corner | Process, res, cap | Temperature | R (kohm) | C (pF) | tau (ns) | tau / T |
|---|---|---|---|---|---|---|
| tt | tt, nominal, nominal | 27 C | 4.69 | 42.0 | 197 | 1.01 |
| ss_hot | ss, high, high | 85 C | 5.49 | 46.95 | 258 | 1.32 |
| ss_cold | ss, high, high | -20 C | 5.21 | 46.95 | 245 | 1.25 |
| ff_cold | ff, low, low | -20 C | 3.93 | 37.28 | 147 | 0.75 |

The feedback capacitor (3.4 pF) draws charge from the prefilter once per period, so the prefilter gain is 1/(1 + R Cfb fs), 0.924 at tt.

## 3. Bench results

The `deadtime` bench drives the bridge with `q` and `qb` from 50 ohm sources with 1 ns edges, a `lnch` pulse 20 ns after each decision and `run` rising after 150 ns. The outputs are loaded by the prefilter, a lumped 3.45 pF per side for Cfb and the summing capacitor, and the external filter, whose capacitors start at VDDP/2. The 53-period pattern has idle toggling, runs of ones and zeros and toggling under load current in both directions, so that every edge of both half-bridges is met with the current either way. Dead time is taken between the 50% gate crossings of every edge. The delay runs from the 50% crossing of `lnch` to the 50% crossing of each output, and the mean over all edges is given with its extremes. The on-resistance is taken at the end of the runs with the load current flowing, and the loss is the supply energy less the energy delivered at the outputs over eight idle periods with 0.5 edges per period and output.

The figures of the deadtime bench on the schematic are listed below: the four corners from the CI run of 13ab74a (`.ci/run` in a clean clone), with the switches written per finger, and the crossings from `crossings/crossings.toml`, made earlier with one device per switch and not rerun.

| Corner or crossing | min_ns | max_ns | first cut |
|---|---|---|---|
| tt | 2.558 | 3.220 | 4.40 to 5.21 |
| ss_hot | 3.204 | 3.890 | 6.01 to 7.21 |
| ss_cold | 2.296 | 3.221 | 4.64 to 5.43 |
| ff_cold | 2.155 | 2.745 | 3.38 to 4.06 |
| ff, 85 C, 3.0 V, R and C low | 2.809 | 3.651 | 5.24 to 6.40 |
| ss, 85 C, 3.0 V, R and C low | 2.903 | 3.917 | 6.01 to 7.21 |
| ff, -20 C, 3.6 V, R and C high | 2.146 | 2.743 | 3.38 to 4.04 |

At tt the launch-to-output delay is 3.88 ns on average (2.55 to 4.72 ns), the on-resistance 0.887 ohm (p) and 0.908 ohm (n), and the idle loss 0.600 mW.

The bench also sweeps the load current with a stiff source between outp and outn, the external filter disconnected, in ten short runs at plus and minus 2, 5, 10, 20 and 40 mA (p for current out of outp, m for current into it). For each edge kind it prints the crossing of VDD/2 after the rising edge of lnch, as `node_outp_rise_p10ma_ns` and so on, for the loop model. The table below gives the crossings at tt in ns, from the same CI run.

| Current (mA) | outp rise | outp fall | outn rise | outn fall |
|---|---|---|---|---|
| -40 | 2.70 | 4.77 | 4.40 | 3.09 |
| -20 | 2.97 | 4.67 | 4.31 | 3.40 |
| -10 | 3.49 | 4.64 | 4.28 | 4.08 |
| -5 | 4.36 | 4.59 | 4.23 | 4.41 |
| -2 | 4.44 | 4.55 | 4.18 | 4.48 |
| +2 | 4.52 | 4.50 | 4.14 | 4.55 |
| +5 | 4.53 | 4.46 | 4.07 | 4.57 |
| +10 | 4.57 | 4.14 | 3.23 | 4.60 |
| +20 | 4.60 | 3.42 | 2.67 | 4.66 |
| +40 | 4.69 | 3.12 | 2.41 | 4.77 |

`overlap_v` is the largest gate drive that both switches of one half-bridge have at the same moment, 0.48 to 0.60 V over the corners, from the gate kick at hard edges; the switches pass 1 mA at 0.60 V (n) and 0.71 V (p) at ff and 85 C. No row holds it.

The longest delays belong to hard-switched edges, where the output waits for the whole dead time, and the shortest to edges that the load current commutes during the dead time.

Further transient runs outside the benches, made with one device per switch and not repeated since, checked the following. Channel currents of the four switches, signed by their terminal voltages, never overlap by more than 0.16 mA (0.05 pC per edge) at any of the four corners, so the dead time prevents shoot-through. With `run` low the outputs sit within 1 mV of VDDP/2 (without filter initial conditions) at the four corner conditions. After `run` falls, both gates of each half-bridge reach their off state within 1.6 to 2.6 ns and stay off.

## 4. Simulation cost

The `deadtime` bench takes 14 to 16 s of CPU time on one thread per corner with the current sweep. The first cut's bench (53 periods, 24 output edges) took 18 to 20 s and about 19 000 time points, measured with two runs in parallel on a shared machine. A 50-period run of the same bench with idle toggling (0.5 edges per period and output) has 18 600 time points and took 10.3 s and 14.6 s of CPU time in two runs, so the figures vary with the load of the machine. Each `lnch` edge costs about 60 time points and each output edge about 250, with the sign-off tolerance reltol = 1e-4.

## 5. Open items

The shortest dead time leaves only 0.15 ns over the 2 ns row, at ff with high R and C, and the longest (3.9 ns at ss_hot) is the shortest found with this topology. With the switches per finger the whole driver runs at reltol 2.5e-4 and trtol 1, which the sample's timing chains need, at every corner (design notes, section 2.10); with one device per switch it stopped on a time step too small at a soft edge at ss_hot (section 2.9). The `run` falling case and the en-low hold are not part of a sign-off bench.
