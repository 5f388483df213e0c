# Loop model

## 1. Design

The loop model (`model/loop.py`) runs the loop of section 5 of calmloop: architecture and budgets period by period, with its parameters taken from block simulations that the `model` bench (`model/bench.py`) makes at the same corner. Every SNDR and rejection figure is taken at the load, from the mean differential load voltage of each period.

The sampled part is written in units of VDD, as in the architecture:

    i1[n+1] = lam1 i1[n] + gam1 (c1 (u[n] + w[n] - pa[n]) - g i2[n])
    i2[n+1] = i2[n] + c2 i1[n]
    v[n+1]  = sgn(kd ub[n] + k1 i1c[n] + k2 i2[n+1] - kp pb[n] + off)
    i1c[n]  = i1[n] + alpha (i1[n+1] - i1[n])

Here u = (Cs/Cfb) x/VDD is the input when Cs and Cfb open, ub the input when the summing capacitors open at the end of p2, pa and pb the differential prefilter voltage at those two instants, and w the input-referred white noise. The first integrator has a finite OTA gain A, which gives lam1 = (Ci1 (1 + 1/A) + Cin/A)/D and gam1 = Ci1/D with D = Ci1 (1 + 1/A) + (Cs + Cfb + Cg + Cin)/A, where Cin is the input capacitance of the pair. The comparator decides at the end of p2, when the p4 transfer has moved only the part alpha of its way; the rest settles before the next transfer. alpha falls with the size of the move when ota1 slews, and the model interpolates it between two block points and holds it beyond them.

The coefficients come from the capacitors read from the netlist that the bench simulates, as listed below. s1 = 0.3 and s2 = 0.2 are the integrator scales of the behavioural loop, so c1, c2 and g compare directly with the architecture. The summing coefficients are each capacitor over the total on the comparator input, so the decision is the voltage of that node over VDD.

| Coefficient | From |
|---|---|
| c1 | Cfb/(s1 Ci1) |
| c2 | s1 Cs2/(s2 Ci2) |
| g | s2 Cg/(s1 Ci1), Cg the T-network of sc1 |
| kd, k1, k2, kp | Cx/(Cs/Cfb), s1 C1, s2 C2 and Cp of ffcomp, over Cx + C1 + C2 + Cp + top-plate wiring |

Each MIM capacitor is taken as Ca (w + dw)(l + dw) m, with Ca and dw from the capacitor corner file that the run's header includes. The extracted sc1 gives one instance per unit, the schematics give counts, and both are read alike.

Everything after the comparator runs in continuous time. Each half-bridge switches a source of VDDP or ground through its on-resistance into its prefilter and its external filter (90 uH with 0.5 ohm, 80 nF to ground, 15 nF and 32 ohm across both sides). Each prefilter side charges Cl in p3, which is Cfb with the parasitic capacitance of its plate and switches, from the charge of its last sample after the p4 short (the mean of the two sides). The charge leaves the prefilter at once at t_fb, the mean instant of that charge in the block run, and Cl stays on the node until t_a. The ffcomp Cp joins in p2 from its reset at vcm. With Cl and t_fb the sample at t_a reads the bridge voltage times the droop H, and the loop holds that sample at Cs/Cfb times the input, so the gain at the load is (Cs/Cfb)(32/33)/H. For a constant bridge voltage, with f = Cl/(C + Cl), E0 = exp(-(T - t_a + t_fb)/(R C)) and E1 = exp(-(t_a - t_fb)/(R (C + Cl))),

    H = (1 - f E1 - (1 - f) E0 E1)/(1 - (1 - f) E0 E1)

A later t_fb leaves less time for the prefilter to recover before the sample, so it lowers H and raises the gain. The network is linear, so it is integrated exactly between the events of the period, and a bridge edge is placed on a 1 ps grid within a 20 ns window after lnch. When t_fb falls inside that window, the window holds the join as well. The on-resistance of the side's switch enters as the mean of the two plus the difference, which is taken from the inductor current at the start of each interval.

