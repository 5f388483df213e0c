* ----------------------------------------------------------------------------
* sc2.spice -- second-integrator switched-capacitor network
* ----------------------------------------------------------------------------
.subckt sc2 i1p i1n i2p i2n vgp vgn cmc cmref vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss

* Side a integrates i1p into i2p through vgp, side b i1n into i2n through vgn.
* Unit capacitor 0.1 pF (6.92 um plus the kit's 0.15 um edge). Arrays carry
* mult= for their mismatch and m= for their value.
* Junction rule for every device: ad = as = 0.29 W um2, pd = ps = W + 0.58 um.

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

* input Cs2, 0.5 pF
xcsa   sa    ta          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=5  m=5
xcsb   sb    tb          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=5  m=5

* integrating Ci2, 3.0 pF
xcia   vgp   i2p         sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=30 m=30
xcib   vgn   i2n         sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=30 m=30

* CMFB sense Cc and refresh Cr, 0.2 pF each
xcca   i2p   cmc         sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=2  m=2
xccb   i2n   cmc         sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=2  m=2
xcra   ra    qa          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=2  m=2
xcrb   rb    qb          sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 mult=2  m=2

* ----------------------------------------------------------------------------
* Input-side switches, p1d sample and p2d short
* ----------------------------------------------------------------------------

xnsa   i1p   p1d   sa    vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xpsa   i1p   p1db  sa    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58  ps=4.58
xnsb   i1n   p1d   sb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xpsb   i1n   p1db  sb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58  ps=4.58
xnss   sa    p2d   sb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xpss   sa    p2db  sb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58  ps=4.58
* 2/4 um: 6 kohm worst with 0.5 pF, 3 ns

* ----------------------------------------------------------------------------
* Virtual-ground-side switches, p1 to vcmi and p2 to the summing node
* ----------------------------------------------------------------------------

xnta   ta    p1    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xntb   tb    p1    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xnxa   ta    p2    vgp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xnxb   tb    p2    vgn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* Reset holds the summing nodes at vcmi, the outputs at vcm and cmc at cmref,
* so Ci2 and Cc start from their steady charge whatever the CMFB did before.
xnrp   vgp   rst   vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xnrn   vgn   rst   vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xnop   i2p   rst   vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xpop   i2p   rstb  vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58  ps=4.58
xnon   i2n   rst   vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xpon   i2n   rstb  vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58  ps=4.58
xncr   cmc   rst   cmref vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xpcr   cmc   rstb  cmref vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* CMFB, Cr on the outputs in p1 and refreshed in p2
* ----------------------------------------------------------------------------

xncoa  ra    p1    i2p   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xpcoa  ra    p1b   i2p   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xncob  rb    p1    i2n   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xpcob  rb    p1b   i2n   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xncca  qa    p1    cmc   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xpcca  qa    p1b   cmc   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xnccb  qb    p1    cmc   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xpccb  qb    p1b   cmc   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58

xnrva  ra    p2    vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xprva  ra    p2b   vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xnrvb  rb    p2    vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xprvb  rb    p2b   vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xnrra  qa    p2    cmref vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xprra  qa    p2b   cmref vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58
xnrrb  qb    p2    cmref vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58  ps=1.58
xprrb  qb    p2b   cmref vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cwgp   vgp   vss   10f
cwgn   vgn   vss   10f
* wire estimate, summing node
cwop   i2p   vss   30f
cwon   i2n   vss   30f
* wire estimate, output to ffcomp and back to integ1

.ends sc2
