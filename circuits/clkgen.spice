* ----------------------------------------------------------------------------
* clkgen.spice -- non-overlapping phases, strobe, launch and run control
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Junction rule for every device: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 um.

.subckt clkgen_inv a y vdd vss wn=1 wp=2 nf=1
xn      y     a     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={nf} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp      y     a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={nf} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=2 wp=2
xna     y     a     ns    vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb     ns    b     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa     y     a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb     y     b     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss wn=3 wp=2
xna     y     a     n1    vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb     n1    b     n2    vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc     n2    c     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa     y     a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb     y     b     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc     y     c     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nand3

.subckt clkgen_nor2 a b y vdd vss wn=1 wp=4
xna     y     a     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb     y     b     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa     ps    a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb     y     b     ps    vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nor2

.subckt clkgen_tg a y g gb vdd vss
xn      a     g     y     vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp      a     gb    y     vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkgen_tg

* RC delay: both edges delayed by about 0.7 RC
.subckt clkgen_rcdelay a y vdd vss rl=60 cw=10
xi1     a     da    vdd   vss   clkgen_inv wn=1 wp=2
* 60 um of 1 um poly, 20 kohm, into 0.2 pF: about 3 ns, 3.1 ns at ff_cold
xr      da    db    vss   sky130_fd_pr__res_high_po w=1 l={rl}
xc      db    vss   sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
xi2     db    y     vdd   vss   clkgen_inv wn=1 wp=2
.ends clkgen_rcdelay

* Inverter into 55 fF, for every node of a timing chain. The solver's truncation
* check holds a node to its own charge only above the chgtol floor (1e-13 C),
* so a node of a few fF can switch inside one 5 ns step and move its event by
* part of that step. With 55 fF the whole-driver settings place the sample
* within 0.06 ns of a tight reference.
.subckt clkgen_invl a y vdd vss wn=4 wp=8
xi      a     y     vdd   vss   clkgen_inv wn={wn} wp={wp}
xc      y     vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends clkgen_invl

* RC delay with loaded output stages, for the ramp reset pulse
.subckt clkgen_rcdelayl a y vdd vss
xi1     a     da    vdd   vss   clkgen_inv wn=1 wp=2
xr      da    db    vss   sky130_fd_pr__res_high_po w=1 l=60
xc      db    vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi2     db    yb    vdd   vss   clkgen_invl wn=1 wp=2
xi3     yb    yy    vdd   vss   clkgen_invl
xi4     yy    y     vdd   vss   clkgen_invl
.ends clkgen_rcdelayl

* weak keeper, 1/4 um: any conducting gate into the node overrides it
.subckt clkgen_keep a y vdd vss
xn      y     a     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp      y     a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clkgen_keep

* flip-flop on the rising edge of ck, reset while r is high
* ckb is the complement of ck from the clock input buffer. Each latch holds its
* node with a keeper rather than a clocked feedback gate, so no clock state has
* a solution that keeps the old value against a conducting input gate.
.subckt clkgen_dff d ck ckb r rb q vdd vss
xt1     d     ma    ckb   ck    vdd   vss   clkgen_tg
xg1     ma    rb    mb    vdd   vss   clkgen_nand2
xk1     mb    ma    vdd   vss   clkgen_keep
xt2     mb    sa    ck    ckb   vdd   vss   clkgen_tg
xg2     sa    r     q     vdd   vss   clkgen_nor2
xk2     q     sa    vdd   vss   clkgen_keep
.ends clkgen_dff

* phase line driver for 3 pF
.subckt clkgen_drv a y vdd vss
xi1     a     m     vdd   vss   clkgen_inv wn=6 wp=12 nf=2
* 24/48: 10-90% edge about 1 ns into 3 pF
xi2     m     y     vdd   vss   clkgen_inv wn=24 wp=48 nf=4
.ends clkgen_drv

