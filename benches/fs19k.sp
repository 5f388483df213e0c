* ----------------------------------------------------------------------------
* fs19k.sp -- whole driver at full scale, 18.96 kHz sine
* ----------------------------------------------------------------------------
* The sine lasts exactly 270 clock periods, so one signal period holds whole
* clock periods and its harmonics stay apart from the clock ripple. The
* first signal period after en is warm-up and the second is measured.

.param xdc = 0
.include driver.inc

.param xamp  = 0.8
.param xfreq = {1/(270*tper)}
.param nwarm = 270
.param nmeas = 270
.csparam t_en   = {ten}
.csparam n_warm = {nwarm}
.csparam n_meas = {nmeas}
.csparam f_sig  = {xfreq}
.tran 0.5n {ten + (nwarm + nmeas + 2)*tper} 0 {tmax}

.save v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Loop state once a period
* ----------------------------------------------------------------------------

* i1 and i2 are taken 3 ns before each clock rise, at the end of p2 where the
* comparator reads them, and the bridge 150 ns after the rise.
let tper    = 195.3125e-9
let kfirst  = ceil((t_en - 0.5e-9)/tper) + n_warm
let klast   = kfirst + n_meas
let t_start = 0.5e-9 + kfirst*tper
let t_end   = 0.5e-9 + klast*tper
let vi1     = v(xdut.i1p) - v(xdut.i1n)
let vi2     = v(xdut.i2p) - v(xdut.i2n)
let vbr     = v(outp) - v(outn)
let i1_peak = 0
let i2_peak = 0
let run_max = 0
let run_now = 0
let ones    = 0
let bit_old = 0
let bad     = 0
let k = kfirst
while k lt klast
  let t_state  = 0.5e-9 + k*tper - 3e-9
  let t_bridge = 0.5e-9 + k*tper + 150e-9
  let s1 = 1e3
  let s2 = 1e3
  let sb = 1e3
  meas tran s1 find vi1 at=$&t_state
  meas tran s2 find vi2 at=$&t_state
  meas tran sb find vbr at=$&t_bridge
  if (abs(s1) gt 100) | (abs(s2) gt 100) | (abs(sb) gt 100)
    let bad = bad + 1
  end
  if abs(s1) gt i1_peak
    let i1_peak = abs(s1)
  end
  if abs(s2) gt i2_peak
    let i2_peak = abs(s2)
  end
  let bit  = 2*(sb gt 0) - 1
  let ones = ones + (bit gt 0)
  if bit eq bit_old
    let run_now = run_now + 1
  else
    let run_now = 1
  end
  if run_now gt run_max
    let run_max = run_now
  end
  let bit_old = bit
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Load over the measured signal period
* ----------------------------------------------------------------------------

let vload  = v(fp) - v(fn)
let load_max_v = 1e3
let load_min_v = 1e3
meas tran load_max_v max vload from=$&t_start to=$&t_end
meas tran load_min_v min vload from=$&t_start to=$&t_end

* Harmonics by projection over whole signal periods, so no window is needed.
let harm_sq = 0
let amp1 = 0
let amp2 = 0
let amp3 = 0
foreach h 1 2 3 4 5 6 7 8 9
  let cos_h = vload*cos(2*pi*$h*f_sig*time)
  let sin_h = vload*sin(2*pi*$h*f_sig*time)
  let a_h = 1e3
  let b_h = 1e3
  meas tran a_h avg cos_h from=$&t_start to=$&t_end
  meas tran b_h avg sin_h from=$&t_start to=$&t_end
  if (abs(a_h) gt 100) | (abs(b_h) gt 100)
    let bad = bad + 1
  end
  let amp = 2*sqrt(a_h^2 + b_h^2)
  if $h eq 1
    let amp1 = amp
  else
    let harm_sq = harm_sq + amp^2
  end
  if $h eq 2
    let amp2 = amp
  end
  if $h eq 3
    let amp3 = amp
  end
end

if (bad gt 0) | (abs(load_max_v) gt 100) | (abs(load_min_v) gt 100) | (amp1 lt 1e-3)
  echo "fs19k: $&bad samples or harmonics failed, or a load measure"
else
  let thd_db   = 10*log10(harm_sq/amp1^2)
  let hd2_db   = 20*log10(amp2/amp1)
  let hd3_db   = 20*log10(amp3/amp1)
  let ones_pct = 100*ones/n_meas
  let gain_vv  = amp1/0.8
  echo "i1_peak_v = $&i1_peak"
  echo "i2_peak_v = $&i2_peak"
  echo "bit_run_max = $&run_max"
  echo "ones_pct = $&ones_pct"
  echo "load_max_v = $&load_max_v"
  echo "load_min_v = $&load_min_v"
  echo "load_amp_v = $&amp1"
  echo "gain_vv = $&gain_vv"
  echo "thd_db = $&thd_db"
  echo "hd2_db = $&hd2_db"
  echo "hd3_db = $&hd3_db"
end
.endc
.end
