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

Everything after the comparator runs in continuous time. Each half-bridge switches a source of VDDP or ground through its on-resistance into its prefilter and its external filter (90 uH with 0.5 ohm, 80 nF to ground, 15 nF and 32 ohm across both sides). Cfb joins the prefilter node during p3, starting from the charge of its last sample after the p4 short (the mean of the two sides), and the ffcomp Cp joins in p2 from its reset at vcm. The network is linear, so it is integrated exactly between the events of the period, and a bridge edge is placed on a 1 ps grid within a 20 ns window after lnch. The on-resistance of the side's switch enters as the mean of the two plus the difference, which is taken from the inductor current at the start of each interval.

The edge of each side falls at the VDD/2 crossing after lnch that the bridge's own current sweep gives for that edge kind and that side's inductor current at lnch, interpolated linearly between the sweep points (plus and minus 2, 5, 10, 20 and 40 mA) and held beyond 40 mA. A hard edge (a rise with current out of the node, a fall with current into it) therefore lags a soft one by the dead time, and the inductor ripple decides the kind near each zero crossing of the load current.

The events of one period, timed from the clock rise, are listed below. Their times come from the block run of the first integrator with the clock generator at 50% duty (section 2).

| Event | Instant | Action |
|---|---|---|
| end of p2 | t_b | pb sampled, decision made |
| p3 rises | t_p3 | Cfb joins the prefilter |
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
| capacitors | netlist text | every coefficient |

The first-integrator run flips the input by 0.8 V differential and the prefilter inputs by 2.7 V per side (through the prefilter's 4.7 kohm) at every clock rise, so that both steps add in i1, and then both by a quarter. For each move it takes i1 when p4 opens (the comparator's view) and just before the next p4 (the settled value). An overshoot counts as settled. The same run gives the instants of the period from the clock generator alone, each phase and lnch at VDD/2 against the clock rise, and the hard edge adds the bridge's own crossing delay from the sweep.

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

The figures below come from `signoff sim signoff/calmloop.toml model --corner CORNER`, with ota1 and sc1 extracted from their layouts and every other block from its schematic, with the summing capacitors of ffcomp as they stood in the netlist at the time of the run (Cx, C1, C2 and Cp of 440, 889, 1667 and 40 fF).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sndr_db (row at ss_hot: at least 85, stretch 90) | 85.69 | 81.13 | 78.05 | 80.76 |
| sndr_min_db, sndr_max_db | 85.18, 86.18 | 80.72, 81.65 | 77.04, 78.77 | 80.49, 81.11 |
| sndr_fixed_edges_db | 85.98 | 86.68 | 78.20 | 82.45 |
| deadtime_residual_dbc | -97.4 | -82.5 | at most -85.9 | -85.7 |
| deadtime_resolution_dbc | -97.8 | -94.5 | -85.9 | -93.4 |
| psrr_217_db (stretch 70) | 92.3 | 82.6 | 76.7 | 78.4 |
| psrr_floor_db | 96.3 | 95.0 | 88.1 | 92.9 |
| sndr_bits_db | 47.3 | 43.9 | 46.0 | 50.9 |
| i1_peak, i2_peak | 0.22, 0.14 | 0.27, 0.14 | 0.70, 0.47 | 0.22, 0.13 |

