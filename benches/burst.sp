* ----------------------------------------------------------------------------
* burst.sp -- whole driver after 20 us at 1.2 of full scale
* ----------------------------------------------------------------------------
* The input holds 0.96 V from the start and falls to 0.4 V (half of full
* scale) 20 us after en, with a 20 ns time constant. The load's mean over
* 21 periods, centred on each period, is held against 1% of its Hann mean
* over the last 128 of 512 periods: settle_first_us is the time after the
* step when it first enters that band, settle_us when it last leaves it.

.param xdc = 0.4
.include driver.inc

* A SIN source holds VO + VA sin(phase) until its delay, so a 1 Hz sine at
* 90 degrees with a fast damping makes a clean step of -xamp there.
.param xamp   = 0.56
.param xfreq  = 1
.param xphase = 90
.param xdamp  = 5e7
.param tburst = 20u
.param xdelay = {ten+tburst}
.param nper   = 512
.csparam t_en    = {ten}
.csparam t_step  = {ten + tburst}
.csparam n_per   = {nper}
.tran 0.5n {ten + (nper + 2)*tper} 0 {tmax}

.save v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Loop state once a period, in the burst and after it
* ----------------------------------------------------------------------------

* i1 and i2 are taken 3 ns before each clock rise, at the end of p2 where the
* comparator reads them, and the bridge 150 ns after the rise.
let tper    = 195.3125e-9
let kfirst  = ceil((t_en - 0.5e-9)/tper)
let kstep   = ceil((t_step - 0.5e-9)/tper)
let klast   = kfirst + n_per
let vi1     = v(xdut.i1p) - v(xdut.i1n)
let vi2     = v(xdut.i2p) - v(xdut.i2n)
let vbr     = v(outp) - v(outn)
let vload   = v(fp) - v(fn)
let means   = vector(n_per)
let i1_burst  = 0
let i2_burst  = 0
let run_burst = 0
let i1_after  = 0
let i2_after  = 0
let run_after = 0
let run_now   = 0
let bit_old   = 0
let bad       = 0
let k = kfirst
while k lt klast
  let t_state  = 0.5e-9 + k*tper - 3e-9
  let t_bridge = 0.5e-9 + k*tper + 150e-9
  let t_rise   = 0.5e-9 + k*tper
  let t_next   = t_rise + tper
  let s1 = 1e3
  let s2 = 1e3
  let sb = 1e3
  let sm = 1e3
  meas tran s1 find vi1 at=$&t_state
  meas tran s2 find vi2 at=$&t_state
  meas tran sb find vbr at=$&t_bridge
  meas tran sm avg vload from=$&t_rise to=$&t_next
  if (abs(s1) gt 100) | (abs(s2) gt 100) | (abs(sb) gt 100) | (abs(sm) gt 100)
    let bad = bad + 1
  end
  let index = k - kfirst
  let means[index] = sm
  let bit = 2*(sb gt 0) - 1
  if (bit eq bit_old) & (k ne kstep)
    let run_now = run_now + 1
  else
    let run_now = 1
  end
  let bit_old = bit
  if k lt kstep
    if abs(s1) gt i1_burst
      let i1_burst = abs(s1)
    end
    if abs(s2) gt i2_burst
      let i2_burst = abs(s2)
    end
    if run_now gt run_burst
      let run_burst = run_now
    end
  else
    if abs(s1) gt i1_after
      let i1_after = abs(s1)
    end
    if abs(s2) gt i2_after
      let i2_after = abs(s2)
    end
    if run_now gt run_after
      let run_after = run_now
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Load in the burst, settled value and recovery
* ----------------------------------------------------------------------------

let t_burst_from = t_step - 5e-6
let t_from = 0.5e-9 + (klast - 128)*tper
let t_to   = 0.5e-9 + klast*tper
let hann   = 0.5 - 0.5*cos(2*pi*(time - t_from)/(t_to - t_from))
let vload_hann = vload*hann
let load_burst_v = 1e3
let hann_v       = -1
let vload_h_v    = 1e3
let dev_end      = 1e3
meas tran load_burst_v avg vload from=$&t_burst_from to=$&t_step
meas tran hann_v avg hann from=$&t_from to=$&t_to
meas tran vload_h_v avg vload_hann from=$&t_from to=$&t_to
let settled_v = vload_h_v/hann_v
let deviation = abs(vload - settled_v)/abs(settled_v)
meas tran dev_end max deviation from=$&t_from to=$&t_to

* The raw load carries the loop's shaped noise and idle tones, about 10 mV
* rms at half scale, so the 1% band is applied to a centred 21-period mean.
let j_step = kstep - kfirst
let j_out  = j_step - 1
let j_in   = -1
let dev_mean_end = 0
let j = j_step
while j lt n_per - 10
  let j_low   = j - 10
  let j_high  = j + 10
  let centred = mean(means[j_low, j_high])
  let dev_j   = abs(centred - settled_v)/abs(settled_v)
  if dev_j gt 0.01
    let j_out = j
  end
  if (dev_j le 0.01) & (j_in lt 0)
    let j_in = j
  end
  if (j ge n_per - 128) & (dev_j gt dev_mean_end)
    let dev_mean_end = dev_j
  end
  let j = j + 1
end

if (bad gt 0) | (abs(load_burst_v) gt 100) | (hann_v lt 0) | (abs(vload_h_v) gt 100) | (dev_end gt 100)
  echo "burst: $&bad samples or a load measure failed"
else
  let gain_vv          = settled_v/0.4
  let dev_end_pct      = dev_end*100
  let dev_mean_end_pct = dev_mean_end*100
  echo "i1_peak_burst_v = $&i1_burst"
  echo "i2_peak_burst_v = $&i2_burst"
  echo "bit_run_burst = $&run_burst"
  echo "load_burst_v = $&load_burst_v"
  echo "i1_peak_after_v = $&i1_after"
  echo "i2_peak_after_v = $&i2_after"
  echo "bit_run_after = $&run_after"
  echo "load_settled_v = $&settled_v"
  echo "gain_vv = $&gain_vv"
  echo "load_dev_end_pct = $&dev_end_pct"
  echo "mean_dev_end_pct = $&dev_mean_end_pct"
  if (dev_mean_end gt 0.01) | (j_in lt 0)
    echo "burst: the centred mean of the load leaves the 1% band in the settled window"
  else
    let settle_first_us = (j_in - j_step)*tper*1e6
    let settle_us       = (j_out + 1 - j_step)*tper*1e6
    echo "settle_first_us = $&settle_first_us"
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
