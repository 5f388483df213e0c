* ----------------------------------------------------------------------------
* bridge.spice -- launch flip-flop, dead-time driver and H-bridge
* ----------------------------------------------------------------------------
.subckt bridge q qb lnch run outp outn vdd vddp vss

* Junction areas: a single finger has ad = as = 0.29 W and pd = ps = 2 (W + 0.29).
* With nf fingers the inner strips (0.58 um) are shared, so ad = as = 0.29 W and
* pd = ps = W + 0.58 nf.

* qb is not used. The flip-flop takes q alone and makes both polarities, so the
* two half-bridges are driven from one stored decision.

* ----------------------------------------------------------------------------
* Reset and launch clock (vdd)
* ----------------------------------------------------------------------------

* reset from run
* 2 um: rst and rstb fan out to the flip-flop, four gate stages and the divider
xrstn  rst   run   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xrstp  rst   run   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5        ad=1.16   as=1.16   pd=8.58    ps=8.58
xrsbn  rstb  rst   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xrsbp  rstb  rst   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5        ad=1.16   as=1.16   pd=8.58    ps=8.58

* launch clock buffer
xckbn  ckb   lnch  vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xckbp  ckb   lnch  vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xckn   ck    ckb   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xckp   ck    ckb   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58

* ----------------------------------------------------------------------------
* Launch flip-flop (vdd)
* ----------------------------------------------------------------------------

* Static master-slave pair, transparent while lnch is low, taking q on the lnch
* rising edge. While run is low it is held reset (qa low, qba high), so the first
* edge after run rises starts from outp low and outn high.
* Each latch holds its node with a weak 0.42/2 um keeper instead of a clocked
* feedback gate, so an input gate that conducts at all overrides the stored
* value. With clocked feedback the slave's hold path could fight the master
* through the slave input gate, and the pair kept the old decision whenever the
* simulator crossed the lnch edge in one time step with loose tolerances.
* 1 um n and 2 um p: minimum logic, the delay that matters is the driver's

* master
xm1n   ma1   ckb   q     vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xm1p   ma1   ck    q     vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xm2n   ma2   ma1   mn1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xm3n   mn1   rstb  vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xm2p   ma2   ma1   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xm3p   ma2   rstb  vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xm4n   ma1   ma2   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2          ad=0.12   as=0.12   pd=1.42    ps=1.42
xm4p   ma1   ma2   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2          ad=0.12   as=0.12   pd=1.42    ps=1.42

* slave
* 2 um n and 4 um p: qa drives side b and the qba inverter
xs1n   sa1   ck    ma2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xs1p   sa1   ckb   ma2   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xs2n   qa    sa1   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xs3n   qa    rst   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xs2p   sp1   sa1   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5        ad=1.16   as=1.16   pd=8.58    ps=8.58
xs3p   qa    rst   sp1   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5        ad=1.16   as=1.16   pd=8.58    ps=8.58
xs4n   qba   qa    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xs4p   qba   qa    vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5        ad=1.16   as=1.16   pd=8.58    ps=8.58
xs5n   sa1   qa    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2          ad=0.12   as=0.12   pd=1.42    ps=1.42
xs5p   sa1   qa    vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2          ad=0.12   as=0.12   pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Dead-time gate drivers (vddp)
* ----------------------------------------------------------------------------

* Each first stage senses the gate of the other switch of its half-bridge. Its
* turn-off path is a strong parallel device and its turn-on path a series stack,
* so a switch is turned off at once but turned on only once the other gate has
* passed the stage threshold. The dead time is that crossing plus the on-edge of
* the taper.
* The stacks are short-channel because a long-channel stack slows 2.5 times from
* ff_cold to ss_hot, the taper about 1.6 times. The last stage of each taper
* then sets the dead time to about 2.2 ns at ff_cold, the fastest case.

