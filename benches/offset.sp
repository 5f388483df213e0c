* ----------------------------------------------------------------------------
* offset.sp -- first-integrator drift referred to the driver output
* ----------------------------------------------------------------------------

* integ1 runs 16 periods at zero input with pp = pn = vdd/2. Its drift per
* period is referred to the bridge differential that the loop settles to:
* i1 steps by d - (Cfb/Ci1) p, so the loop holds p = d Ci1/Cfb = 12.50 d.
* With pdiff = 5 mV applied at pp (p = +5 mV) the figure reads -5 mV on a
* matched circuit, less the small gain error of the OTA.

.include ../circuits/integ1.spice
.include phases.inc
.option num_threads=1

.param pdiff = 0
.param tclk = 195.3125n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsup   vsups  0     {vdd}
rsup   vsups  vsupl 50m
lsup   vsupl vdd    1n

vcms   vcms   0     {vdd/2}
rcms   vcms   vcm   100
vcmis  vcmis  0     {vdd/3}
rcmis  vcmis  vcmi  100
* ota1 bias from the bias block, which sets it at each corner
xbias vdd 0 ib ib2b ib3b vcmb vcmib rdyb bias
xlb2 ib2b ib2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb3 ib3b ib3b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

vinp   vinps  0     1.65
rinp   vinps  inp   100
vinn   vinns  0     1.65
rinn   vinns  inn   100
vpp    vpps   0     {vdd/2 + pdiff/2}
rpp    vpps   pp    100
vpn    vpns   0     {vdd/2 - pdiff/2}
rpn    vpns   pn    100
vi2p   vi2ps  0     {vdd/2}
ri2p   vi2ps  i2p   100
vi2n   vi2ns  0     {vdd/2}
ri2n   vi2ns  i2n   100

* reset for the first two periods
vrst   vrsts  0     pwl(0 {vdd} {2*tclk} {vdd} {2*tclk + 1n} 0)
rrst   vrsts  rst   50
vrstb  vrstbs 0     pwl(0 0 {2*tclk} 0 {2*tclk + 1n} {vdd})
rrstb  vrstbs rstb  50

* ----------------------------------------------------------------------------
* First integrator and its loads
* ----------------------------------------------------------------------------

xint1  inp inn pp pn i2p i2n i1p i1n vcm vcmi ib
+      p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db rst rstb vdd 0 integ1

* next stages: Cs2 of integ2 and C1 of ffcomp, left connected in both phases
xls1   i1p    vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xls2   i1n    vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xlc1   i1p    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xlc2   i1n    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

.tran 0.2n {16.6*tclk}

.control
set num_threads=1
run

* i1 held at the end of p1, periods 4 and 16
meas tran i1pa find v(i1p) at=801.25n
meas tran i1na find v(i1n) at=801.25n
meas tran i1pb find v(i1p) at=3144.9n
meas tran i1nb find v(i1n) at=3144.9n
let drift = ((i1pb - i1nb) - (i1pa - i1na))/12
let out_offset_mv = drift*(225/18)*1e3
let drift_uv = drift*1e6
echo "drift_uv = $&drift_uv"
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
