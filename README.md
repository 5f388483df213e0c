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

The table below gives each row of the specification and of this configuration, from the last whole `signoff run` (make test) on the schematic at tt, ss_hot, ss_cold and ff_cold. "Range" is the least and greatest figure over the corners that the row names.

| Row | Bench | Limit | Range | State |
|---|---|---|---|---|
| input-referred noise, 20 Hz to 20 kHz, ss_hot (estimate from `.noise` and kT/C) | noise | at most 12 uVrms | 5.92 uVrms | met |
| SNDR at -6 dBFS, 1 kHz, model at ss_hot | model | at least 85 dB | not built | pending |
| efficiency at 50 mW into 32 ohm | drive | at least 70% | 83.6 to 86.3% | met |
| ota1 DC gain in its network | ota1_ac | at least 66 dB | 83.3 to 89.7 dB | met |
| ota1 loop phase margin, worse phase | ota1_ac | at least 60 deg | 63.5 to 65.8 deg | met |
| ota1 CMFB phase margin | ota1_ac | at least 45 deg | 90.6 to 92.9 deg | met |
| ota2 loop phase margin, worse phase | ota2_ac | at least 60 deg | 71.1 to 73.9 deg | met |
| ota2 CMFB phase margin | ota2_ac | at least 45 deg | 83.6 to 84.4 deg | met |
| gate dead time | deadtime | 2 to 12 ns | 3.38 to 7.21 ns | met |
| idle supply power, tt | idle | at most 8 mW | 3.93 mW | met |
| closed-loop gain at the load, tt | drive | 2.85 to 3.15 V/V | 3.009 V/V | met |
| closed-loop gain at the load, every corner | drive | 2.85 to 3.15 V/V | 2.941 to 3.107 V/V | met |
| bias start-up after a 10 us ramp | startup | at most 20 us | 0 us (within 5% before the ramp ends, at 7.6 to 7.9 us from its start) | met |
| output offset, 3 sigma of 30 fixed-seed samples, tt | offset | -20 to 20 mV | -7.05 to 6.98 mV | met |
| DC agreement of model and transistors | agree | at most 2% of FS | not built | pending |
| load power of the last drive run | drive | 49.5 to 50.5 mW | 49.17 to 50.41 mW (49.17 at ff_cold) | missed, pending |
| stretch: SNDR 90 dB, 217 Hz ripple rejection 70 dB, model | model | printed only | not built | - |

Other figures from the same runs: filter common-mode excursion 2.2 to 7.9 mV in drive and 5.6 mV in idle, strobe-to-bridge delay 21.8 to 36.6 ns, load offset at zero input 0.89 mV (tt). The clock-stop runs (`make clock-stop`, ff_cold and ss_hot) turn the bridge off 382 to 519 ns after the last clock edge and leave 4.2 to 5.4 mV of load DC after 10 us. With en released after 1, 2 and 5 us (`make en-release`, tt) the idle power is 3.929, 3.936 and 3.726 mW, a spread of 0.209 mW that misses the 0.2 mW check and is listed in `signoff/pending`. The behavioural loop (`make coefficients`, model) gives 88.0 to 89.5 dB at -6 dBFS for prefilter time constants of 0.76 to 1.0 T and 75.9 dB at 1.3 T, and `make volt-seconds` shows that one prefilter sample per period leaves most of a 5 ns dead-time error at the load (47 to 50 dB there). Both are listed in `signoff/pending`. No block is drawn or extracted yet.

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

The whole driver at the typical corner, printing its figures (gain, load power, efficiency, filter common-mode excursion, strobe-to-bridge delay):

    make driver

The tests (the sign-off run over every corner, then the tests of the project's Python code and measurement lines):

    make test

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner. The longer runs are `make clock-stop`, `make en-release`, `make crossings` and `make volt-seconds`; their results are recorded in `doc/design_notes.md`.

## Tools

The project needs these tools, which it does not install itself:

- `signoff`, the sign-off tool. It runs the benches at the corners of `signoff/calmloop.limits.toml` and holds every figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which `make test` prints.
- ngspice 45 with the SKY130 kit (`sky130A`) under `$PDK_ROOT`.
- Python 3 with numpy and pytest, which `.ci/run` installs with pip.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `integ1`, `integ2` and `calmloop` only connect leaves |
| `benches/` | ngspice decks; `driver.inc` and `driver_meas.inc` are the whole-driver harness |
| `model/` | behavioural loop, coefficients and capacitor ratios, dead-time check |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the Python code and of the whole-driver window figures; `tests/cases/` holds their input decks |
| `doc/` | design review record and design notes |