The edge of each side falls at the VDD/2 crossing after lnch that the bridge's own current sweep gives for that edge kind and that side's inductor current at lnch, interpolated linearly between the sweep points (plus and minus 2, 5, 10, 20 and 40 mA) and held beyond 40 mA. A hard edge (a rise with current out of the node, a fall with current into it) therefore lags a soft one by the dead time, and the inductor ripple decides the kind near each zero crossing of the load current. A record can add a random timing error of a given rms to every edge, drawn for each side from a stream of its own seed, and the ripple frequency can differ from record to record.

The events of one period, timed from the clock rise, are listed below. Their times come from the block runs of the first integrator with the clock generator at 50% duty (section 2).

| Event | Instant | Action |
|---|---|---|
| end of p2 | t_b | pb sampled, decision made |
| p3 rises | t_p3 | Cs and Cfb start to sample |
| Cfb's charge leaves the prefilter | t_fb | Cl joins the prefilter node |
| lnch rises | t_launch | each side switches at t_launch plus its crossing delay |
| Cs and Cfb open | t_a | pa and u sampled, p4 and int2 transfers |
| p2 rises | t_p2 | Cp joins the prefilter |

## 2. Parameters

The bench simulates its blocks in its own decks in the run folder, through the corner's header and netlist, and fails if a run reports an error or a figure is missing, repeated or not a number. The runs are listed below.

| Block run | Deck | Parameters |
|---|---|---|
| prefilter alone | AC run written by the bench | R at 1 kHz, C at 100 kHz, per side |
| ota1 in its network | `benches/ota1_ac.sp` | DC gain and loop UGF in p2 |
| ota1 noise | `benches/noise.sp` | in-band and folded noise, pair gate capacitance |
| bridge | `benches/deadtime.sp` | crossing table of the current sweep, on-resistance |
| first integrator and clock generator | transient written by the bench | alpha at two moves, t_b, t_p3, t_launch, t_p2, t_a |
| first integrator with held inputs | transient written by the bench | Cl and t_fb |
| capacitors | netlist text | every coefficient |

The first-integrator run flips the input by 0.8 V differential and the prefilter inputs by 2.7 V per side (through the prefilter's 4.7 kohm) at every clock rise, so that both steps add in i1, and then both by a quarter. For each move it takes i1 when p4 opens (the comparator's view) and just before the next p4 (the settled value). An overshoot counts as settled. The same run gives the instants of the period from the clock generator alone, each phase and lnch at VDD/2 against the clock rise, and the hard edge adds the bridge's own crossing delay from the sweep.

The run with held inputs sets x to +0.4 V and drives the prefilter nodes from stiff sources, through zero-volt sources, at 51/18 times that, with the same bias, clock generator and loads. In periods 10 and 11 after en it takes the charge that integ1 draws from pp and pn over the period, over their difference when p3 opens, as Cl, and the first moment of that charge in time, from the clock rise, as t_fb. The stiff source leaves out the prefilter's own capacitance in series with the switch, which shortens the switch's time constant by about 10% in the driver.

The input-referred noise per sample is 4kT(1 + Cfb/Cs)/Cs plus OSR times the sum of the squares of the in-band and folded noise of the noise deck, applied as white noise at u. The comparator offset is not simulated. It is the worst trip point of the comparator's 20 fixed-seed mismatch runs (Bias, clock generator and comparator, section 4), 5.25 mV referred to x, held in the bench as a constant, because an offset after two integrators is suppressed by the loop. The modulator supply only moves common-mode nodes, which the differential model does not hold, so supply ripple is applied to VDDP alone.

## 3. Figures

The bench prints the figures below, with the block parameters and coefficients it used.