* side a, high side: gpa falls when qba, rst and gna are all low
* 2/0.5 um series p: xa rises once gna is below the stage threshold
xha1n  xa    qba   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xha2n  xa    rst   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xha3n  xa    gna   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xha1p  ha1   qba   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xha2p  ha2   rst   ha1   vddp sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xha3p  xa    gna   ha2   vddp sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
* taper to the 7600 um gate: 2 ns off and 3 to 4 ns on edges at tt, the 32 um n
* sets the dead time before the high side turns on
xha4n  xa1   xa    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xha4p  xa1   xa    vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5        ad=1.74   as=1.74   pd=12.58   ps=12.58
xha5n  xa2   xa1   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5        ad=2.32   as=2.32   pd=16.58   ps=16.58
xha5p  xa2   xa1   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=24   l=0.5        ad=6.96   as=6.96   pd=48.58   ps=48.58
xha6n  gpa   xa2   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=32   l=0.5 nf=2   ad=9.28   as=9.28   pd=33.16   ps=33.16
xha6p  gpa   xa2   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=120  l=0.5 nf=6   ad=34.8   as=34.8   pd=123.48  ps=123.48

* side a, low side: gna rises when qba, rstb and gpa are all high
* 1/0.5 um series n against a 12 um p on gpa: ya falls only once gpa is near vddp
xla1n  ya    qba   la1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xla2n  la1   rstb  la2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xla3n  la2   gpa   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xla1p  ya    qba   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5        ad=0.87   as=0.87   pd=6.58    ps=6.58
xla2p  ya    rstb  vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5        ad=0.87   as=0.87   pd=6.58    ps=6.58
xla3p  ya    gpa   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5        ad=3.48   as=3.48   pd=24.58   ps=24.58
* taper to the 2400 um gate: 1.3 ns off and 3 to 4 ns on edges at tt, the 32 um p
* sets the dead time before the low side turns on, the 32 um n holds gna low
* against the output dV/dt
xla4n  ya1   ya    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xla4p  ya1   ya    vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5        ad=0.87   as=0.87   pd=6.58    ps=6.58
xla5n  ya2   ya1   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5        ad=1.74   as=1.74   pd=12.58   ps=12.58
xla5p  ya2   ya1   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=18   l=0.5        ad=5.22   as=5.22   pd=36.58   ps=36.58
xla6n  gna   ya2   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=32   l=0.5 nf=2   ad=9.28   as=9.28   pd=33.16   ps=33.16
xla6p  gna   ya2   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=32   l=0.5 nf=2   ad=9.28   as=9.28   pd=33.16   ps=33.16

* side b, high side: gpb falls when qa, rst and gnb are all low
* 2/0.5 um series p: xb rises once gnb is below the stage threshold
xhb1n  xb    qa    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xhb2n  xb    rst   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xhb3n  xb    gnb   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xhb1p  hb1   qa    vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xhb2p  hb2   rst   hb1   vddp sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xhb3p  xb    gnb   hb2   vddp sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
* taper to the 7600 um gate: 2 ns off and 3 to 4 ns on edges at tt, the 32 um n
* sets the dead time before the high side turns on
xhb4n  xb1   xb    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5        ad=0.58   as=0.58   pd=4.58    ps=4.58
xhb4p  xb1   xb    vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5        ad=1.74   as=1.74   pd=12.58   ps=12.58
xhb5n  xb2   xb1   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5        ad=2.32   as=2.32   pd=16.58   ps=16.58
xhb5p  xb2   xb1   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=24   l=0.5        ad=6.96   as=6.96   pd=48.58   ps=48.58
xhb6n  gpb   xb2   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=32   l=0.5 nf=2   ad=9.28   as=9.28   pd=33.16   ps=33.16
xhb6p  gpb   xb2   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=120  l=0.5 nf=6   ad=34.8   as=34.8   pd=123.48  ps=123.48

* side b, low side: gnb rises when qa, rstb and gpb are all high
* 1/0.5 um series n against a 12 um p on gpb: yb falls only once gpb is near vddp
xlb1n  yb    qa    lb1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xlb2n  lb1   rstb  lb2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xlb3n  lb2   gpb   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xlb1p  yb    qa    vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5        ad=0.87   as=0.87   pd=6.58    ps=6.58
xlb2p  yb    rstb  vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5        ad=0.87   as=0.87   pd=6.58    ps=6.58
xlb3p  yb    gpb   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5        ad=3.48   as=3.48   pd=24.58   ps=24.58
* taper to the 2400 um gate: 1.3 ns off and 3 to 4 ns on edges at tt, the 32 um p
* sets the dead time before the low side turns on, the 32 um n holds gnb low
* against the output dV/dt
xlb4n  yb1   yb    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5        ad=0.29   as=0.29   pd=2.58    ps=2.58
xlb4p  yb1   yb    vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=3    l=0.5        ad=0.87   as=0.87   pd=6.58    ps=6.58
xlb5n  yb2   yb1   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5        ad=1.74   as=1.74   pd=12.58   ps=12.58
xlb5p  yb2   yb1   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=18   l=0.5        ad=5.22   as=5.22   pd=36.58   ps=36.58
xlb6n  gnb   yb2   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=32   l=0.5 nf=2   ad=9.28   as=9.28   pd=33.16   ps=33.16
xlb6p  gnb   yb2   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=32   l=0.5 nf=2   ad=9.28   as=9.28   pd=33.16   ps=33.16

