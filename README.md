# calmloop

calmloop is a closed-loop class-D headphone driver for a 32 ohm earpiece, built on SKY130 with the 5 V devices from one 3.3 V supply (3.0 to 3.6 V, -20 to 85 C). A single-bit, second-order, input-feedforward switched-capacitor delta-sigma loop runs at 5.12 MHz (OSR 128 over 20 Hz to 20 kHz) and drives an H-bridge. The feedback capacitors of the first integrator sample the bridge outputs through an on-chip RC prefilter, so dead time, on-resistance and supply ripple reach the loop and are noise-shaped with the quantization error. The gain is 3 V/V, set by the ratio of the input to the feedback capacitors, and full scale is 0.8 V peak differential at the input.

```
 inp,inn ──┬─────────────────────────────────────────────┐ direct path
           │   ┌──────────┐      ┌──────────┐      ┌─────┴───────┐   ┌──────────────┐  outp ── LC ──┬──
           └──►│ integ1   ├─i1──►│ integ2   ├─i2──►│ ffcomp      ├──►│ bridge       ├────────       32 ohm
               │ ota1+sc1 │      │ ota2+sc2 │      │ sum, comp,  │ q │ flip-flop,   │  outn ── LC ──┴──
               └────▲─────┘      └──────────┘      │ SR latch    │   │ dead time,   │
                    │ Cfb samples p                └─────▲───────┘   │ H-bridge     │
                    │                                    │ p         └──────┬───────┘
                    └────────────── p ◄── prefilt (RC) ◄─┴──────────────────┘
   clk, en ──► clkgen ──► phases, strobe, launch, run       bias ──► currents, vcm, vcmi, rdy
```

## Results

