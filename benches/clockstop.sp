* ----------------------------------------------------------------------------
* clockstop.sp -- whole driver with the clock stopped and restarted
* ----------------------------------------------------------------------------
* The clock runs 40 periods and stops, first low and then high, about
* 7.7 us into the run. The bridge must be off within 1 us, and the load DC
* under 10 mV over the microsecond after the 10 us stop. The clock returns
* 97 periods after the start, the first bridge edge must wait for the lock
* flag, and the load must settle as fast as the external filter alone.

.param xdc = 0.42
.include driver.inc

* clock with a stop and a return
* The harness clock never returns after nclk periods, so the control block
* cuts it off and this pair of sources in series drives clk instead: the
* second one adds the returning clock to the level of the stop.
.param nback = 97
.param tback = {0.5n + nback*tper}
.param nafter = 160
vclka  clka   0      pulse({vdd*clk_stop_high} {vdd*(1 - clk_stop_high)}
+                          {0.5n + clk_stop_high*duty*tper} 1n 1n {duty*tper - 1n} {tper} {nclk})
vclkb  clkr   clka   pulse(0 {vdd*(1 - 2*clk_stop_high)}
+                          {tback + clk_stop_high*duty*tper} 1n 1n {duty*tper - 1n} {tper})
rclkr  clkr   clk    50

* external filter alone
* The same parts, driven by an ideal 1 V differential step at the return, give
* the filter's own settling under the same measure.
vstpp  stpp   0      pwl(0 0 {tback} 0 {tback + 1n} 0.5)
lstpp  stpp   stpp_l 90u
rstpp  stpp_l stpp_f 0.5
cstpp  stpp_f 0      80n
vstpn  stpn   0      pwl(0 0 {tback} 0 {tback + 1n} -0.5)
lstpn  stpn   stpn_l 90u
rstpn  stpn_l stpn_f 0.5
cstpn  stpn_f 0      80n
cstpl  stpp_f stpn_f 15n
rstpl  stpp_f stpn_f 32

.csparam n_back  = {nback}
.csparam n_after = {nafter}
.save v(xdut.xclk.lock) v(xdut.xclk.fire) v(stpp_f) v(stpn_f)
.tran 0.5n {0.5n + (nback + nafter)*tper} 0 {tmax}

