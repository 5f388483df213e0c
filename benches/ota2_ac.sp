* ----------------------------------------------------------------------------
* ota2_ac.sp -- ota2 loop gain in its capacitor network
* ----------------------------------------------------------------------------

* Copy p1 holds sc2 in p1 (sampling), copy p2 in p2 (integrating), with the
* phases static. Each loop is opened where ota2 meets sc2, at the summing nodes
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
lsup    vsupl   vdd     1n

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

vi1p    vi1ps   0       {vdd/2}
ri1p    vi1ps   i1p     100
vi1n    vi1ns   0       {vdd/2}
ri1n    vi1ns   i1n     100

* ----------------------------------------------------------------------------
* Copy p1, p1 static
* ----------------------------------------------------------------------------

* supply current sense
vsupp1  vdd     vddp1   0
iibp1   ibp1    0       10u
xotap1  fnp1    fpp1    opp1 onp1 fcmp1 cmrefp1 ibp1 vddp1 0 ota2
xscp1   i1p     i1n     opp1 onp1 rpp1 rnp1 rcmp1 cmrefp1 vcm vcmi
+       hi lo hi lo lo hi lo hi lo hi vddp1 0 sc2

* break, differential
vzpp1   fpp1    rpp1    dc 0 ac 0
vznp1   fnp1    rnp1    dc 0 ac 0
izpp1   0       rpp1    dc 0 ac 0
iznp1   0       rnp1    dc 0 ac 0
* break, common mode
vzcp1   fcmp1   rcmp1   dc 0 ac 0
izcp1   0       rcmp1   dc 0 ac 0

* next stage: the resonator T-network of integ1 samples i2 in p1
xlg1a   opp1    lma     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlgsa   lma     0       sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xlg2a   lma     vcmi    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlg1b   onp1    lmb     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlgsb   lmb     0       sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xlg2b   lmb     vcmi    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* inert DC paths
rdpp11  opp1    rpp1    1e9 noisy=0
rdpp12  rpp1    vlow    1e9 noisy=0
rdnp11  onp1    rnp1    1e9 noisy=0
rdnp12  rnp1    vlow    1e9 noisy=0
rdcp11  opp1    cmkp1   1e9 noisy=0
rdcp12  onp1    cmkp1   1e9 noisy=0
vbatp1  cmkp1   cmxp1   dc 0
rdcp13  cmxp1   rcmp1   0.5e9 noisy=0
rdma    lma     vcmi    1e9 noisy=0
rdmb    lmb     vcmi    1e9 noisy=0

* ----------------------------------------------------------------------------
* Copy p2, p2 static
* ----------------------------------------------------------------------------

vsupp2  vdd     vddp2   0
iibp2   ibp2    0       10u
xotap2  fnp2    fpp2    opp2 onp2 fcmp2 cmrefp2 ibp2 vddp2 0 ota2
xscp2   i1p     i1n     opp2 onp2 rpp2 rnp2 rcmp2 cmrefp2 vcm vcmi
+       lo hi lo hi hi lo hi lo lo hi vddp2 0 sc2

vzpp2   fpp2    rpp2    dc 0 ac 0
vznp2   fnp2    rnp2    dc 0 ac 0
izpp2   0       rpp2    dc 0 ac 0
iznp2   0       rnp2    dc 0 ac 0
vzcp2   fcmp2   rcmp2   dc 0 ac 0
izcp2   0       rcmp2   dc 0 ac 0

* next stage: summing cap C2 of ffcomp on i2 in p2
xlcp2a  opp2    0       sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
xlcp2b  onp2    0       sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49

rdpp21  opp2    rpp2    1e9 noisy=0
rdpp22  rpp2    vlow    1e9 noisy=0
rdnp21  onp2    rnp2    1e9 noisy=0
rdnp22  rnp2    vlow    1e9 noisy=0
rdcp21  opp2    cmkp2   1e9 noisy=0
rdcp22  onp2    cmkp2   1e9 noisy=0
vbatp2  cmkp2   cmxp2   dc 0
rdcp23  cmxp2   rcmp2   0.5e9 noisy=0
rdsp2   xscp2.sa vi1ps   1e9 noisy=0

.control
set num_threads=1
set copies = ( p1 p2 )
set idd_copy = p2
.include loopgain.inc
.endc
.end
