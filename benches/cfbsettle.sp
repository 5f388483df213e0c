* ----------------------------------------------------------------------------
* cfbsettle.sp -- settling of Cfb's charge transfer in p4
* ----------------------------------------------------------------------------
* The first integrator runs from the clock generator's own phases with the
* input alternating by 0.8 V and the prefilter sources by 2.7 V every period,
* in the phase in which the Cs and Cfb charges add. The prefilter's own RC
* leaves i1 a move of about 0.18 V a period, near the largest of the loop.
* settle_pct is the part of the move still missing when p4 opens, where the
* comparator reads i1, against the value that i1 reaches just before the next p4. drift_pct is the part that i1 still moves in the last 20 ns
* before that p4, which shows that this value is settled. The last 8 ns of p4
* are fitted by one exponential for the time constant tau_ns alone, because
* the tail is slower than that exponential at the slow corner.

.include ../circuits/integ1.spice
.option num_threads=1

.param tper = 195.3125n
.param duty = 0.5
.param pstep = 2.7

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsup   vsups  0     {vdd}
rsup   vsups  vsupl 50m
lsup   vsupl  vdd   1n

vclk   clks   0     pulse(0 {vdd} 0.5n 1n 1n {duty*tper - 1n} {tper})
rclk   clks   clk   50
ven    ens    0     pwl(0 0 300n 0 301n {vdd})
ren    ens    en    50

.param xstep = 0.8
vinp   vinps  0     pulse({1.65 + xstep/2} {1.65 - xstep/2} 0.5n 1n 1n {tper - 1n} {2*tper})
rinp   vinps  inp   100
vinn   vinns  0     pulse({1.65 - xstep/2} {1.65 + xstep/2} 0.5n 1n 1n {tper - 1n} {2*tper})
rinn   vinns  inn   100

* prefilter outputs through the prefilter's own 4.7 kohm, flipped at the clock rise
vpp    vpps   0     pulse({vdd/2 - pstep/2} {vdd/2 + pstep/2} 0.5n 1n 1n {tper - 1n} {2*tper})
rpp    vpps   pp    4.7k
vpn    vpns   0     pulse({vdd/2 + pstep/2} {vdd/2 - pstep/2} 0.5n 1n 1n {tper - 1n} {2*tper})
rpn    vpns   pn    4.7k
xcpp   pp     0     sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3 mult=4 m=4
xcpn   pn     0     sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3 mult=4 m=4

vi2p   vi2ps  0     {vdd/2}
ri2p   vi2ps  i2p   100
vi2n   vi2ns  0     {vdd/2}
ri2n   vi2ns  i2n   100

* ----------------------------------------------------------------------------
* Bias, clock generator and the first integrator
* ----------------------------------------------------------------------------

xbias  vdd 0 ib1 ib2 ib3 vcm vcmi rdy bias
xlb2   ib2    ib2   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xclk   clk en rdy ib3 vdd 0 p1 p1b p1d p1db p2 p2b p2d p2db p3 p3d p3db p4 p4d p4db
+      strb lnch run rst rstb clkgen
xint1  inp inn pp pn i2p i2n i1p i1n vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db
+      p3 p3d p3db p4 p4d p4db rst rstb vdd 0 integ1

* integ2's phase load, ffcomp's strobe and the bridge's launch input, estimates
cp1    p1     0     1.5p
cp1b   p1b    0     1.5p
cp1d   p1d    0     1.5p
cp1db  p1db   0     1.5p
cp2    p2     0     1.5p
cp2b   p2b    0     1.5p
cp2d   p2d    0     1.5p
cp2db  p2db   0     1.5p
cstrb  strb   0     150f
clnch  lnch   0     50f

* next stages: Cs2 of integ2 and C1 of ffcomp
xls1   i1p    vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xls2   i1n    vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xlc1   i1p    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xlc2   i1n    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

.tran 0.2n {300n + 12*tper} 0 1n
.save v(i1p) v(i1n) v(p4) v(vdd)

.control
set num_threads=1
run

* worst of four transfers, 7 to 10 periods after en
let vi1 = v(i1p) - v(i1n)
meas tran vdd_avg avg v(vdd) from=1u to=2u
let vhalf = vdd_avg/2
let settle_pct = -1
let drift_pct = -1
let move_v = -1
let p4_width_ns = -1
let bad = 0
let tau_ns = -1
foreach tstart 1.67e-6 1.86e-6 2.06e-6 2.25e-6
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(p4)=$&vhalf rise=1 td=$tstart
  if t_rise gt 0
    meas tran t_fall when v(p4)=$&vhalf fall=1 td=$&t_rise
  end
  if (t_rise lt 0) | (t_fall lt t_rise)
    let bad = 1
  else
    let t0 = t_fall - 8.5e-9
    let t1 = t_fall - 4.5e-9
    let t2 = t_fall - 0.5e-9
    meas tran i1_start find vi1 at=$&t_rise
    meas tran y0 find vi1 at=$&t0
    meas tran y1 find vi1 at=$&t1
    meas tran y2 find vi1 at=$&t2
    let t_next = t_rise + 195.3125e-9 - 1e-9
    let t_early = t_next - 20e-9
    meas tran i1_next find vi1 at=$&t_next
    meas tran i1_early find vi1 at=$&t_early
    let ratio = (y2 - y1)/(y1 - y0)
    if (ratio le 0) | (ratio ge 1)
      let bad = 1
    else
      let part = 100*abs(i1_next - y2)/abs(i1_next - i1_start)
      let part_drift = 100*abs(i1_next - i1_early)/abs(i1_next - i1_start)
      let move_v = abs(i1_next - i1_start)
      if part_drift gt drift_pct
        let drift_pct = part_drift
      end
      if part gt settle_pct
        let settle_pct = part
        let tau_ns = -4/ln(ratio)
      end
    end
    let p4_width_ns = (t_fall - t_rise)*1e9
  end
end
if bad eq 0
  echo "settle_pct = $&settle_pct"
  echo "drift_pct = $&drift_pct"
  echo "move_v = $&move_v"
  echo "tau_ns = $&tau_ns"
  echo "p4_width_ns = $&p4_width_ns"
else
  echo "cfbsettle: p4 edges not found, or the end of p4 is no exponential"
end
.endc
.end
