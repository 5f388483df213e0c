* ----------------------------------------------------------------------------
* ota1_ac.sp -- ota1 loop gain in its capacitor network
* ----------------------------------------------------------------------------

* Three copies hold sc1 in static phases: p1 (Cs and Cfb sampling), p2e (the
* start of p2, before p4 joins Cs and Cfb to the summing nodes) and p2 (p4,
* integrating). Each loop is opened where ota1 meets sc1, at the summing nodes
* for the differential loop and at cmc for the CMFB loop.
*
* Inert DC paths, 1 Gohm and noiseless, with poles below 10 Hz. The off
* switches leak about 1e-11 S through the simulator's gmin, so 1 Tohm would
* not set these nodes.
*   summing node to its output and to vdd/6, so it rests at vcmi = vdd/3
*   cmc to the output common mode shifted by vcm - cmref, set after a first op
*   floating plates of the static network to their own bias

.option num_threads=1

* ----------------------------------------------------------------------------
* Common sources
* ----------------------------------------------------------------------------

vsup    vsups   0       {vdd}
rsup    vsups   vsupl   50m
lsup   vsupl vdd    1n

vcms    vcms    0       {vdd/2}
rcms    vcms    vcm     100
vcmis   vcmis   0       {vdd/3}
rcmis   vcmis   vcmi    100
vlow    vlow    0       {vdd/6}

* static phase levels
vhigh   vhighs  0       {vdd}
rhigh   vhighs  hi      50
vzero   vzeros  0       0
rzero   vzeros  lo      50

vinp    vinps   0       1.65
rinp    vinps   inp     100
vinn    vinns   0       1.65
rinn    vinns   inn     100
vpp     vpps    0       {vdd/2}
rpp     vpps    pp      100
vpn     vpns    0       {vdd/2}
rpn     vpns    pn      100
vi2p    vi2ps   0       {vdd/2}
ri2p    vi2ps   i2p     100
vi2n    vi2ns   0       {vdd/2}
ri2n    vi2ns   i2n     100
vcin    1.65n   0       1.65

* ----------------------------------------------------------------------------
* Copy p1, p1 static
* ----------------------------------------------------------------------------

vsupp1  vdd     vddp1   0
* ota1 bias from the bias block, which sets it at each corner
xbiasp1 vddp1 0 ibp1 ib2p1 ib3p1 vcmp1 vcmip1 rdyp1 bias
xlb2p1 ib2p1 ib2p1 vddp1 vddp1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb3p1 ib3p1 ib3p1 vddp1 vddp1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xotap1  fnp1    fpp1    opp1 onp1 fcmp1 cmrefp1 ibp1 vddp1 0 ota1
xscp1   inp     inn     pp pn i2p i2n opp1 onp1 rpp1 rnp1 rcmp1 cmrefp1 vcm vcmi
+       hi lo hi lo lo hi lo hi hi hi lo lo lo hi lo hi vddp1 0 sc1

* breaks
vzpp1   fpp1    rpp1    dc 0 ac 0
vznp1   fnp1    rnp1    dc 0 ac 0
izpp1   0       rpp1    dc 0 ac 0
iznp1   0       rnp1    dc 0 ac 0
vzcp1   fcmp1   rcmp1   dc 0 ac 0
izcp1   0       rcmp1   dc 0 ac 0

* next stage: Cs2 of integ2 samples i1 in p1
xlsp1a  opp1    vcmi    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xlsp1b  onp1    vcmi    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* inert DC paths
rdpp11  opp1    rpp1    1e9 noisy=0
rdpp12  rpp1    vlow    1e9 noisy=0
rdnp11  onp1    rnp1    1e9 noisy=0
rdnp12  rnp1    vlow    1e9 noisy=0
rdcp11  opp1    cmkp1   1e9 noisy=0
rdcp12  onp1    cmkp1   1e9 noisy=0
vbatp1  cmkp1   cmxp1   dc 0
rdcp13  cmxp1   rcmp1   0.5e9 noisy=0
rdmp1a  xscp1.ma vcmi    1e9 noisy=0
rdmp1b  xscp1.mb vcmi    1e9 noisy=0

* ----------------------------------------------------------------------------
* Copy p2e, start of p2 static
* ----------------------------------------------------------------------------