The block parameters of the same runs are listed below.

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tau_prefilter_t | 1.009 | 1.321 | 1.253 | 0.751 |
| R (kohm), C (pF) | 4.69, 42.0 | 5.49, 46.95 | 5.21, 46.95 | 3.93, 37.28 |
| ota1_gain_db, ota1_ugf_mhz | 87.2, 15.9 | 83.3, 12.9 | 87.9, 17.6 | 89.7, 19.9 |
| alpha_p4 (move of about 0.2 V) | 0.9966 | 0.918 | 0.474 | 1.000 |
| alpha_p4_small (about 0.05 V) | 0.9959 | 0.960 | 0.947 | 0.9998 |
| ron_p_ohm, ron_n_ohm | 0.887, 0.908 | 1.175, 1.219 | 0.889, 0.857 | 0.686, 0.715 |
| t_b, t_p3, t_launch (ns) | 1.81, 9.81, 12.02 | 2.37, 13.27, 16.25 | 1.98, 11.93, 14.64 | 1.45, 7.30, 8.91 |
| t_a, t_p2 (ns) | 108.56, 109.42 | 112.37, 113.51 | 110.83, 111.81 | 105.79, 106.49 |
| edge_to_sample_ns | 91.8 | 89.9 | 90.9 | 93.0 |
| edge_spread_ns | 2.03 | 2.76 | 2.44 | 1.56 |
| noise_input_uvrms | 5.71 | 5.89 | 4.85 | 5.60 |
| c1, c2, g | 0.266, 0.250, 8.59e-4 | 0.270, 0.250, 8.67e-4 | 0.270, 0.250, 8.67e-4 | 0.262, 0.250, 8.52e-4 |
| kd, k1, k2, kp | 0.0508, 0.0873, 0.1091, 0.0131 | 0.0511, 0.0874, 0.1090, 0.0135 | 0.0511, 0.0874, 0.1090, 0.0135 | 0.0506, 0.0872, 0.1092, 0.0126 |

The bench takes 140 to 153 s of CPU a corner on one thread, 96 to 110 s of it in ngspice (most of that in the first-integrator run) and 33 to 35 s in the model. Its edge_to_sample_ns lies within 0.2 ns of the drive bench's figure at 50% duty at every corner (calmloop design notes, section 3).

At ss_hot, the corner of the row, the fixed-edge records reach 86.7 dB and the current-dependent edges take the load to 81.1 dB, so the dead-time residual (-82.5 dBc) decides the row there. The sample falls 89.9 ns after the hard edge, about 4 ns before the W = 1 point of a 1.3 T prefilter (calmloop: architecture and budgets, section 5.1), and the loop returns too little of each edge error. At ff_cold the sample falls 93.0 ns after the edge, later than the W = 1 point of a 0.75 T prefilter, and the residual is -85.7 dBc. At ss_cold the fixed-edge records fall as low as the others (78.2 dB) and the integrator states grow three times, because the p4 transfer has moved only 47% of a 0.18 V move when the comparator decides.

## 5. Tests

`tests/test_loop.py` and `tests/test_model_bench.py` hold the tests of the model and the bench, with their inputs in `tests/cases/model_*`. They are listed below.

| Test | Known answer |
|---|---|
| ideal loop (40 ps prefilter, no on-resistance, fixed edges, settled, no noise) | bit stream equals the linearised loop, NTF and both input paths filtered from the quantization error, within 1e-8 over 3000 periods; NTF zero at sqrt(g c2) |
| ideal loop load | tone at the load equals Cs/Cfb times the input times 32/33, within 0.2% |
| SNDR of a sine with white noise, and with a harmonic at -80 dBc | expected SNDR within 0.3 dB, and 80 dB within 0.01 dB |
| phasor beside a tone | 10 uV at f0 + 217 Hz next to a 1.2 V tone, within 2% |
| edge weight at 0.25, 0.47 and 0.75 T | W(x) = (T/tau) exp(-x/tau)/(1 - exp(-T/tau)) within 0.2% |
| edge delay lookup | signed currents pick the right end of an asymmetric table |
| hard edges at sample instants with W of 1.41 and 0.69 | the tone at the load moves by (4/pi)(1 - W) times the lost volt-seconds per period, within 40%, with the sign of 1 - W |
| capacitors of a case netlist | every coefficient capacitor by area and count, with unordered nodes and continuation lines |
| missing capacitor, missing capacitor corner, missing, garbled, repeated or non-finite figure, simulator error, failed deck, no environment | the bench fails |

## 6. Open items

- The comparator offset is a fixed figure from the comparator's mismatch record, not a block run of this bench.
- Supply ripple is applied to VDDP alone, and the bridge supply carries no lead impedance.
- The second integrator is ideal, and ota1 settling enters only through alpha at two move sizes, held beyond them.
- Each bridge edge is a step at its VDD/2 crossing, the prefilter resistor and capacitors are linear, and Cp adds no capacitance to the prefilter while it is joined.
- The clock duty is 50% only, and the resonator and sc2 have no settling error.
- psrr_217_db is resolved above its floor at every corner, but sndr_db moves by about 1 dB between tone placements, and the residual at ss_cold is below its resolution.
