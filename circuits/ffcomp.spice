* ----------------------------------------------------------------------------
* ffcomp.spice -- feedforward summing, dynamic comparator and SR latch
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Junction rule for every device: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 um.

.subckt ffcomp_inv a y vdd vss wn=1 wp=2
xn      y     a     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp      y     a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ffcomp_inv

.subckt ffcomp_nand2 a b y vdd vss wn=2 wp=2
xna     y     a     ns    vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb     ns    b     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa     y     a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb     y     b     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ffcomp_nand2

.subckt ffcomp_nor2 a b y vdd vss wn=1 wp=4
xna     y     a     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb     y     b     vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa     ps    a     vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb     y     b     ps    vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ffcomp_nor2

.subckt ffcomp_tg a y g gb vdd vss wn=1 wp=2
xn      a     g     y     vss   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp      a     gb    y     vdd   sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ffcomp_tg

* one side of the summing network: four caps on a common top plate
.subckt ffcomp_side vx v1 v2 vp top vcm s sb r rb vdd vss
* connect in p2
* switch widths scale with the cap, tau under 3 ns
xsx     vx    bx    s     sb    vdd   vss   ffcomp_tg wn=1 wp=2
xs1     v1    b1    s     sb    vdd   vss   ffcomp_tg wn=2 wp=4
xs2     v2    b2    s     sb    vdd   vss   ffcomp_tg wn=4 wp=8
xsp     vp    bp    s     sb    vdd   vss   ffcomp_tg wn=1 wp=2
* reset in p1
xrx     vcm   bx    r     rb    vdd   vss   ffcomp_tg wn=1 wp=2
xr1     vcm   b1    r     rb    vdd   vss   ffcomp_tg wn=2 wp=4
xr2     vcm   b2    r     rb    vdd   vss   ffcomp_tg wn=4 wp=8
xrp     vcm   bp    r     rb    vdd   vss   ffcomp_tg wn=1 wp=2
xrt     vcm   top   r     rb    vdd   vss   ffcomp_tg wn=4 wp=8
* Cx : C1 : C2 : Cp = 6.6 : 13.33 : 25 : 0.6, 66.7 fF a weight, C = 2 fF/um2 x (w + 0.15)(l + 0.15)
* 440 fF
xcx     top   bx    sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68
* 889 fF
xc1     top   b1    sky130_fd_pr__cap_mim_m3_1 w=20.93 l=20.93
* 1.667 pF
xc2     top   b2    sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
* 40 fF
xcp     top   bp    sky130_fd_pr__cap_mim_m3_1 w=4.32  l=4.32
* top plate wiring, estimate
cwire   top   vss   20f
.ends ffcomp_side

* ----------------------------------------------------------------------------
* Summing comparator
* ----------------------------------------------------------------------------

.subckt ffcomp inp inn i1p i1n i2p i2n pp pn vcm p1 p1b p2 p2b strb q qb vdd vss

* summing network, p crossed for its minus sign
xsum_p  inp   i1p   i2p   pn    sp    vcm   p2    p2b   r     rb    vdd   vss   ffcomp_side
xsum_n  inn   i1n   i2n   pp    sn    vcm   p2    p2b   r     rb    vdd   vss   ffcomp_side

* StrongARM comparator, evaluates while strb is high
* 4/0.5 tail
xmt     tail  strb  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/1 input pair: 8 um2 each for offset, half the overlap charge of 16/0.5
xmip    dp    sp    tail  vss   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmin    dn    sn    tail  vss   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnp    op    on    dp    vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn    on    op    dn    vss   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp    op    on    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn    on    op    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* precharge while strb is low
xmrop   op    strb  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmron   on    strb  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrdp   dp    strb  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrdn   dn    strb  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR latch: op low sets q
* Inverters keep the latch's state-dependent input load off op and on, which
* otherwise gives the comparator hysteresis of several millivolts.
xiop    op    opb   vdd   vss   ffcomp_inv
xion    on    onb   vdd   vss   ffcomp_inv
xlq     onb   qb    q     vdd   vss   ffcomp_nor2
xlqb    opb   q     qb    vdd   vss   ffcomp_nor2

* cap reset in p1, held off while a strobe has not decided
* The gate makes its own complement, so p1b is not used.
* The reset waits for one comparator output to fall and then for three gate delays
* more than the latch needs, so the summing nodes never move under an undecided
* comparator, whatever the strobe-to-p1 time.
xgd     opb   onb   wait  vdd   vss   ffcomp_nor2
xid1    wait  dly1  vdd   vss   ffcomp_inv
xid2    dly1  pend  vdd   vss   ffcomp_inv
xgh     strb  pend  free  vdd   vss   ffcomp_nand2
xgr     p1    free  rb    vdd   vss   ffcomp_nand2 wn=4 wp=4
xir     rb    r     vdd   vss   ffcomp_inv wn=2 wp=4
.ends ffcomp
