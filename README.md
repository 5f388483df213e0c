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

The figures below were printed by the benches named, on the schematic (no block is drawn yet), unless the line says otherwise. The specification's limit stands beside each one.

RESULTS_TABLE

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

The tests (the sign-off run over every corner, then the tests of the project's Python code):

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
| `tests/` | tests of the Python code |
| `doc/` | design review record and design notes |
