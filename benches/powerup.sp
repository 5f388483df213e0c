* ----------------------------------------------------------------------------
* powerup.sp -- whole driver powered up with en tied high
* ----------------------------------------------------------------------------
* Both supplies ramp from 0 to vdd in 10 us with en tied to vdd, so only the
* bias-ready flag and the lock flag hold the loop. No bridge switch may conduct
* before rdy rises, and the first bridge edge follows a few periods after it.

.param xdc    = 0
.include driver.inc

* after the harness, whose defaults they replace
.param ramp   = 1
.param en_tie = 1
.param ten    = 10u
.save v(vdd) v(vddp) v(xdut.rdy) v(xdut.xbr.gpa) v(xdut.xbr.gna) v(xdut.xbr.gpb) v(xdut.xbr.gnb)
.save v(xdut.xclk.lock) v(xdut.xclk.fire)
.tran 0.5n 25u 0 {tmax}

.control
set num_threads=1
run

* bias ready and loop start
let t_rdy = -1
let t_lock = -1
let t_run = -1
let t_edge = -1
meas tran vfinal find v(vdd) at=24e-6
let vhalf = vfinal/2
meas tran t_rdy when v(xdut.rdy)=$&vhalf rise=1
meas tran t_lock when v(xdut.xclk.lock)=$&vhalf rise=1
meas tran t_run when v(xdut.run)=$&vhalf rise=1
let vbridge = v(outn) - v(outp)
meas tran t_edge when vbridge=$&vhalf rise=1

* gate drive of every bridge switch before rdy
let drive_na = v(xdut.xbr.gna)
let drive_nb = v(xdut.xbr.gnb)
let drive_pa = v(vddp) - v(xdut.xbr.gpa)
let drive_pb = v(vddp) - v(xdut.xbr.gpb)
let vgs_max = -1
if t_rdy gt 0
  foreach gate drive_na drive_nb drive_pa drive_pb
    meas tran vg_peak max $gate from=0 to=$&t_rdy
    if vg_peak gt vgs_max
      let vgs_max = vg_peak
    end
  end
end

* sample ramp in the first four running periods against its time at the end
* of the run, each from its clock rise
let tper    = 195.3125e-9
let hfire   = v(xdut.xclk.fire) - 0.5*v(vdd)
let k_run   = floor((t_run - 0.5e-9)/tper)
let k_end   = floor((24.5e-6 - 0.5e-9)/tper)
let fire_at = vector(5)
let n = 0
while n lt 5
  let k = k_run + n
  if n eq 4
    let k = k_end
  end
  let t0 = 0.5e-9 + k*tper + 5e-9
  let t1 = t0 + tper - 5e-9
  let ft = -1
  meas tran ft when hfire=0 rise=1 from=$&t0 to=$&t1
  let fire_at[n] = ft - (t0 - 5e-9)
  if ft lt t0
    let fire_at[n] = -1
  end
  let n = n + 1
end
let sample_err = vecmax(abs(fire_at[0,3] - fire_at[4]))

if (t_rdy gt 0) & (t_lock gt 0) & (t_run gt t_rdy) & (t_edge gt t_run) & (vgs_max gt -1) & (vecmin(fire_at) gt 0)
  let rdy_us        = t_rdy*1e6
  let lock_flag_us  = t_lock*1e6
  let sample_error_at_run_ns = sample_err*1e9
  let run_after_rdy_ns  = (t_run - t_rdy)*1e9
  let edge_after_rdy_ns = (t_edge - t_rdy)*1e9
  echo "rdy_us = $&rdy_us"
  echo "lock_flag_us = $&lock_flag_us"
  echo "sample_error_at_run_ns = $&sample_error_at_run_ns"
  echo "run_after_rdy_ns = $&run_after_rdy_ns"
  echo "first_edge_after_rdy_ns = $&edge_after_rdy_ns"
  echo "gate_drive_before_rdy_v = $&vgs_max"
else
  echo "powerup: rdy, run, the first bridge edge or a firing of the sample was not found in order"
end
.endc
.end
