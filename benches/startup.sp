* ----------------------------------------------------------------------------
* startup.sp -- bias start-up from a 10 us supply ramp
* ----------------------------------------------------------------------------

* supply ramp
vsrc    vsup  0     pwl(0 0 10u {vdd})
rsup    vsup  vsl   50m
lsup    vsl   vdd   1n

* device under test
xbias   vdd   0     ib1   ib2   ib3   vcm   vcmi  rdy   bias

* OTA bias inputs
vmeas   ib1m  ib1   0
xload1  ib1m  ib1m  vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xload2  ib2   ib2   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xload3  ib3   ib3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* clkgen input gate, wire estimate
crdy    rdy   0     20f

.option num_threads=1
.tran 10n 40u

.control
set num_threads=1
run

* final values over the last 2 us
let tend  = 10e-6
let tstop = 40e-6
meas tran ib1_fin avg i(vmeas) from=38u to=40u
meas tran idd_fin avg i(vsrc)  from=38u to=40u
meas tran vcm_fin avg v(vcm)   from=38u to=40u
meas tran vcmi_fin avg v(vcmi) from=38u to=40u
let ib1_ua = ib1_fin*1e6
let idd_ua = -idd_fin*1e6
let vcm_v  = vcm_fin
let vcmi_v = vcmi_fin

* settling: last exit from the 5% band
* A current already inside the band when the ramp ends reads 0, and one that never
* comes up reads as the whole time observed after the ramp. settle_ramp_us counts
* from the start of the ramp.
let band = abs(i(vmeas) - ib1_fin) - 0.05*abs(ib1_fin)
meas tran tset when band=0 cross=last
let settle_ramp_us = tset*1e6
let settle_us = (tset - tend)*1e6
if settle_us lt 0
  let settle_us = 0
end
if ib1_ua lt 1
  let settle_us = (tstop - tend)*1e6
  let settle_ramp_us = tstop*1e6
end

* ready flag: last rise through half the supply
let rdyrel = v(rdy) - 0.5*v(vdd)
meas tran trdy when rdyrel=0 rise=last
let rdy_us = (trdy - tend)*1e6

echo "settle_us = $&settle_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "rdy_us = $&rdy_us"
echo "ib1_ua = $&ib1_ua"
echo "vcm_v = $&vcm_v"
echo "vcmi_v = $&vcmi_v"
echo "idd_ua = $&idd_ua"
.endc
.end