.control
set num_threads=1
let tper = 195.3125e-9
let off_worst_ns      = 0
let dc_worst_mv       = 0
let flag_worst_ns     = 0
let run_worst_ns      = 0
let edge_worst_ns     = 0
let step_worst_ns     = 0
let edge_flag_worst_ns = 1e3
let settle_worst_us   = 0
let excess_worst_us   = -1e3
let bad               = 0
foreach level 0 1
  alterparam nclk = 40
  alterparam clk_stop_high = $level
  reset
  alter rclk = 1e12
  run

  * stop
  let vhalf  = 0.5*v(sup)[0]
  let t_back = 0.5e-9 + n_back*tper
  let t_held = t_back - 10e-9
  meas tran t_last when v(clk)=1.65 cross=LAST from=1e-6 to=$&t_held
  meas tran t_off  when v(xdut.run)=1.65 fall=LAST from=1e-6 to=$&t_held
  let t_flag_off = -1
  meas tran t_flag_off when v(xdut.xclk.lock)=1.65 fall=1 from=$&t_last to=$&t_held
  let vload = v(fp) - v(fn)
  meas tran dc_v avg vload from=17.8e-6 to=18.8e-6
  let off_ns      = (t_off - t_last) * 1e9
  let flag_off_ns = (t_flag_off - t_last) * 1e9
  let dc_mv       = abs(dc_v) * 1e3
  echo "off_ns_stop$level = $&off_ns"
  echo "flag_off_ns_stop$level = $&flag_off_ns"
  echo "load_dc_mv_stop$level = $&dc_mv"

  * return: lock flag, run and the first bridge edge
  * The clock comes back with a rising edge after the stop low and with a
  * falling edge half a period later after the stop high.
  let t_ret = t_back + $level*0.5*tper
  let vbridge = abs(v(outp) - v(outn))
  let t_flag = -1
  let t_run  = -1
  let t_edge = -1
  meas tran t_flag when v(xdut.xclk.lock)=1.65 rise=1 from=$&t_ret
  meas tran t_run  when v(xdut.run)=1.65 rise=1 from=$&t_ret
  meas tran t_edge when vbridge=$&vhalf rise=1 from=$&t_ret
  let flag_ns = (t_flag - t_ret)*1e9
  let run_ns  = (t_run - t_ret)*1e9
  let edge_ns = (t_edge - t_ret)*1e9
  echo "flag_after_return_ns_stop$level = $&flag_ns"
  echo "run_after_return_ns_stop$level = $&run_ns"
  echo "edge_after_return_ns_stop$level = $&edge_ns"

  * sample ramp after the return
  * The running loop moves the sample by up to a few ns in the whole driver,
  * so the lock count of the clkgen bench, against the 13th firing, is printed
  * beside the step of the firing between the last two periods before run.
  let k_first = n_back + $level
  let hfire   = v(xdut.xclk.fire) - vhalf
  let nlock   = 13
  let fire_at = vector(nlock)
  let k = 0
  while k lt nlock
    let t_rise = 0.5e-9 + (k_first + k)*tper
    let t0 = t_rise + 5e-9
    let t1 = t_rise + tper
    let ft = -1
    meas tran ft when hfire=0 rise=1 from=$&t0 to=$&t1
    let fire_at[k] = ft - t_rise
    if ft lt t0
      let fire_at[k] = -1
    end
    let k = k + 1
  end
  let lock = 0
  let k = 0
  while k lt nlock
    if abs(fire_at[k] - fire_at[nlock-1]) gt 0.25e-9
      let lock = k + 1
    end
    let k = k + 1
  end
  let run_period = floor((t_run - 0.5e-9)/tper) - k_first
  let k_pre      = run_period - 1
  let k_pre2     = run_period - 2
  let step_ns    = abs(fire_at[k_pre] - fire_at[k_pre2])*1e9
  let shift_ns   = (fire_at[nlock-1] - fire_at[k_pre])*1e9
  let edge_flag_ns = (t_edge - t_flag)*1e9
  echo "lock_periods_stop$level = $&lock"
  echo "run_period_stop$level = $&run_period"
  echo "fire_step_before_run_ns_stop$level = $&step_ns"
  echo "fire_shift_running_ns_stop$level = $&shift_ns"
  echo "edge_after_flag_ns_stop$level = $&edge_flag_ns"

  * settling of the load after the return, against the filter alone
  * The 1% band is applied to a centred 21-period mean of the load, as in the
  * burst bench, around the Hann mean of the last 64 periods.
  let vstep = v(stpp_f) - v(stpn_f)
  let n_per = n_after
  let means = vector(n_per)
  let means_ref = vector(n_per)
  let j = 0
  while j lt n_per
    let t_a = t_back + j*tper
    let t_b = t_a + tper
    meas tran sm avg vload from=$&t_a to=$&t_b
    meas tran sr avg vstep from=$&t_a to=$&t_b
    let means[j] = sm
    let means_ref[j] = sr
    let j = j + 1
  end
  let t_from = t_back + (n_per - 64)*tper
  let t_to   = t_back + n_per*tper
  let hann       = 0.5 - 0.5*cos(2*pi*(time - t_from)/(t_to - t_from))
  let vload_hann = vload*hann
  let vstep_hann = vstep*hann
  meas tran hann_v    avg hann       from=$&t_from to=$&t_to
  meas tran vload_h_v avg vload_hann from=$&t_from to=$&t_to
  meas tran vstep_h_v avg vstep_hann from=$&t_from to=$&t_to
  let settled_v = vload_h_v/hann_v
  let settled_ref_v = vstep_h_v/hann_v
  let j_out = -1
  let j_ref = -1
  let j = 10
  while j lt n_per - 10
    let j_low  = j - 10
    let j_high = j + 10
    if abs(mean(means[j_low, j_high]) - settled_v) gt 0.01*abs(settled_v)
      let j_out = j
    end
    if abs(mean(means_ref[j_low, j_high]) - settled_ref_v) gt 0.01*settled_ref_v
      let j_ref = j
    end
    let j = j + 1
  end
  if (t_flag_off lt t_last) | (t_flag lt t_ret) | (t_run lt t_ret) | (t_edge lt t_ret) | (vecmin(fire_at) lt 0) | (j_out lt 0) | (j_ref lt 0)
    let bad = bad + 1
  end
  let settle_us        = ((j_out + 1)*tper + t_back - t_edge)*1e6
  let filter_settle_us = (j_ref + 1)*tper*1e6
  let excess_us        = settle_us - filter_settle_us
  echo "load_settled_v_stop$level = $&settled_v"
  echo "settle_after_edge_us_stop$level = $&settle_us"
  echo "filter_settle_us_stop$level = $&filter_settle_us"

  if off_ns gt off_worst_ns
    let off_worst_ns = off_ns
  end
  if dc_mv gt dc_worst_mv
    let dc_worst_mv = dc_mv
  end
  if flag_ns gt flag_worst_ns
    let flag_worst_ns = flag_ns
  end
  if run_ns gt run_worst_ns
    let run_worst_ns = run_ns
  end
  if edge_ns gt edge_worst_ns
    let edge_worst_ns = edge_ns
  end
  if step_ns gt step_worst_ns
    let step_worst_ns = step_ns
  end
  if edge_flag_ns lt edge_flag_worst_ns
    let edge_flag_worst_ns = edge_flag_ns
  end
  if settle_us gt settle_worst_us
    let settle_worst_us = settle_us
  end
  if excess_us gt excess_worst_us
    let excess_worst_us = excess_us
  end
end
if bad gt 0
  echo "clockstop: a flag, run, bridge, sample or settling measure was not found after the return"
else
  echo "stop_off_ns = $&off_worst_ns"
  echo "stop_load_dc_mv = $&dc_worst_mv"
  echo "restart_flag_ns = $&flag_worst_ns"
  echo "restart_run_ns = $&run_worst_ns"
  echo "restart_edge_ns = $&edge_worst_ns"
  echo "restart_fire_step_before_run_ns = $&step_worst_ns"
  echo "restart_edge_after_flag_ns = $&edge_flag_worst_ns"
  echo "restart_settle_us = $&settle_worst_us"
  echo "restart_settle_excess_us = $&excess_worst_us"
end
.endc
.end
