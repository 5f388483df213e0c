* ----------------------------------------------------------------------------
* bias.spice -- bandgap current reference, sinks and mid-supply references
* ----------------------------------------------------------------------------

.subckt bias vdd vss ib1 ib2 ib3 vcm vcmi rdy

* bandgap current core
* The nfet pair holds e1 and s2 at one voltage, a pnp Veb that falls with
* temperature. Each branch carries that voltage over its xrva or xrvb string
* and the pnp current that the Veb difference of the 1:8 pair sets in xrpt,
* which rises. The string to xrpt ratio sets the sum flat, so the current
* follows only the poly sheet resistance, 5 uA a branch at tt.
* 32/8: Vsg about 1.3 V at 5 uA
xmpa    pa   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpb    pb   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cascodes biased by the 0.5 V drop on xrcas, which keeps xmpb saturated
xmpac   ng   pc   pa   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpbc   pg   pc   pb   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrcas   pg   pc   vss  sky130_fd_pr__res_high_po w=1 l=320
* 16/8: Vdsat about 0.2 V and long L, so the pair matches within about 1 mV
xmna    ng   ng   e1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb    pc   ng   s2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one unit against eight: 57 mV of Veb difference at 27 C
xqa     vss  vss  e1   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8    vss  vss  e2   sky130_fd_pr__pnp_05v5_W3p40L3p40
* 22.2 kohm: 2.6 uA in the pnp pair
xrpt    s2   e2   vss  sky130_fd_pr__res_high_po w=1 l=67.1
* four units, 350 kohm: 2.0 uA
xrva1   e1   ra1  vss  sky130_fd_pr__res_high_po w=1 l=268
xrva2   ra1  ra2  vss  sky130_fd_pr__res_high_po w=1 l=268
xrva3   ra2  ra3  vss  sky130_fd_pr__res_high_po w=1 l=268
xrva4   ra3  vss  vss  sky130_fd_pr__res_high_po w=1 l=268
* The xrvb units are 15% shorter than the xrva units. While the pnps are
* still off, the two branches are otherwise alike and the core can rest at
* any current. The shorter string keeps the loop regenerative up to the set
* point, so the current does not stall after the start-up device lets go.
xrvb1   s2   rb1  vss  sky130_fd_pr__res_high_po w=1 l=227.8
xrvb2   rb1  rb2  vss  sky130_fd_pr__res_high_po w=1 l=227.8
xrvb3   rb2  rb3  vss  sky130_fd_pr__res_high_po w=1 l=227.8
xrvb4   rb3  vss  vss  sky130_fd_pr__res_high_po w=1 l=227.8

* output sinks
* two cascoded core pfets: 10 uA into the reference diode
xmpc1   pc1  pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpcc1  vn   pc   pc1  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpc2   pc2  pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpcc2  vn   pc   pc2  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 4/4 unit: Vov about 0.35 V at 10 uA, saturated down to 1.2 V
xmref   vn   vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1a   ib1  vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1b   ib1  vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2    ib2  vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3    ib3  vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up and ready detector
* nrdy stays high, and xmst pulls pc down, until the reference current overcomes
* the weak pull-up. xmst then carries nothing, and the pull-up alone draws under 1 uA.
* two 0.42/20 in series: weak pull-up
xmpu1   npu  vss  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2   nrdy vss  npu  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/4 of a unit: 2.5 uA at final current, trips near 30% of it
xmdet   nrdy vn   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um / 2 um: limits the start-up pull on pc
xmst    pc   nrdy vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready delay
* half a core pfet: 2.5 uA into the delay cap
xmch    ndly pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmclr   ndly nrdy vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3.5 pF: rdy rises 3.5 to 5 us after the trip on a 10 us ramp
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