* phase line driver for the 0.5 pF of the Cs and Cfb switches of sc1
.subckt clkgen_drvs a y vdd vss
xi1     a     m     vdd   vss   clkgen_inv wn=2 wp=4
xi2     m     y     vdd   vss   clkgen_inv wn=8 wp=16 nf=2
.ends clkgen_drvs

* ----------------------------------------------------------------------------
* Lock flag
* ----------------------------------------------------------------------------

* Switched-capacitor period counter. The bucket is held at vdd while the clock
* is absent. In every low clock phase it shares its charge with a cup that the
* ramp reset pulse has emptied, so it falls by the same ratio each period, and
* lock rises where it passes an inverter threshold, after the 11th or 12th low
* phase. The delay-locked sample needs up to 10 periods from its preset.
.subckt clkgen_lock ck pulse present rdy ctl ib lock vdd vss
* 1/0.5 presets, stronger than the hold
xmpre   nb    present vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While rdy is low the bucket and ctl are preset too, because the clock can run
* through the supply ramp and leave ctl far from lock at the slow end.
xmprr   nb    rdy   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprc   ctl   rdy   ib    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5 switches: the cup empties well within the 3 ns reset pulse and shares
* in the low clock phase
xmtr    ncup  ck    nb    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclr   ncup  pulse vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.4 pF bucket, and a 24 fF cup that the switch junctions bring to about 7%
* of it: the bucket keeps 0.933 of its charge a period at ss_hot, 0.937 at ff_cold
xcb     nb    vss   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc     ncup  vss   sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45
* threshold at 0.455 to 0.47 of vdd over the corners
xil     nb    lock  vdd   vss   clkgen_inv
* 1/4 hold: past the threshold the bucket is pulled empty, so lock switches
* cleanly and holds until the preset
xmfb    nb    lock  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clkgen_lock

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

.subckt clkgen clk en rdy ib vdd vss p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db
+ strb lnch run rst rstb

* clock input
xick    clk   clkb  vdd   vss   clkgen_inv wn=2 wp=4
xick2   clkb  ck    vdd   vss   clkgen_inv wn=2 wp=4

* run register, held until the lock flag
xlock   ck    pulse present rdy ctl ib lock vdd vss clkgen_lock
xgen    en    rdy   lock  enrb  vdd   vss   clkgen_nand3
xien    enrb  enr   vdd   vss   clkgen_inv
xffr    enr   ck    clkb  absent present runs vdd vss clkgen_dff
xffrf   runs  clkb  ck    absent present runf vdd vss clkgen_dff

* gated clock: held high, so p1 is held, while run is low
xgce    clkb  runs  cke   vdd   vss   clkgen_nand2
xgceb   cke   ckeb  vdd   vss   clkgen_inv

* p1 path
xg1     cke   off2d n1    vdd   vss   clkgen_nand2
xi1     n1    x1    vdd   vss   clkgen_inv
xd1p    x1    p1    vdd   vss   clkgen_drv
xd1b    n1    p1b   vdd   vss   clkgen_drv
xdl1    x1    x1d   vdd   vss   clkgen_rcdelay
xi1d    x1d   x1db  vdd   vss   clkgen_inv
xd1d    x1d   p1d   vdd   vss   clkgen_drv
xd1db   x1db  p1db  vdd   vss   clkgen_drv

* p2 path
xg2     ckeb  off1d n2    vdd   vss   clkgen_nand2
xi2     n2    x2    vdd   vss   clkgen_inv
xd2p    x2    p2    vdd   vss   clkgen_drv
xd2b    n2    p2b   vdd   vss   clkgen_drv
xdl2    x2    x2d   vdd   vss   clkgen_rcdelay
xi2d    x2d   x2db  vdd   vss   clkgen_inv
xd2d    x2d   p2d   vdd   vss   clkgen_drv
xd2db   x2db  p2db  vdd   vss   clkgen_drv

