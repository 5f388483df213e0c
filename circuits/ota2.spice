* ----------------------------------------------------------------------------
* ota2.spice -- second-integrator folded-cascode OTA
* ----------------------------------------------------------------------------
.subckt ota2 inp inn outp outn cmc cmref ib vdd vss

* Scaled from ota1 at the same current densities, so the bias branches are
* copies of ota1's and set the same cascode points.
* Junction rule for every device: ad = as = 0.29 W um2, pd = ps = W + 0.58 nf um.
* Degeneration units: 15 kohm for pfets, 21 kohm for nfets, per 10 uA.

* ----------------------------------------------------------------------------
* Local bias from the 10 uA at ib
* ----------------------------------------------------------------------------

* reference diode
xrref  vdd   sref  vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7
xmref  ib    ib    sref  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16   l=2 nf=2  ad=4.64  as=4.64  pd=17.16  ps=17.16

* reference filter
xrflt  ib    cmref vss        sky130_fd_pr__res_high_po w=0.69 l=30
xcflt  cmref vdd              sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
* 15 kohm and 0.9 pF keep the kickback of the CMFB switches off ib

* sink gate
xrb1   vdd   sb1   vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7
xmb1   vbn   cmref sb1   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16   l=2 nf=2  ad=4.64  as=4.64  pd=17.16  ps=17.16
xmb2   vbn   vbn   sb2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=4 nf=1  ad=2.32  as=2.32  pd=8.58   ps=8.58
xrb2   sb2   vss   vss        sky130_fd_pr__res_high_po w=0.69 l=43

* n cascode gate
xrb3   vdd   sb3   vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7
xmb3   vbcn  cmref sb3   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16   l=2 nf=2  ad=4.64  as=4.64  pd=17.16  ps=17.16
xmb4   vbcn  vbcn  sb4   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4 nf=1  ad=0.58  as=0.58  pd=2.58   ps=2.58
xrb4   sb4   vss   vss        sky130_fd_pr__res_high_po w=0.69 l=43

* p cascode gate
xrb5   vdd   sb5   vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7
xmb5   vbcp  vbcp  sb5   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4 nf=1  ad=1.16  as=1.16  pd=4.58   ps=4.58
xmb6   vbcp  vbn   sb6   vss  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=4 nf=1  ad=2.32  as=2.32  pd=8.58   ps=8.58
xrb6   sb6   vss   vss        sky130_fd_pr__res_high_po w=0.69 l=43

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------

xrt1   vdd   st1   vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7 mult=3 m=3
xmt1   tail  cmref st1   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=48   l=2 nf=4  ad=13.92 as=13.92 pd=50.32  ps=50.32
* 30 uA fixed half
xrt2   vdd   st2   vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7 mult=3 m=3
xmt2   tail  cmc   st2   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=48   l=2 nf=4  ad=13.92 as=13.92 pd=50.32  ps=50.32
* 30 uA CMFB half

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

xm1    fn    inp   tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=200  l=1 nf=8  ad=58    as=58    pd=204.64 ps=204.64
xm2    fp    inn   tail  tail sky130_fd_pr__pfet_g5v0d10v5 w=200  l=1 nf=8  ad=58    as=58    pd=204.64 ps=204.64
* 200 um: weak inversion at 30 uA, gm 0.5 mS

* ----------------------------------------------------------------------------
* Folded branches
* ----------------------------------------------------------------------------

* sinks
xmn1   fn    vbn   sn1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=40   l=4 nf=4  ad=11.6  as=11.6  pd=42.32  ps=42.32
xrn1   sn1   vss   vss        sky130_fd_pr__res_high_po w=0.69 l=43 mult=5 m=5
xmn2   fp    vbn   sn2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=40   l=4 nf=4  ad=11.6  as=11.6  pd=42.32  ps=42.32
xrn2   sn2   vss   vss        sky130_fd_pr__res_high_po w=0.69 l=43 mult=5 m=5
* 50 uA, 5 units

* n cascodes
xmc1   outn  vbcn  fn    vss  sky130_fd_pr__nfet_g5v0d10v5 w=18   l=1 nf=2  ad=5.22  as=5.22  pd=19.16  ps=19.16
xmc2   outp  vbcn  fp    vss  sky130_fd_pr__nfet_g5v0d10v5 w=18   l=1 nf=2  ad=5.22  as=5.22  pd=19.16  ps=19.16
* ota1's density, so vbcn fits

* p cascodes
xmq1   outn  vbcp  dn    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=28   l=1 nf=2  ad=8.12  as=8.12  pd=29.16  ps=29.16
xmq2   outp  vbcp  dp    vdd  sky130_fd_pr__pfet_g5v0d10v5 w=28   l=1 nf=2  ad=8.12  as=8.12  pd=29.16  ps=29.16
* ota1's densities

* top sources
xrp1   vdd   sp1   vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7 mult=2 m=2
xmp1   dn    cmref sp1   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2 nf=2  ad=9.28  as=9.28  pd=33.16  ps=33.16
xrp2   vdd   sp2   vdd        sky130_fd_pr__res_high_po w=0.69 l=30.7 mult=2 m=2
xmp2   dp    cmref sp2   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=32   l=2 nf=2  ad=9.28  as=9.28  pd=33.16  ps=33.16
* 20 uA, 2 units

.ends ota2