| Figure | Definition |
|---|---|
| sndr_db | mean in dB of eight records of 2^17 periods after 4096 of warm-up, -6 dBFS (0.4 V peak differential), coherent tones on the odd bins 19 to 33 (742 to 1289 Hz), Hann window, 20 Hz to 20 kHz, at the load |
| sndr_fixed_edges_db | the same records with every edge at one fixed delay, the mean of the sweep |
| deadtime_residual_dbc | mean in-band noise and distortion power added by the current-dependent edges, paired record by record against the fixed-edge records, over the mean tone power |
| deadtime_resolution_dbc | twice the standard error of that mean; a smaller residual reads as this bound |
| psrr_217_db | 100 mV peak of 217 Hz on VDDP, tone on bin 25 (977 Hz), eight records; products at 217 Hz and f0 -+ 217 Hz averaged as phasors, with the coherent tone and its harmonics removed; the largest against 100 mV |
| psrr_floor_db | the rejection that the spread of that average alone would read |
| sndr_bits_db | the bit stream in band, which carries the loop's correction of the edge errors |
| edge_to_sample_ns | t_a less the hard outp edge at 40 mA |

## 4. Results

The figures below come from one run of the bench at commit 5c9162a, `signoff sim signoff/calmloop.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`, with ota1 and sc1 extracted from their layouts and every other block from its schematic. The summing capacitors of ffcomp are Cx, C1, C2 and Cp of 440, 889, 1667 and 40 fF at tt, for k1 = 4, k2 = 5 and kp = 0.6 in the units of the behavioural loop, and ota1 is biased from the flat reference. The block parameters of this run are kept in `tests/cases/model_corner_*.json` (`model/corners.py`), from which the longer model runs start.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sndr_db (row at ss_hot: at least 85, stretch 90) | 85.75 | 81.83 | 85.13 | 80.92 |
| sndr_min_db, sndr_max_db | 85.22, 86.29 | 81.35, 82.11 | 84.67, 85.49 | 80.66, 81.44 |
| sndr_fixed_edges_db | 85.97 | 86.40 | 87.16 | 82.38 |
| deadtime_residual_dbc | at most -95.7 | -83.7 | -89.4 | -86.4 |
| deadtime_resolution_dbc | -95.7 | -94.2 | -96.9 | -93.6 |
| psrr_217_db (stretch 70) | 93.7 | 85.7 | 90.6 | 82.3 |
| psrr_floor_db | 93.3 | 95.1 | 95.0 | 91.0 |
| sndr_bits_db | 47.2 | 44.0 | 45.2 | 51.0 |
| i1_peak, i2_peak | 0.22, 0.14 | 0.26, 0.14 | 0.26, 0.15 | 0.22, 0.13 |

The block parameters of the same run are listed below.

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tau_prefilter_t | 1.009 | 1.321 | 1.253 | 0.751 |
| R (kohm), C (pF) | 4.69, 42.0 | 5.49, 46.95 | 5.21, 46.95 | 3.93, 37.28 |
| ota1_gain_db, ota1_ugf_mhz | 82.1, 29.0 | 75.2, 22.0 | 84.5, 31.4 | 86.2, 39.6 |
| alpha_p4 (move of about 0.21 V) | 0.9998 | 0.987 | 0.9964 | 1.000 |
| alpha_p4_small (about 0.05 V) | 0.9999 | 0.992 | 0.9976 | 1.000 |
| ron_p_ohm, ron_n_ohm | 0.887, 0.908 | 1.175, 1.219 | 0.889, 0.856 | 0.686, 0.715 |
| t_b, t_p3, t_launch (ns) | 1.82, 9.82, 12.03 | 2.38, 13.28, 16.26 | 1.99, 11.94, 14.65 | 1.46, 7.31, 8.92 |
| t_a, t_p2 (ns) | 108.57, 109.43 | 112.38, 113.52 | 110.84, 111.82 | 105.80, 106.50 |
| edge_to_sample_ns | 91.8 | 90.0 | 90.9 | 93.1 |
| edge_spread_ns | 2.03 | 2.78 | 2.44 | 1.55 |
| noise_input_uvrms | 5.58 | 5.77 | 4.78 | 5.48 |
| c1, c2, g | 0.266, 0.250, 8.59e-4 | 0.270, 0.250, 8.67e-4 | 0.270, 0.250, 8.67e-4 | 0.262, 0.250, 8.52e-4 |
| kd, k1, k2, kp | 0.0508, 0.0873, 0.1091, 0.0131 | 0.0511, 0.0874, 0.1090, 0.0135 | 0.0511, 0.0874, 0.1090, 0.0135 | 0.0506, 0.0872, 0.1092, 0.0126 |

