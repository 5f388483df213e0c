# Bridge and prefilter

## 1. Bridge

The bridge (`circuits/bridge.spice`) takes the loop decision `q` into a static master-slave flip-flop on the rising edge of `lnch`, drives each half-bridge through a dead-time gate driver and switches the outputs between `vddp` and `vss`. When the stored decision is high, `outp` is driven to `vddp` and `outn` to `vss`. The flip-flop runs from `vdd` and the drivers and switches from `vddp`. Both supplies are assumed to be within a few hundred millivolts of each other, because the flip-flop outputs and `run` drive `vddp` gates without a level shifter.

The flip-flop makes both polarities of the decision, so the `qb` port carries no load. While `run` is low the flip-flop is held reset (decision low), all four switches are off and both outputs are held at VDDP/2 by the hold divider. When `run` rises the bridge turns on at once from the reset state (`outp` low, `outn` high), and the first `lnch` edge after that takes `q`. `run` is expected to change away from the `lnch` rising edge.

Each first driver stage senses the gate of the opposite switch of its half-bridge. Turn-off goes through strong parallel devices. Turn-on goes through a weak long-channel series stack (1/1.7 um p for the high side, 1/5 um n for the low side), which charges the next stage only after the other gate has passed the stage threshold. That stack delay sets the dead time, and a switch can never be commanded on while the other gate is still above (below) the sensing threshold.

The hold divider is 2 x 50 kohm of res_high_po per side between `vddp` and `vss`, switched by a 12 um p and a 4 um n device that are on only while `run` is low. It presents a 25 kohm source at VDDP/2 and draws about 33 uA per side. The value keeps the en-low state well under the idle budget and still holds the outputs within 1 mV of VDDP/2 against the off-state leakage of the bridge at every corner. Both supplies carry a damped on-chip decoupling capacitor (20 pF with 15 ohm on `vdd`, 50 pF with 7.5 ohm on `vddp`), whose series resistor is near sqrt(L/C) of a 1 nH supply lead.

The main devices are listed in the following table.

| Device | Size | Reason |
|---|---|---|
| high-side switch | pfet_g5v0d10v5 7600/0.5 um, nf 152 | 0.89 ohm at tt |
| low-side switch | nfet_g5v0d10v5 2400/0.5 um, nf 48 | 0.91 ohm at tt |
| high-side gate buffer | 2/6, 8/24, 40/120 um | 2 ns off and 3 ns on edges |
| low-side gate buffer | 1/3, 6/18, 32/48 um | 1.3 ns off and 2.3 ns on edges, holds the gate low against dV/dt |
| dead-time stacks | 1/1.7 um p, 1/5 um n, three in series | 4.4 to 5.2 ns of dead time at tt |

Junction areas follow one rule: a single finger has ad = as = 0.29 W and pd = ps = 2 (W + 0.29), and a device with nf fingers has ad = as = 0.29 W and pd = ps = W + 0.58 nf.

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

The figures of `signoff sim signoff/calmloop.toml deadtime --corner CORNER` on the schematic are listed below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| min_ns | 4.40 | 6.01 | 4.64 | 3.38 |
| max_ns | 5.21 | 7.21 | 5.43 | 4.06 |
| delay_ns (mean) | 5.21 | 6.77 | 5.58 | 4.14 |
| delay_min_ns | 2.61 | 3.20 | 2.69 | 2.23 |
| delay_max_ns | 7.24 | 9.95 | 7.79 | 5.48 |
| ron_p_ohm | 0.887 | 1.175 | 0.889 | 0.686 |
| ron_n_ohm | 0.908 | 1.219 | 0.857 | 0.715 |
| iload_ma | 24.1 | 21.8 | 21.9 | 26.4 |
| idle_loss_mw | 0.514 | 0.396 | 0.398 | 0.660 |
| idle_prefilter_mw | 0.908 | 0.696 | 0.725 | 1.127 |

The longest delays belong to hard-switched edges, where the output waits for the whole dead time, and the shortest to edges that the load current commutes during the dead time.

Further transient runs outside the benches checked the following. Channel currents of the four switches, signed by their terminal voltages, never overlap by more than 0.16 mA (0.05 pC per edge) at any of the four corners, so the dead time prevents shoot-through. With `run` low the outputs sit within 1 mV of VDDP/2 (without filter initial conditions) at the four corner conditions. After `run` falls, both gates of each half-bridge reach their off state within 1.6 to 2.6 ns and stay off.

## 4. Simulation cost

The `deadtime` bench (53 periods, 24 output edges) takes 18 to 20 s of CPU time on one thread per corner and about 19 000 time points, measured with two runs in parallel on a shared machine. A 50-period run of the same bench with idle toggling (0.5 edges per period and output) has 18 600 time points and took 10.3 s and 14.6 s of CPU time in two runs, so the figures vary with the load of the machine. Each `lnch` edge costs about 60 time points and each output edge about 250, with the sign-off tolerance reltol = 1e-4.

## 5. Open items

The bridge has not been run inside the whole driver, so its efficiency at 50 mW and its idle share are known only from the block bench. The `lnch`-to-output delay is 5.2 ns on average at tt, below the 10 ns first planned, and spreads from 2.6 to 7.2 ns with the edge type and the load current. The `run` falling case and the en-low hold are not part of a sign-off bench.