* ----------------------------------------------------------------------------
* H-bridge (vddp)
* ----------------------------------------------------------------------------

* Each switch is written as its 50 um fingers in parallel (m), each finger with
* its share of the junctions (ad = as = 0.29 W, pd = ps = W + 0.58). The kit's
* model puts a fixed body network of 50 ohm resistors (rbodymod 1) behind each
* device, whatever its width, so one 152-finger device sees its drain diode
* through about 25 ohm: at a soft edge the inductor current then drove the
* node 1.5 to 1.8 V past the rail, into the reverse channel, and the run
* stopped on a time step too small at ss_hot with tight tolerances. Per finger
* the diode clamps as the drawn switch, with a body tie in every finger, would.
* On-resistance is the same as with nf (design notes 1.4).
* 152 fingers of 50 um, 7600 um: 0.89 ohm at tt
xpwa   outp  gpa   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=1 m=152 ad=14.5 as=14.5 pd=50.58 ps=50.58
xpwb   outn  gpb   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=1 m=152 ad=14.5 as=14.5 pd=50.58 ps=50.58
* 48 fingers of 50 um, 2400 um: 0.91 ohm at tt
xnwa   outp  gna   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1 m=48  ad=14.5 as=14.5 pd=50.58 ps=50.58
xnwb   outn  gnb   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=1 m=48  ad=14.5 as=14.5 pd=50.58 ps=50.58

* ----------------------------------------------------------------------------
* Hold divider, on while run is low
* ----------------------------------------------------------------------------

* 2 x 50 kohm per side holds each output at VDDP/2 (25 kohm source) against the
* off-state leakage of the bridge, and draws 33 uA per side only while run is low.
* 12 um p and 4 um n: about 550 ohm each, 1% of the divider
xdpa   dpa   run   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5        ad=3.48   as=3.48   pd=24.58   ps=24.58
xrpa   dpa   outp  vss   sky130_fd_pr__res_high_po w=1 l=152
xrna   outp  dna   vss   sky130_fd_pr__res_high_po w=1 l=152
xdna   dna   rst   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5        ad=1.16   as=1.16   pd=8.58    ps=8.58
xdpb   dpb   run   vddp  vddp sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5        ad=3.48   as=3.48   pd=24.58   ps=24.58
xrpb   dpb   outn  vss   sky130_fd_pr__res_high_po w=1 l=152
xrnb   outn  dnb   vss   sky130_fd_pr__res_high_po w=1 l=152
xdnb   dnb   rst   vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5        ad=1.16   as=1.16   pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------

* Each decoupling capacitor has a series resistor near sqrt(L/C) of a 1 nH supply
* lead, so the lead and the capacitor form no lightly damped tank.
* vdd: 20 pF with 15 ohm
xcdd   vdd   cdd         sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrdd   cdd   vss   vss   sky130_fd_pr__res_high_po w=50 l=1
* vddp: 50 pF with 7.5 ohm
xcdp   vddp  cdp         sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xrdp   cdp   vss   vss   sky130_fd_pr__res_high_po w=100 l=1

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cwqa   qa    vss   20f
cwqba  qba   vss   20f
cwrst  rst   vss   20f
cwrstb rstb  vss   20f
cwgpa  gpa   vss   0.3p
cwgna  gna   vss   0.3p
cwgpb  gpb   vss   0.3p
cwgnb  gnb   vss   0.3p
cwoutp outp  vss   1p
cwoutn outn  vss   1p

.ends bridge
