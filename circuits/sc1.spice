* ----------------------------------------------------------------------------
* sc1.spice -- first-integrator switched-capacitor network
* ----------------------------------------------------------------------------
.subckt sc1 inp inn pp pn i2p i2n i1p i1n vgp vgn cmc cmref vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db rst rstb vdd vss

* Side a integrates into i1p through vgp, side b into i1n through vgn.
* Cfb and the resonator branch sample the opposite side, which sets their sign.
* Cs and Cfb sample on p3 until the W = 1 point after the bridge edge and
* transfer together on p4, so the OTA settles only their difference in the
* short p4. The resonator keeps p1 and p2.
* Unit capacitor 0.2 pF (9.85 um plus the kit's 0.15 um edge). Arrays carry
* mult= for their mismatch and m= for their value.
* Junction rule for every device, as drawn: ad = as = 0.29 W um2,
* pd = ps = 2 W + 0.58 um.

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

* input Cs, 10.2 pF: 51 to 18 units centre the gain at the load on 3.00
xcsa   sa    ta          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=51  m=51
xcsb   sb    tb          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=51  m=51

* feedback Cfb, 3.6 pF
xcfa   fa    ua          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=18  m=18
xcfb   fb    ub          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=18  m=18

* integrating Ci1, 45 pF
xcia   vgp   i1p         sky130_fd_pr__cap_mim_m3_1 w=75.35 l=300
xcib   vgn   i1n         sky130_fd_pr__cap_mim_m3_1 w=75.35 l=300
* one plate a side in place of 225 units (45.35 pF, within 0.02%), which keeps
* the extraction short; Ci1 sets only a loop coefficient

* resonator T-network, 54 fF equivalent
xcg1a  ga    ma          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcg2a  ma    ha          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgsa  ma    vss         sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xcg1b  gb    mb          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcg2b  mb    hb          sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgsb  mb    vss         sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
* shunt 0.341 pF: 0.2 * 0.2 / (0.2 + 0.2 + 0.341) = 0.054 pF

* CMFB sense Cc and refresh Cr, 0.5 pF each
xcca   i1p   cmc         sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccb   i1n   cmc         sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcra   ra    qa          sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcrb   rb    qb          sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Cr loads the outputs in p1 only, where it adds phase margin

* ----------------------------------------------------------------------------
* Input-side switches, p3d sample and p4d short
* ----------------------------------------------------------------------------

xnsa   inp   p3d   sa    vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
xpsa   inp   p3db  sa    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58  ps=80.58
xnsb   inn   p3d   sb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
xpsb   inn   p3db  sb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58  ps=80.58
xnss   sa    p4d   sb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
xpss   sa    p4db  sb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58  ps=80.58
* 20/40 um: 580 ohm worst at 1.8 V, ss_cold, 3.0 V

xnfa   pn    p3d   fa    vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58
xpfa   pn    p3db  fa    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
xnfb   pp    p3d   fb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58
xpfb   pp    p3db  fb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
xnfs   fa    p4d   fb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58
xpfs   fa    p4db  fb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
* half of the Cs switches for a third of the capacitance

xnga   i2n   p1d   ga    vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xpga   i2n   p1db  ga    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xngb   i2p   p1d   gb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xpgb   i2p   p1db  gb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xngs   ga    p2d   gb    vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xpgs   ga    p2db  gb    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Virtual-ground-side switches, to vcmi while sampling, to the summing node
* while transferring
* ----------------------------------------------------------------------------

xnta   ta    p3    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=8.7  as=8.7  pd=60.58  ps=60.58
xntb   tb    p3    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=8.7  as=8.7  pd=60.58  ps=60.58
xnxa   ta    p4    vgp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=8.7  as=8.7  pd=60.58  ps=60.58
xnxb   tb    p4    vgn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=1 ad=8.7  as=8.7  pd=60.58  ps=60.58
* 30 um: about 150 ohm in series with Cs inside the integrating loop

* the opening of p3 is Cfb's sampling instant
xnua   ua    p3    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58
xnub   ub    p3    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58
xnya   ua    p4    vgp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58
xnyb   ub    p4    vgn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58

xnha   ha    p1    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xnhb   hb    p1    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xnma   ma    p1    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xnmb   mb    p1    vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
* the T-network middle node is cleared every p1 so that it holds no charge history
xnza   ha    p2    vgp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xnzb   hb    p2    vgn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* Reset holds the summing nodes at vcmi, the outputs at vcm and cmc at cmref,
* so Ci1 and Cc start from their steady charge whatever the CMFB did before.
xnrp   vgp   rst   vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xnrn   vgn   rst   vcmi  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xnop   i1p   rst   vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xpop   i1p   rstb  vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58  ps=16.58
xnon   i1n   rst   vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xpon   i1n   rstb  vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58  ps=16.58
xncr   cmc   rst   cmref vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xpcr   cmc   rstb  cmref vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* CMFB, Cr on the outputs in p1 and refreshed in p2
* ----------------------------------------------------------------------------

xncoa  ra    p1    i1p   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xpcoa  ra    p1b   i1p   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xncob  rb    p1    i1n   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xpcob  rb    p1b   i1n   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xncca  qa    p1    cmc   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xpcca  qa    p1b   cmc   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xnccb  qb    p1    cmc   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xpccb  qb    p1b   cmc   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58

xnrva  ra    p2    vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xprva  ra    p2b   vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xnrvb  rb    p2    vcm   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xprvb  rb    p2b   vcm   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xnrra  qa    p2    cmref vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xprra  qa    p2b   cmref vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58
xnrrb  qb    p2    cmref vss  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58   ps=4.58
xprrb  qb    p2b   cmref vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58

.ends sc1
