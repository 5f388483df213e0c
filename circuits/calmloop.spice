* ----------------------------------------------------------------------------
* calmloop.spice -- closed-loop class-D headphone driver, top level
* ----------------------------------------------------------------------------

.subckt calmloop inp inn clk en outp outn vdd vddp vss

* reference and clocking
xbias  vdd vss ib1 ib2 ib3 vcm vcmi rdy bias
xclk   clk en rdy ib3 vdd vss p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db
+      strb lnch run rst rstb clkgen

* loop filter
xint1  inp inn pp pn i2p i2n i1p i1n vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db
+      p3 p3d p3db p4 p4d p4db rst rstb vdd vss integ1
xint2  i1p i1n i2p i2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+      rst rstb vdd vss integ2
xcmp   inp inn i1p i1n i2p i2n pp pn vcm p1 p1b p2 p2b strb q qb vdd vss ffcomp

* power stage and feedback prefilter
xbr    q qb lnch run outp outn vdd vddp vss bridge
xpf    outp outn pp pn vss prefilt

* wire estimates between blocks
* phase lines run about 400 um across both integrators and the comparator
cw_p1   p1   vss 60f
cw_p1b  p1b  vss 60f
cw_p1d  p1d  vss 60f
cw_p1db p1db vss 60f
cw_p2   p2   vss 60f
cw_p2b  p2b  vss 60f
cw_p2d  p2d  vss 60f
cw_p2db p2db vss 60f
* Cfb phase lines stay within the first integrator, about 150 um
cw_p3   p3   vss 20f
cw_p3d  p3d  vss 20f
cw_p3db p3db vss 20f
cw_p4   p4   vss 20f
cw_p4d  p4d  vss 20f
cw_p4db p4db vss 20f
* prefilter outputs return about 300 um to sc1 and the comparator
cw_pp   pp   vss 40f
cw_pn   pn   vss 40f
* bridge outputs to pads, wide metal
cw_outp outp vss 300f
cw_outn outn vss 300f
* integrator outputs to the summing caps and the second stage
cw_i1p  i1p  vss 30f
cw_i1n  i1n  vss 30f
cw_i2p  i2p  vss 30f
cw_i2n  i2n  vss 30f

.ends calmloop
