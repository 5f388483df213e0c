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

The table below gives each row of the specification and of the project's configurations, from a whole `signoff run` of each (make test, `.ci/run` in a clean clone, 40 min of wall time and 134 min of CPU on 8 cores), at tt, ss_hot, ss_cold and ff_cold. ota1 and sc1 are simulated from their extracted layouts (capacitance only, with the fingers of each transistor folded into one device) and every other block from its schematic. "Range" is the least and greatest figure over the corners that the row names.

| Row | Bench | Limit | Range | Source | State |
|---|---|---|---|---|---|
| input-referred noise, 20 Hz to 20 kHz, ss_hot (estimate from `.noise` and kT/C) | noise | at most 12 uVrms | 5.95 uVrms | extracted ota1 | met |
| SNDR at -6 dBFS, 1 kHz, model at ss_hot | model | at least 85 dB | not built | model | pending |
| efficiency at 50 mW into 32 ohm | drive | at least 70% | 84.1 to 86.4% | schematic, extracted ota1 and sc1 | met |
| ota1 DC gain in its network | ota1_ac | at least 66 dB | 83.3 to 89.7 dB | extracted ota1 and sc1 | met |
| ota1 loop phase margin, worst of p1, start of p2 and p4 | ota1_ac | at least 60 deg | 64.4 to 67.0 deg | extracted ota1 and sc1 | met |
| ota1 CMFB phase margin | ota1_ac | at least 45 deg | 92.9 to 93.8 deg | extracted ota1 and sc1 | met |
| ota2 loop phase margin, worse phase | ota2_ac | at least 60 deg | 71.1 to 73.9 deg | schematic | met |
| ota2 CMFB phase margin | ota2_ac | at least 45 deg | 83.6 to 84.4 deg | schematic | met |
| gate dead time | deadtime | 2 to 12 ns | 2.15 to 3.91 ns | schematic | met |
| idle supply power, tt | idle | at most 8 mW | 4.93 mW | schematic, extracted ota1 and sc1 | met |
| closed-loop gain at the load, tt | drive | 2.85 to 3.15 V/V | 3.015 V/V | schematic, extracted ota1 and sc1 | met |
| closed-loop gain at the load, every corner | drive | 2.85 to 3.15 V/V | 2.946 to 3.103 V/V | schematic, extracted ota1 and sc1 | met |
| bias start-up after a 10 us ramp | startup | at most 20 us | 0 us (within 5% before the ramp ends) | schematic | met |
| output offset, 3 sigma of 30 fixed-seed samples, tt | offset | -20 to 20 mV | -8.87 to 8.13 mV | extracted ota1 and sc1 | met |
| DC agreement of model and transistors | agree | at most 2% of FS | not built | model and transistors | pending |
| load power of the last drive run | drive | 49.5 to 50.5 mW | 49.89 to 50.12 mW at tt, ss_hot and ff_cold; 45.43 mW at ss_cold | schematic, extracted ota1 and sc1 | missed at ss_cold, pending |
| Cs/Cfb of sc1 (`signoff/sc1.toml`, with DRC and LVS) | sc1_ratio | 2.805 to 2.862 | 2.831 | extracted sc1 | met |
| DC gain of ota1 alone (`signoff/ota1.toml`, with DRC and LVS) | ota1_dc | at least 75 dB | 84.7 to 89.4 dB | extracted ota1 | met |
| stretch: SNDR 90 dB, 217 Hz ripple rejection 70 dB, model | model | printed only | not built | model | - |

In the same run ota1 and sc1 have zero DRC errors and an LVS match in their own configurations, and both planted faults are caught: a stronger low-side turn-on stage fails the dead-time row, and a pair unit drawn on the wrong side fails LVS. The load power misses at ss_cold: there the loop falls into a limit cycle of about 20 clock periods at some inputs, most likely because the shorter p4 transfer does not settle at the low bias current of that corner. It stays in `signoff/pending` with that finding.

Other figures from the same run: Cs and Cfb sample 89.9 to 93.1 ns after the hard bridge edge (`edge_to_sample_ns`, aimed at 0.47 T = 91.8 ns at tt), the strobe-to-bridge delay is 18.9 to 33.6 ns and the filter common-mode excursion 3.1 to 5.7 mV in drive and 2.8 mV in idle. The longer runs are recorded in `doc/design_notes.md`, section 3: the clock-stop runs, the power-up with en tied high, the en-release sweep, both ends of the clock duty, the settling of the p4 transfer and the crossings of the ranges. One whole-driver run takes 10 min 39 s of CPU alone on this machine, against 4 minutes in the budget (listed in `signoff/pending`). The behavioural loop (`make coefficients`, model) gives 88.0 to 89.5 dB at -6 dBFS for prefilter time constants of 0.76 to 1.0 T and 75.9 dB at 1.3 T; the loop model with block parameters, the agreement bench and the dead-time residual at the load come next and are listed in `signoff/pending`.

## Ports

The whole driver is the subcircuit `calmloop` in `circuits/calmloop.spice`.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | audio input, common mode 1.65 V (1.4 to 1.9 V), full scale 0.8 V peak differential |
| clk | input | 5.12 MHz clock, duty 45 to 55% |
| en | input | high runs the loop; low resets the integrators, turns all four bridge switches off and holds both outputs at VDD/2 |
| outp, outn | output | bridge outputs to the external LC filter |
| vdd | supply | modulator supply, 3.3 V |
| vddp | supply | bridge supply, 3.3 V |
| vss | ground | common ground |

The driver also holds itself in the en-low state while the bias is not ready and when clk has stopped for about four periods.

## Running it

The whole driver at the typical corner, printing its figures (gain, load power, efficiency, filter common-mode excursion, strobe-to-bridge delay, bridge edge to Cs and Cfb sample):

    make driver

The tests (the sign-off run over every corner, then the tests of the project's Python code and measurement lines):

    make test

`make layout` builds the GDS of ota1 and sc1 from their Magic scripts and the folded extracted netlists that the benches simulate; `make test` runs it first. `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner. The longer runs are `make clock-stop`, `make en-release`, `make power-up`, `make edge-to-sample`, `make cfb-settle`, `make crossings` and `make volt-seconds`; their results are recorded in `doc/design_notes.md`.

## Tools

The project needs these tools, which it does not install itself:

- `signoff`, the sign-off tool. It runs the benches at the corners of `signoff/calmloop.limits.toml` and holds every figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which `make test` prints.
- ngspice 45 with the SKY130 kit (`sky130A`) under `$PDK_ROOT`.
- Magic, with the kit's device generators, for the layouts.
- Python 3 with numpy and pytest, which `.ci/run` installs with pip.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `integ1`, `integ2` and `calmloop` only connect leaves |
| `layout/` | one Magic script per drawn block (ota1, sc1) and the script that folds the extracted fingers |
| `crossings/` | configuration of the crossings of the ranges, run by `make crossings` and never by CI |
| `benches/` | ngspice decks; `driver.inc` and `driver_meas.inc` are the whole-driver harness |
| `model/` | behavioural loop, coefficients and capacitor ratios, dead-time check |
| `signoff/` | sign-off configurations (the whole driver, and ota1 and sc1 with DRC and LVS), the locked limits and the pending list |
| `tests/` | tests of the Python code and of the measurement lines; `tests/cases/` holds their input decks and `tests/faults/` the planted faults |
| `doc/` | design review record and design notes |