vsupp2e vdd     vddp2e  0
* ota1 bias from the bias block, which sets it at each corner
xbiasp2e vddp2e 0 ibp2e ib2p2e ib3p2e vcmp2e vcmip2e rdyp2e bias
xlb2p2e ib2p2e ib2p2e vddp2e vddp2e sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb3p2e ib3p2e ib3p2e vddp2e vddp2e sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xotap2e fnp2e   fpp2e   opp2e onp2e fcmp2e cmrefp2e ibp2e vddp2e 0 ota1
xscp2e  inp     inn     pp pn i2p i2n opp2e onp2e rpp2e rnp2e rcmp2e cmrefp2e vcm vcmi
+       lo hi lo hi hi lo hi lo hi hi lo lo lo hi lo hi vddp2e 0 sc1

* breaks
vzpp2e  fpp2e   rpp2e   dc 0 ac 0
vznp2e  fnp2e   rnp2e   dc 0 ac 0
izpp2e  0       rpp2e   dc 0 ac 0
iznp2e  0       rnp2e   dc 0 ac 0
vzcp2e  fcmp2e  rcmp2e  dc 0 ac 0
izcp2e  0       rcmp2e  dc 0 ac 0

* next stage: summing cap C1 of ffcomp on i1 in p2
xlcp2ea opp2e   0       sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xlcp2eb onp2e   0       sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

* inert DC paths
rdpp2e1 opp2e   rpp2e   1e9 noisy=0
rdpp2e2 rpp2e   vlow    1e9 noisy=0
rdnp2e1 onp2e   rnp2e   1e9 noisy=0
rdnp2e2 rnp2e   vlow    1e9 noisy=0
rdcp2e1 opp2e   cmkp2e  1e9 noisy=0
rdcp2e2 onp2e   cmkp2e  1e9 noisy=0
vbatp2e cmkp2e  cmxp2e  dc 0
rdcp2e3 cmxp2e  rcmp2e  0.5e9 noisy=0
rdgp2e  xscp2e.ga vi2ps   1e9 noisy=0
rdmp2ea xscp2e.ma vcmi    1e9 noisy=0
rdmp2eb xscp2e.mb vcmi    1e9 noisy=0

* ----------------------------------------------------------------------------
* Copy p2, p2 and p4 static
* ----------------------------------------------------------------------------

vsupp2  vdd     vddp2   0
* ota1 bias from the bias block, which sets it at each corner
xbiasp2 vddp2 0 ibp2 ib2p2 ib3p2 vcmp2 vcmip2 rdyp2 bias
xlb2p2 ib2p2 ib2p2 vddp2 vddp2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb3p2 ib3p2 ib3p2 vddp2 vddp2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xotap2  fnp2    fpp2    opp2 onp2 fcmp2 cmrefp2 ibp2 vddp2 0 ota1
xscp2   inp     inn     pp pn i2p i2n opp2 onp2 rpp2 rnp2 rcmp2 cmrefp2 vcm vcmi
+       lo hi lo hi hi lo hi lo lo lo hi hi hi lo lo hi vddp2 0 sc1

* breaks
vzpp2   fpp2    rpp2    dc 0 ac 0
vznp2   fnp2    rnp2    dc 0 ac 0
izpp2   0       rpp2    dc 0 ac 0
iznp2   0       rnp2    dc 0 ac 0
vzcp2   fcmp2   rcmp2   dc 0 ac 0
izcp2   0       rcmp2   dc 0 ac 0

* next stage: summing cap C1 of ffcomp on i1 in p2
xlcp2a  opp2    0       sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xlcp2b  onp2    0       sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

* inert DC paths
rdpp21  opp2    rpp2    1e9 noisy=0
rdpp22  rpp2    vlow    1e9 noisy=0
rdnp21  onp2    rnp2    1e9 noisy=0
rdnp22  rnp2    vlow    1e9 noisy=0
rdcp21  opp2    cmkp2   1e9 noisy=0
rdcp22  onp2    cmkp2   1e9 noisy=0
vbatp2  cmkp2   cmxp2   dc 0
rdcp23  cmxp2   rcmp2   0.5e9 noisy=0
rdsp2   xscp2.sa 1.65n   1e9 noisy=0
rdfp2   xscp2.fa vpps    1e9 noisy=0
rdgp2   xscp2.ga vi2ps   1e9 noisy=0
rdmp2a  xscp2.ma vcmi    1e9 noisy=0
rdmp2b  xscp2.mb vcmi    1e9 noisy=0

.control
set num_threads=1
set copies = ( p1 p2e p2 )
set idd_copy = p2
.include loopgain.inc
.endc
.end