* non-overlap feedback from the loaded lines
xs1     p1db  s1b   vdd   vss   clkgen_inv
xs1n    p1d   s1b   off1  vdd   vss   clkgen_nor2
xdn1    off1  off1d vdd   vss   clkgen_rcdelay
xs2     p2db  s2b   vdd   vss   clkgen_inv
xs2n    p2d   s2b   off2  vdd   vss   clkgen_nor2
xdn2    off2  off2d vdd   vss   clkgen_rcdelay

* Cs and Cfb phases
* p3 samples until late rises, p4 transfers from then to the clock rise, with the
* same non-overlap as p1 and p2. late rises a poly and MIM delay after the
* sample ramp of the delay-locked loop fires, so the sampling instant holds a
* fixed fraction of the period after lnch whatever the duty, plus a part that
* follows the prefilter's RC. The reset pulse clears the delay node directly,
* so p4 ends with the clock rise.
xgf     fire  runf  fclr  vdd   vss   clkgen_nand2 wn=4 wp=4
xcgf    fclr  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmfp    nfr   fclr  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 135 um of 0.5 um poly against the launch's 100 um: the extra RC gives the
* tau part of the sampling instant
xrf     nfr   nf    vss   sky130_fd_pr__res_high_po w=0.5 l=135
xmfr    nf    fclr  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfc    nf    pulse vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf     nf    vss   sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35
xif1    nf    lateb vdd   vss   clkgen_invl wn=1 wp=2
xif2    lateb late  vdd   vss   clkgen_invl

* p3 path
xg3     lateb off4d n3    vdd   vss   clkgen_nand2
xi3     n3    x3    vdd   vss   clkgen_inv
xd3p    x3    p3    vdd   vss   clkgen_drvs
xdl3    x3    x3d   vdd   vss   clkgen_rcdelay
xi3d    x3d   x3db  vdd   vss   clkgen_inv
xd3d    x3d   p3d   vdd   vss   clkgen_drvs
xd3db   x3db  p3db  vdd   vss   clkgen_drvs

* p4 path
xg4     pulseb late  off3d n4   vdd   vss   clkgen_nand3
xi4     n4    x4    vdd   vss   clkgen_inv
xd4p    x4    p4    vdd   vss   clkgen_drvs
xdl4    x4    x4d   vdd   vss   clkgen_rcdelay
xi4d    x4d   x4db  vdd   vss   clkgen_inv
xd4d    x4d   p4d   vdd   vss   clkgen_drvs
xd4db   x4db  p4db  vdd   vss   clkgen_drvs

* non-overlap feedback of p3 and p4
xdn3    p3db  off3d vdd   vss   clkgen_rcdelay
xdn4    p4db  off4d vdd   vss   clkgen_rcdelay

* comparator strobe
* High from the fall of p2, after a full p2 only, until lnch rises. Ending it there
* puts the comparator's reset kick on the summing caps while they are still being
* reset, 20 ns after the evaluation kick, so vcm sees two short opposite steps.
* skewed sense gates: strb waits until p2 is below 1 V and p2b above 2.2 V, so
* the evaluation kick finds the p2 switches open
xs3     p2b   s3b   vdd   vss   clkgen_inv wn=1 wp=8
xs3n    p2    s3b   p2off vdd   vss   clkgen_nor2 wn=4 wp=2
xgs     cke   runf  p2off sgo   vdd   vss   clkgen_nand3
xgsi    sgo   sgoa  vdd   vss   clkgen_inv
xgsl    sgoa  lnchb strbb vdd   vss   clkgen_nand2
xds     strbb strb  vdd   vss   clkgen_inv wn=4 wp=8