The figures below come from `.ci/run` of commit 13ab74a in a clean clone with an empty HOME. ota1 and sc1 are simulated from their extracted layouts (capacitance only, with the fingers of each transistor folded into one device) and every other block from its schematic; the SNDR, ripple and loop-coefficient rows come from the loop model with parameters from block runs at the same corner. The timing chains of the clock generator carry 55 fF on every node, each bridge switch is written as its fingers in parallel (so that the kit's fixed body network does not hold its drain diode off at a soft edge), and every whole-driver bench runs at reltol 2.5e-4 and trtol 1, the long ones after a warm-up of 120 periods at looser settings. Against a tight reference of the same circuit these place the sample, lnch and the hard edge within 0.043 ns in every period at all four corners (`doc/design_notes.md`, section 2.10), and drive's ten hard edges lie within 0.01 to 0.04 ns of each other in their time to the sample.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| SNDR at -6 dBFS, 1 kHz, at the load | at least 85 dB at ss_hot | 86.61 dB | ss_hot | loop model |
| input-referred noise, 20 Hz to 20 kHz (estimate from `.noise` and kT/C) | at most 12 uVrms | 6.06 uVrms | ss_hot | extracted ota1 |
| closed-loop gain at the load | 2.85 to 3.15 V/V | 2.964 to 3.116 V/V (3.035 at tt) | all four | transistors |
| load power of the drive bench | 49.5 to 50.5 mW | 49.95 to 50.19 mW | all four | transistors |
| efficiency at 50 mW into 32 ohm | at least 70% | 80.95 to 84.29% | all four | transistors |
| idle supply power | at most 8 mW | 6.22 mW | tt | transistors |
| DC agreement of model and transistors | at most 2% of FS | 0.14 to 0.20% | all four | model and transistors |
| gate dead time | 2 to 12 ns | 2.155 to 3.890 ns | all four | schematic |
| ota1 DC gain, phase margin | at least 66 dB, 60 deg | 78.9 to 85.8 dB, 63.7 to 65.3 deg | all four | extracted ota1 and sc1 |
| output offset, 3 sigma of 30 seeds | -20 to 20 mV | -6.41 to 7.37 mV | tt | extracted ota1 and sc1 |
| spread of the Cs and Cfb sample over 45 to 55% duty | at most 0.5 ns | 0.013 to 0.030 ns | all four | schematic |
| run released after the lock flag, periods after lock | at least 1 | 2 to 8 | all four | schematic |
| spread of the sample over 40 periods of the whole driver (vss on the board ground) | at most 0.1 ns | 0.023 to 0.040 ns | all four | transistors |
| stretch: SNDR, 217 Hz ripple rejection | 90 dB, 70 dB | 86.61 dB, 92.1 to 95.8 dB | ss_hot, all four | loop model |

Every row of the main configuration is met at the corners it names, both planted faults are caught (a stronger low-side turn-on stage fails the dead-time row, an ffcomp capacitor left at its planned size fails loop_k2), and so is the layout fault of the ota1 configuration (LVS). The run ended SIGNOFF PASS for all three configurations, with 129 tests passed, in 1 h 2 min 57 s of wall time and 430 CPU-minutes on 8 cores, with three tight reference runs beside it for its first half hour, which misses the 30 minutes aimed at: a whole-driver run at the settings that place the sample takes 16 to 18 CPU-minutes with that load beside it. The loop leaves its en-low state only after a lock flag of the clock generator, a switched-capacitor count of 11 or 12 clock periods from the clock's return, rdy or power-up. The loop model charges the capacitance that Cfb's plates and switches really take from the prefilter (4.12 pF a side at tt against 3.77 pF of Cfb), at the mean instant of that charge, and the DC agreement is within the 0.25% of full scale aimed at, at every corner. Open items are listed in `signoff/pending`: drive's edge_to_sample_ns lies 0.20 to 0.33 ns above the model bench's (the model's block runs put lnch and the hard edge late, `doc/design_notes.md`, section 2.10); one whole-driver run takes over 4 CPU-minutes; at power-up with en tied high at ff_cold the lock count ends while the supply still ramps and the sample fires 46 ns early at run; of the longer runs only clock-stop (ff_cold and ss_cold, where the loop now starts only after lock, within 0.6 us of the filter's own settling), power-up and en-release (a spread of 0.012 mW over en at 1, 2 and 5 us, against 0.2 mW) have been rerun at the present settings. A -6 dBFS, 5 kHz sine on the transistors at tt, over one signal period with the sample placed, reads its in-band error at -79.8 dBc against -71.2 to -88.3 dBc for the loop model over 16 seeds on the same record (`doc/design_notes.md`, section 3; made before the switches were written per finger); ss_hot has no such record yet. The loop model puts ff_cold at 82.5 dB, set by the quantization share of a 0.75 T prefilter (not a row). The longer runs are recorded in `doc/design_notes.md`, section 3, and in the datasheet.

## Ports

The whole driver is the subcircuit `calmloop` in `circuits/calmloop.spice`.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | audio input, common mode 1.65 V (1.4 to 1.9 V), full scale 0.8 V peak differential |
| clk | input | 5.12 MHz clock, duty 45 to 55%; only its rising edge sets the timing of the sample |
| en | input | high runs the loop; low resets the integrators, turns all four bridge switches off and holds both outputs at VDD/2 |
| outp, outn | output | bridge outputs to the external LC filter |
| vdd | supply | modulator supply, 3.3 V |
| vddp | supply | bridge supply, 3.3 V |
| vss | ground | common ground; every whole-driver figure is made with it on the board ground (datasheet, section 3) |

The driver also holds itself in the en-low state while the bias is not ready and when clk has stopped for about four periods.

## Running it

The whole driver at the typical corner, printing its figures (gain, load power, efficiency, filter common-mode excursion, strobe-to-bridge delay, bridge edge to Cs and Cfb sample):

    make driver

The tests (the sign-off run over every corner, then the tests of the project's Python code and measurement lines):

    make test

`make layout` builds the GDS of ota1 and sc1 from their Magic scripts and the folded extracted netlists that the benches simulate; `make test` runs it first. `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.

The longer runs are make targets outside CI, and their results are recorded in `doc/design_notes.md`, section 3, and in the datasheet:

| Target | Run |
|---|---|
| `clock-stop`, `en-release`, `power-up` | clock stopped high and low, en released after 1, 2 and 5 us, supplies ramped with en tied high |
| `edge-to-sample`, `cfb-settle` | drive at 45% and 55% clock duty, settling of the p4 transfer |
| `crossings` | each block's shortest bench at the crossings of the ranges |
| `full-scale`, `burst` | full-scale sine at 19 kHz and 1 kHz, recovery from 1.2 of full scale |
| `sine` | a -6 dBFS, 5 kHz sine on the transistors and on the loop model over the same record, tt and ss_hot |
| `sampletime` | the sample instant, lnch and the hard edge period by period at tt, ss_cold and ff_cold |
| `efficiency-sweep` | efficiency against output power at tt |
| `model-corners`, `model-measures` | block parameters of the four corners for the loop model, and the sampling-instant and edge measures |
| `model-level`, `model-ripple`, `model-sweep`, `error-budget` | SNDR against level, ripple rejection against frequency, the tau, duty and supply sweep, and `doc/error_budget.md` |
| `datasheet`, `datasheet-plots` | the sign-off tables and plots of `doc/datasheet.md` from the last `signoff run` |
| `volt-seconds`, `coefficients` | the behavioural loop's dead-time and coefficient checks |

## Tools

The project needs these tools, which it does not install itself:

- `signoff`, the sign-off tool. It runs the benches at the corners of `signoff/calmloop.limits.toml` and holds every figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which `make test` prints.
- ngspice 45 with the SKY130 kit (`sky130A`) under `$PDK_ROOT`.
- Magic, with the kit's device generators, for the layouts.
- Python 3 with numpy and pytest, which `.ci/run` installs with pip, and matplotlib for `make datasheet-plots` only.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `integ1`, `integ2` and `calmloop` only connect leaves |
| `layout/` | one Magic script per drawn block (ota1, sc1) and the script that folds the extracted fingers |
| `crossings/` | configuration of the crossings of the ranges, run by `make crossings` and never by CI |
| `benches/` | ngspice decks; `driver.inc` and `driver_meas.inc` are the whole-driver harness |
| `model/` | loop model and its bench, agreement bench, measures, longer runs and error budget, behavioural loop and coefficients |
| `signoff/` | sign-off configurations (the whole driver, and ota1 and sc1 with DRC and LVS), the locked limits and the pending list |
| `tests/` | tests of the Python code and of the measurement lines; `tests/cases/` holds their input decks and `tests/faults/` the planted faults |
| `doc/` | datasheet with its generator and plots, block documents, loop model, error budget, design review record and design notes |
