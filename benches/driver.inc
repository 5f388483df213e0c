* ----------------------------------------------------------------------------
* driver.inc -- whole-driver harness: sources, supplies, external filter
* ----------------------------------------------------------------------------
* The deck sets .param xdc (differential DC input, V) before including this.
* Timing is fixed by count: en rises at 1 us, the run lasts 256 periods after
* it, and driver_meas.inc averages over the last 128 (26 us to 51 us).

.include ../circuits/integ1.spice
.include ../circuits/integ2.spice
.include ../circuits/calmloop.spice

* Solver: the delay-locked sample needs a small truncation limit. At the
* settings used before (reltol 1e-3, trtol 10) a whole ramp or detector
* transition passed inside one 5 ns step, and the sample moved by up to 6.7 ns
* from period to period. At reltol 2.5e-4 and trtol 1 the sample moves by
* 0.023 to 0.040 ns over 40 periods at the four corners and lies within
* 0.043 ns of a tight reference in each period; reltol 5e-4 read 0.074 to
* 0.108 ns at ff_cold with the input moved by 0.1 uV (design notes 2.10). chgtol 1e-13
* holds only because every node of the timing chains carries 55 fF and the
* launch and run flip-flops hold their nodes with keepers. KLU and device
* bypass save time. driver_run.inc runs the warm-up of the long benches looser.
.option reltol=2.5e-4 klu trtol=1 chgtol=1e-13 bypass=1
.param tmax = 5n

.param tper  = 195.3125n
.param ten   = 1u
.param tstop = {ten + 256*tper}
.param vcmin = 1.65

* clock count (0 runs on) and the level it stops at, for the clock-stop runs
.param nclk          = 0
.param clk_stop_high = 0
.param duty          = 0.5

* supply ramp and en tied high, for the power-up runs only
.param ramp   = 0
.param tramp  = 10u
.param en_tie = 0

* supplies through 50 mohm and 1 nH
vsup   sup    0      pwl(0 {vdd*(1 - ramp)} {tramp} {vdd})
rsup   sup    sup_r  50m
lsup   sup_r  vdd    1n
vsupp  supp   0      pwl(0 {vdd*(1 - ramp)} {tramp} {vdd})
rsupp  supp   supp_r 50m
lsupp  supp_r vddp   1n

* sine or step on top of xdc, for the longer runs only: xamp is the
* differential peak, xdelay, xdamp and xphase are those of a SIN source
.param xamp   = 0
.param xfreq  = 0
.param xdelay = 0
.param xdamp  = 0
.param xphase = 0

* audio input through 100 ohm per side
vxp    xp     0      dc {vcmin + xdc/2} sin({vcmin + xdc/2} {xamp/2} {xfreq} {xdelay} {xdamp} {xphase})
rxp    xp     inp    100
vxn    xn     0      dc {vcmin - xdc/2} sin({vcmin - xdc/2} {-xamp/2} {xfreq} {xdelay} {xdamp} {xphase})
rxn    xn     inn    100

* clock 5.12 MHz, 1 ns edges, 50 ohm
vclk   clks   0      pulse({vdd*clk_stop_high} {vdd*(1 - clk_stop_high)}
+                          {0.5n + clk_stop_high*duty*tper} 1n 1n {duty*tper - 1n} {tper} {nclk})
rclk   clks   clk    50

* enable released after 1 us, or tied to the supply
ven    ens    0      pwl(0 {en_tie*vdd*(1 - ramp)} {ten} {en_tie*vdd} {ten + 1n} {vdd})
ren    ens    en     50

xdut   inp inn clk en outp outn vdd vddp 0 calmloop

* external filter, lumped bench parts: 90 uH + 0.5 ohm, 80 nF each side
vlp    outp   lp_a   0
lfp    lp_a   lp_b   90u
rfp    lp_b   fp     0.5
cfp    fp     0      80n
vln    outn   ln_a   0
lfn    ln_a   ln_b   90u
rfn    ln_b   fn     0.5
cfn    fn     0      80n

* 32 ohm earpiece with 15 nF across it
cld    fp     fn     15n
rld    fp     fn     32

.save v(fp) v(fn) v(outp) v(outn) v(sup) v(supp) i(vsup) i(vsupp) i(vlp) i(vln)
.save v(xdut.strb) v(xdut.run) v(xdut.p3) v(clk)