The run took 4 min 42 s of wall time and 9 min 7 s of CPU for the four corners, two at a time, beside other simulations on the machine. Each corner took 93 to 106 s of CPU in ngspice and 34 to 37 s in the model. The bench's edge_to_sample_ns lies within 0.2 ns of the drive bench's figure at 50% duty at every corner (calmloop design notes, section 3).

At ss_hot, the corner of the row, the fixed-edge records reach 86.4 dB and the current-dependent edges take the load to 81.8 dB, so the dead-time residual (-83.7 dBc) decides the row there. The sample falls 90.0 ns after the hard edge, 3 ns before the best instant that the model finds (section 7.1). With the flat bias, ota1 settles the p4 transfer at ss_cold (alpha 0.996, where the model's first run read 0.47), so ss_cold reaches 87.2 dB with fixed edges and 85.1 dB at the load. At ff_cold the fixed-edge records give only 82.4 dB: with a prefilter of 0.75 T the quantization share itself misses 85 dB there, and the residual of -86.4 dBc takes the load to 80.9 dB. The timing measures are run on the model in section 7.

With the Cs and Cfb sample locked to the clock period (tree of ee1db6c, `.ci/run` in a clean clone), the bench reads sndr_db of 85.77, 85.97, 86.75 and 83.02 dB at tt, ss_hot, ss_cold and ff_cold, deadtime_residual_dbc of -96.9, -96.8, -96.7 and -94.8 dBc, psrr_217_db of 90.9, 90.5, 96.7 and 88.0 dB, and edge_to_sample_ns of 90.60, 91.83, 92.06 and 89.40 ns. The drive bench of the same run reads 87.99, 91.20, 91.03 and 88.76 ns for the whole driver, so the model's sampling instant, taken from its own clock-generator run, is 0.6 to 2.6 ns later than the driver's. This is listed in `signoff/pending` as sample_timing_agreement.

With Cl and t_fb from their own block run (`signoff sim signoff/calmloop.toml model --corner tt` and `--corner ss_hot` on the tree of c49d050 with that run added), the bench reads the figures below. ss_cold and ff_cold have not been run with it.

| Figure | tt | ss_hot |
|---|---|---|
| Cfb read from the netlist, Cl (pF) | 3.771, 4.116 | 4.261, 4.612 |
| t_p3, t_fb (ns) | 9.61, 17.02 | 13.01, 24.15 |
| sndr_db | 85.35 (85.77 before) | 85.44 (85.97 before) |
| sndr_fixed_edges_db, deadtime_residual_dbc | 85.91, -94.5 | 86.58, -91.8 |
| sndr_db with the sample 1 ns later | not run | 86.62 |

The feedback run adds about 90 s of ngspice CPU to the bench (198 s against 104 to 114 s). The later and larger charge lowers the prefilter's droop H by 1.3% at ss_hot and moves the point where the loop returns an edge error in full about 1 ns later, so the built sample now lies about 1 ns early on the model and the residual rises by 5 dB.

## 5. Tests

`tests/test_loop.py`, `tests/test_model_bench.py` and `tests/test_measures.py` hold the tests of the model, the bench and the longer runs, with their inputs in `tests/cases/model_*`. They are listed below.

| Test | Known answer |
|---|---|
| ideal loop (40 ps prefilter, no on-resistance, fixed edges, settled, no noise) | bit stream equals the linearised loop, NTF and both input paths filtered from the quantization error, within 1e-8 over 3000 periods; NTF zero at sqrt(g c2) |
| ideal loop load | tone at the load equals Cs/Cfb times the input times 32/33, within 0.2% |
| Cfb's charge at t_fb before lnch, in the edge span, later in the window and after p2 (4.7 kohm, 42 pF, Cl of 4.4 pF) | DC load equals Cs/Cfb times the input times 32/33 over H, within 0.2% |
| launch window holding the join | end state equals the interval stepped through the plant with the join and both edges as events, within 1 nV |
| SNDR of a sine with white noise, and with a harmonic at -80 dBc | expected SNDR within 0.3 dB, and 80 dB within 0.01 dB |
| phasor beside a tone | 10 uV at f0 + 217 Hz next to a 1.2 V tone, within 2% |
| edge weight at 0.25, 0.47 and 0.75 T | W(x) = (T/tau) exp(-x/tau)/(1 - exp(-T/tau)) within 0.2% |
| edge delay lookup | signed currents pick the right end of an asymmetric table |
| hard edges at sample instants with W of 1.41 and 0.69 | the tone at the load moves by (4/pi)(1 - W) times the lost volt-seconds per period, within 40%, with the sign of 1 - W |
| capacitors of a case netlist | every coefficient capacitor by area and count, with unordered nodes and continuation lines |
| missing capacitor, missing capacitor corner, missing, garbled, repeated or non-finite figure, simulator error, failed deck, no environment | the bench fails |
| recorded corners | tau and edge_to_sample_ns as the bench printed them, supply and temperature of the limits file; a missing block log, a garbled figure or a simulator error in a recorded run fails |
| edge jitter | the edge times of a jittered record spread by the rms asked for within 3%, with no mean and no correlation between the sides; zero jitter leaves the record unchanged |
| ripple frequency per record | the high side's source follows each record's own ripple exactly |
| duty, locked sample and servo table | the sample and p2 move by the drive bench's shifts; a locked sample lies its fraction of T after lnch at every corner; a servo table holds one delay plus the error with the sign of each entry's dead time |
| best placement and locked fraction | the highest point of a sweep in either order; the crossing of two peaked curves for the worst corner; a best point at the end of the sweep fails |
| budget spectra | a harmonic at -80 dBc within 0.2 dB and white noise within 10%; a share below its resolution reads as the bound |

## 6. Open items

- The comparator offset is a fixed figure from the comparator's mismatch record, not a block run of this bench.
- Supply ripple is applied to VDDP alone, and the bridge supply carries no lead impedance.
- The second integrator is ideal, and ota1 settling enters only through alpha at two move sizes, held beyond them.
- Cl joins the prefilter at one instant. In the circuit it charges through its switches (about 1.1 kohm at ss_hot, a time constant of about 5 ns with Cl), so the Cfb sample lags the prefilter node by about that time, which the model does not hold.
- Each bridge edge is a step at its VDD/2 crossing, the prefilter resistor and capacitors are linear, and Cp adds no capacitance to the prefilter while it is joined.
- The bench runs at 50% clock duty only. The longer runs move the Cfb sample and p2 by the shift that the drive bench shows at 45% and 55%, and keep the p4 settling of 50%, which at 55% is slightly optimistic (a p4 shorter by about 10 ns). The resonator and sc2 have no settling error.
- psrr_217_db is resolved above its floor at every corner, but sndr_db moves by about 1 dB between tone placements, and the residual at ss_cold is below its resolution.

## 7. Longer runs

The longer runs below started from the block parameters of the run of section 4, as then recorded in `tests/cases/model_corner_*.json` (the files hold the model run at 13ab74a since, and `doc/error_budget.md` was regenerated from them; the other runs were not), and use the bench's eight records of 2^17 periods at every point. They are listed below with the script that makes each one and its user CPU time on two processes, beside other simulations on the machine.

| Run | Command | CPU |
|---|---|---|
| timing measures | `python3 model/measures.py -j 2` | 5070 s, 43 min 44 s (156 model runs, in two calls) |
| SNDR against level | `python3 model/longruns.py level -j 2` | 295 s, 2 min 30 s |
| supply ripple against frequency | `python3 model/longruns.py ripple -j 2` | 321 s, 2 min 42 s |
| tau, duty and supply, and stability | `python3 model/longruns.py sweep -j 2` | 614 s, 5 min 12 s |
| error budget | `python3 model/budget.py -j 2`, written to `doc/error_budget.md` | 1616 s, 13 min 33 s |

### 7.1 Timing measures

The clock duty is modelled as the shift of the Cfb sample (and of the p2 rise after it) that the drive bench shows from 50% to 45% and 55% duty: -9.68 and +9.87 ns at ss_hot, -9.64 and +10.08 ns at ff_cold, and their mean at tt and ss_cold. The p4 settling stays at its 50% value. The table below gives sndr_db at the load with today's timing, and the same records with every edge at one delay.

| Duty | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 45% | 73.74, fixed 86.19 | 70.06, fixed 86.05 | 71.80, fixed 86.82 | 76.89, fixed 83.30 |
| 50% | 85.75, fixed 85.97 | 81.83, fixed 86.40 | 85.13, fixed 87.16 | 80.92, fixed 82.38 |
| 55% | 72.35, fixed 85.78 | 74.38, fixed 86.64 | 73.91, fixed 87.26 | 71.88, fixed 81.84 |

The sample was then moved in 1 ns steps from 10 ns before to 10 ns after today's instant. The best sample falls 90.8, 93.0, 91.9 and 90.1 ns after the hard edge at tt, ss_hot, ss_cold and ff_cold, which is 1 ns earlier, 3 ns later, 1 ns later and 3 ns earlier than today, and 0.489, 0.507, 0.498 and 0.481 T after lnch. The table below gives sndr_db and deadtime_residual_dbc against the error of placement about each corner's best instant.

| Placement error | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| -6 ns | 76.45, -76.9 | 76.53, -77.0 | 76.28, -76.7 | 77.52, -78.8 |
| -4 ns | 79.12, -80.1 | 79.79, -80.8 | 79.16, -79.9 | 79.88, -82.6 |
| -3 ns | 80.90, -82.6 | 81.83, -83.7 | 80.89, -82.1 | 80.83, -85.2 |
| -2 ns | 82.78, -85.6 | 83.98, -87.4 | 82.95, -85.0 | 81.95, -88.5 |
| -1 ns | 84.65, -89.8 | 86.06, -95.2 | 85.13, -89.4 | 83.17, -95.6 |
| 0 | 85.87, -96.4 | 86.24, -98.2 | 86.91, -98.7 | 83.20, -95.7 |
| +1 ns | 85.75, -95.7 | 84.60, -88.8 | 86.72, -96.4 | 82.83, -93.6 |
| +2 ns | 84.15, -88.7 | 82.18, -84.0 | 84.92, -89.0 | 82.06, -91.4 |
| +3 ns | 82.41, -84.8 | 80.15, -81.2 | 82.73, -84.7 | 80.92, -86.4 |
| +4 ns | 80.46, -81.9 | 78.37, -79.0 | 80.65, -81.7 | 79.85, -83.5 |
| +6 ns | 77.45, -78.1 | 75.39, -75.7 | 77.39, -77.9 | 77.53, -79.3 |

At ss_hot, 85 dB needs the sample within about 1.5 ns before and 0.8 ns after the best instant. The best instant itself moves by 5.2 ns of launch-to-sample time over the corners, because the W = 1 point moves with tau and the bridge's own delay (lnch to the hard edge, 3.8 ns at ff_cold, 6.2 ns at ss_hot) moves with the corner.

For a sample locked to T after lnch, the fraction that keeps the worst corner highest (0.4919 T, read from the placement sweeps on a 0.1 ns grid) and the fraction best at ss_hot (0.5075 T) were each run with lock errors of -1, 0 and +1 ns. The table below gives sndr_db. The locked sample does not move with the duty, so the same figures hold at 45% and 55%.

| Locked sample, lock error | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.4919 T, -1 ns | 85.62 | 79.54 | 82.65 | 82.76 |
| 0.4919 T, 0 | 85.96 | 81.59 | 84.68 | 81.76 |
| 0.4919 T, +1 ns | 85.18 | 84.07 | 86.42 | 80.75 |
| 0.5075 T, -1 ns | 83.36 | 86.08 | 86.72 | 79.58 |
| 0.5075 T, 0 | 81.30 | 86.27 | 84.93 | 78.42 |
| 0.5075 T, +1 ns | 79.58 | 84.50 | 82.89 | 77.31 |

Servoed edges put every edge at the latest crossing of the bridge's sweep, whatever its current and kind, with a random error of each edge (0.2 or 0.5 ns rms) or a table error of each entry. A table error with dead signs is positive on every entry above its kind's midrange and negative on the others, so it leaves a small dead time of the same sign as the real one; random signs are drawn from a fixed seed. The table below gives sndr_db.

| Servoed edges | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 45%, no error | 86.23 | 86.11 | 86.78 | 83.30 |
| 45%, 0.2 ns rms | 85.67 | 85.65 | 86.29 | 83.25 |
| 45%, 0.5 ns rms | 83.52 | 83.71 | 84.59 | 81.75 |
| 50%, no error | 85.79 | 86.73 | 86.88 | 82.54 |
| 50%, 0.2 ns rms | 86.04 | 86.51 | 87.01 | 82.56 |
| 50%, 0.5 ns rms | 85.82 | 86.20 | 86.96 | 82.28 |
| 55%, no error | 85.57 | 86.87 | 87.11 | 81.64 |
| 55%, 0.2 ns rms | 85.08 | 86.61 | 86.83 | 80.95 |
| 55%, 0.5 ns rms | 83.12 | 86.16 | 86.23 | 77.98 |
| 50%, table +-0.1 ns, dead signs | 86.10 | 86.12 | 86.88 | 83.01 |
| 50%, table +-0.25 ns, dead signs | 86.07 | 84.89 | 86.09 | 82.43 |
| 50%, table +-0.5 ns, dead signs | 85.92 | 82.49 | 84.48 | 79.67 |
| 50%, table +-0.1 ns, random signs | 85.93 | 86.23 | 87.01 | 81.90 |
| 50%, table +-0.25 ns, random signs | 85.90 | 86.28 | 86.73 | 80.76 |
| 50%, table +-0.5 ns, random signs | 86.14 | 85.48 | 86.39 | 78.16 |

Servoed edges reach 85 dB at ss_hot at all three duties when the servo holds each edge within 0.2 ns rms and its table within 0.1 ns of dead-sign error (0.25 ns of random error). A table error of 0.25 ns with dead signs gives 84.9 dB, and 0.5 ns rms of edge error at 45% duty gives 83.7 dB, because the sample then lies 10 ns before the W = 1 point and the loop returns less of each edge's error. A sample locked to T misses 85 dB at ss_hot at +1 ns of lock error even at its best fraction, and that fraction costs 4.6 and 4.8 dB at tt and ff_cold against their own best instants. At ff_cold no measure reaches 85 dB, because its fixed-edge records give only 81.6 to 83.3 dB: the quantization share at a prefilter of 0.75 T, not the dead time, decides there.

### 7.2 SNDR against level

The tone plays on the bench's eight tones at levels from -80 to 0 dBFS (0 dBFS is 0.8 V peak differential). The table below gives the mean sndr_db of the eight records, with the integrator peaks at the top levels.

| Level (dBFS) | tt | ss_hot |
|---|---|---|
| -80 | 12.3 | 7.2 |
| -70 | 22.6 | 17.1 |
| -60 | 32.4 | 29.0 |
| -50 | 41.7 | 38.5 |
| -40 | 52.4 | 51.8 |
| -30 | 62.5 | 63.5 |
| -20 | 72.6 | 74.4 |
| -10 | 82.3 | 79.4 |
| -6 | 85.7 | 82.0 |
| -3 | 88.5 | 81.5 |
| -1 | 88.2 | 77.6 |
| 0 | 84.3 (i1 0.30, i2 0.21) | 72.2 (i1 0.34, i2 0.37) |

The dynamic range (SNDR at -60 dBFS plus 60 dB) is 92.4 dB at tt and 89.0 dB at ss_hot. At ss_hot the SNDR peaks at -6 dBFS and falls by 10 dB to full scale, because the dead-time error grows with the load current, while at tt it keeps rising to -3 dBFS. The records at -60 dBFS spread by up to 5.4 dB between tones. The gain at the tone is 2.990 to 2.992 V/V at tt and 3.073 to 3.076 V/V at ss_hot from -50 to 0 dBFS.

### 7.3 Supply ripple against frequency

100 mV peak of ripple on VDDP plays at each frequency with the tone at -6 dBFS on bin 25 (977 Hz). The table below gives the rejection, the worst of the products at the ripple frequency and at f0 -+ fr in band, each averaged as a phasor over the eight records.

| Ripple (Hz) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 100 | 93.1 | 83.5 | 88.5 | 79.3 |
| 217 | 90.8 | 83.6 | 95.7 | 78.1 |
| 500 | 94.6 | 83.3 | 92.9 | 78.2 |
| 2000 | 87.9 | 85.5 | 85.8 | 78.5 |
| 5000 | 88.8 | 84.1 | 88.8 | 79.5 |
| 10000 | 94.2 | 85.5 | 88.5 | 80.4 |
| 20000 | 85.2 | 84.2 | 96.1 | 79.3 |

The worst case is 78.1 dB at ff_cold (217 Hz), above the stretch row's 70 dB. The products beside the tone (f0 -+ fr) set the figure at most frequencies. At ss_hot and ff_cold every figure lies 5 dB or more inside the floor that the spread of its average alone would read (90 to 103 dB). At tt and ss_cold several products are small enough to lie within 3 dB of their floor, and at ss_cold at 20 kHz beyond it, where the figure reads as at least 93 dB. At 217 Hz these figures differ from psrr_217_db of section 4 by 2.1 to 5.1 dB. The tone level here is computed as 0.8 V times 10^(-6/20) and the bench's differs from it in the ninth digit, which changes the bit pattern of every record, so the two are separate draws of the same average and a single figure is good to a few dB.

### 7.4 Prefilter tau, clock duty and supply

The loop ran with the tt block parameters, the prefilter's resistor set for tau of 0.76, 1.0 and 1.32 T, the duty as in section 7.1 and the supply (modulator and bridge) at 3.0 and 3.6 V. The table below gives sndr_db at the load and, after the slash, the fixed-edge records.

| tau, duty | 3.0 V | 3.6 V |
|---|---|---|
| 0.76 T, 45% | 72.53 / 84.86 | 71.21 / 83.65 |
| 0.76 T, 50% | 80.14 / 84.30 | 79.09 / 82.77 |
| 0.76 T, 55% | 68.08 / 83.74 | 66.87 / 81.93 |
| 1.0 T, 45% | 74.11 / 86.93 | 72.96 / 85.55 |
| 1.0 T, 50% | 86.49 / 86.61 | 84.87 / 85.24 |
| 1.0 T, 55% | 72.82 / 86.18 | 71.53 / 85.25 |
| 1.32 T, 45% | 75.70 / 86.68 | 73.88 / 85.89 |
| 1.32 T, 50% | 86.07 / 86.89 | 84.79 / 86.01 |
| 1.32 T, 55% | 77.52 / 86.81 | 76.23 / 85.66 |

With fixed edges the worst point is 81.9 dB (0.76 T, 55%, 3.6 V) and the best 86.9 dB, so the present coefficients miss the architecture's aim of a mean of 88.5 dB everywhere, and miss 85 dB at 0.76 T whatever the edges. The higher supply costs 0.8 to 1.8 dB with fixed edges at the same input. With current-dependent edges every point at 45% or 55% duty lies between 66.9 and 77.5 dB.

The loop model was also released at DC inputs from 0.2 to 1.2 of full scale with the bridge low, at each corner's parameters, for 8192 periods. It settles at every corner up to 1.05 of full scale (a modulation index of 0.86 at ss_hot and ss_cold, where the index counts the switch drops). At 1.1 of full scale it runs away at ss_hot and ss_cold (index 0.89 to 0.90, i2 growing past 0.98 against 0.2 in normal operation), and ff_cold and tt hold to 1.2. The model's integrators have no swing limit, so a runaway stands for a loop that has lost control. The burst recovery of the plan was not run. The behavioural loop of `model/coefficients.py` (stability_table) cycles at none of the levels of 0.2 to 0.9 at the corners' tau of 0.75 to 1.32 T and p4 settling of 0.8 to 1.
