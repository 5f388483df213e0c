* ----------------------------------------------------------------------------
* bias.spice -- constant-gm reference, mirrors and mid-supply references
* ----------------------------------------------------------------------------

.subckt bias vdd vss ib1 ib2 ib3 vcm vcmi rdy

* beta-multiplier core
* 4/4 unit: Vov about 0.35 V at 10 uA, long L for mirror accuracy
xmref   vn   vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units: K = 4 sets the gm of the reference
xmdeg1  vp   vn   vs   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdeg2  vp   vn   vs   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdeg3  vp   vn   vs   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdeg4  vp   vn   vs   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 52 um of 1 um poly, 17.3 kohm: 10 uA at tt
xrs     vs   vss  vss  sky130_fd_pr__res_high_po w=1 l=52
* 8/4: Vsg about 1.3 V at 10 uA
xmpd    vp   vp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpm    vn   vp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* output sinks
xmo1    ib1  vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2    ib2  vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3    ib3  vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up and ready detector
* nrdy stays high, and xmst pulls vp down, until the reference current overcomes
* the weak pull-up. xmst then carries nothing, and the pull-up alone draws under 1 uA.
* two 0.42/20 in series: weak pull-up
xmpu1   npu  vss  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2   nrdy vss  npu  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/4 of a unit: 2.5 uA at final current, trips near 30% of it
xmdet   nrdy vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um / 2 um: limits the start-up pull on vp
xmst    vp   nrdy vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready delay
* 1/4: mirrors about 1.25 uA into the delay cap
xmch    ndly vp   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclr   ndly nrdy vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3.5 pF: rdy follows the current by about 3 us, past a 10 us ramp
xcdly   ndly vss  sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
xmi1n   rdy1 ndly vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p   rdy1 ndly vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2n   rdy  rdy1 vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p   rdy  rdy1 vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid-supply dividers
* six 26.4 kohm units, 20 uA: vcm at 3/6 and vcmi at 2/6 of the supply
xr1     vdd  na   vss  sky130_fd_pr__res_high_po w=1 l=80
xr2     na   nb   vss  sky130_fd_pr__res_high_po w=1 l=80
xr3     nb   vcm  vss  sky130_fd_pr__res_high_po w=1 l=80
xr4     vcm  vcmi vss  sky130_fd_pr__res_high_po w=1 l=80
xr5     vcmi nc   vss  sky130_fd_pr__res_high_po w=1 l=80
xr6     nc   vss  vss  sky130_fd_pr__res_high_po w=1 l=80
* 20 pF each: tau 0.79 us on vcm (39.6 kohm) and 0.70 us on vcmi (35.2 kohm)
xcvcm   vcm  vss  sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcvcmi  vcmi vss  sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
.ends bias