* bias input
* 10/2 diode: the bias block sinks 10 uA here
xmib    ib    ib    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* delay-locked ramps
* Both ramps are cleared by a pulse at every clock rise and charged by equal
* copies of one control current. The lock ramp must reach its threshold one
* pulse width before the next rise. The sample ramp's smaller cap crosses the
* same threshold at the locked fraction of the period, with the same swing, so
* the source's output resistance and the threshold cancel in the ratio.
xgrp    ck    ckdlb pulseb vdd   vss   clkgen_nand2
xirp    pulseb pulse vdd   vss   clkgen_inv wn=2 wp=4
* 8/2: 0.8 of the ib diode at the preset, about 3.4 uA when locked
xmrl    rlock ctl   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrs    rsamp ctl   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* reset widths near the ratio of the caps, so both ramps discharge alike
xmql    rlock pulse vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqs    rsamp pulse vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.4 pF, and 0.175 pF set for a fire about 89.6 ns after the clock rise at tt
xcrl    rlock vss   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcrs    rsamp vss   sky130_fd_pr__cap_mim_m3_1 w=9.18 l=9.18
xitl1   rlock lockb vdd   vss   clkgen_invl wn=1 wp=2
xitl2   lockb lockd vdd   vss   clkgen_invl
xitl3   lockd early vdd   vss   clkgen_invl
xits1   rsamp fireb vdd   vss   clkgen_invl wn=1 wp=2
xits2   fireb fire  vdd   vss   clkgen_invl

* charge pump
* early sources 1 uA into ctl from the threshold to the next reset and the
* pulse sinks 1 uA, so in lock early is as long as the pulse.
xmpu    pup   ib    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpus   ctl   early pup   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpm    pmir  ib    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpmd   pmir  pmir  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd    pdn   pmir  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpds   ctl   pulse pdn   vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3.2 pF: a third to a half of a timing error is left after each period at tt
xcctl   ctl   vss   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* preset to the input diode while the clock is absent, the fast end of the range
xmpre   ctl   present ib  vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* launch delay
* The launch node charges through a poly resistor from the rise of the gated clock
* and is cleared while the gated clock or runf is low, so lnch stays high to the end
* of p1. An RC sets the delay because the bias current spreads by -37% at ss_cold.
xgl     cke   runf  lclr  vdd   vss   clkgen_nand2
xmlp    nlr   lclr  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 um of 0.5 um poly: about 66 kohm
xrl     nlr   nl    vss   sky130_fd_pr__res_high_po w=0.5 l=100
xmlr    nl    lclr  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.19 pF: strb to lnch about 9 ns at tt
xcl     nl    vss   sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
xil1    nl    lnchb vdd   vss   clkgen_invl wn=1 wp=2
xil2    lnchb lnch  vdd   vss   clkgen_invl

* missing-clock detector
* Every clock edge empties the timing cap through one of two series pairs.
xdlc    ck    ckdl  vdd   vss   clkgen_rcdelayl
xidl    ckdl  ckdlb vdd   vss   clkgen_inv
xmdr1   nmd   ck    nmr1  vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdr2   nmr1  ckdlb vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdf1   nmd   clkb  nmf1  vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdf2   nmf1  ckdl  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/2: 1 uA, a tenth of the input diode
xmmc    nmd   ib    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 15 um square, 0.46 pF: threshold about 450 ns after the last edge
xcm     nmd   vss   sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xim1    nmd   present vdd vss  clkgen_inv
xim2    present absent vdd vss clkgen_inv

* local decoupling
* 20 pF: the eight phase drivers draw 10 mA peaks through the supply wiring.
* The damper of 360 pF with 2.5 ohm in series holds the modulator supply below
* 2.5 ohm from 300 MHz up against a 1 nH lead. With 60 pF and 7.5 ohm it peaked
* at 6.3 ohm near 0.7 GHz, and the ringing after each phase edge took 13% of the
* time points of a whole-driver run. It may sit over the logic.
xcdec   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcdmp   vdd   cdmp  sky130_fd_pr__cap_mim_m3_1 w=424 l=424
xrdmp   cdmp  vss   vss   sky130_fd_pr__res_high_po w=100 l=1 mult=3 m=3

* run outputs
xir1    runs  runb  vdd   vss   clkgen_inv wn=2 wp=4
xir2    runb  run   vdd   vss   clkgen_inv wn=4 wp=8
xir3    runb  rstb  vdd   vss   clkgen_inv wn=4 wp=8
xir4    runs  rst   vdd   vss   clkgen_inv wn=4 wp=8
.ends clkgen
