* ----------------------------------------------------------------------------
* fs1k.sp -- whole driver at full scale, quarter period of 1 kHz
* ----------------------------------------------------------------------------
* The window runs from 45 to 135 degrees of a 1 kHz sine (1280 clock
* periods), so the input stays above 0.71 of full scale around its peak.
* 64 periods of warm-up after en come first.

.param xdc = 0
.include driver.inc

.param xamp   = 0.8
.param xfreq  = {1/(5120*tper)}
.param nwarm  = 64
.param nmeas  = 1280
* phase at the first window clock rise, with en at 1 us
.param xphase = {45 - 360*xfreq*(0.5e-9 + (6 + nwarm)*tper)}
.csparam t_en   = {ten}
.csparam n_warm = {nwarm}
.csparam n_meas = {nmeas}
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
let k_mid   = kfirst + n_meas/2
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
  if abs(k - k_mid) lt 64
    let ones = ones + (bit gt 0)
  end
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
* Load over the window
* ----------------------------------------------------------------------------

* The middle 127 periods hold the input within 0.3% of its peak. ones_pct
* is the share of high bridge states there, and load_mid_v the mean load.
let t_mid_from = 0.5e-9 + (k_mid - 63)*tper
let t_mid_to   = 0.5e-9 + (k_mid + 64)*tper
let vload      = v(fp) - v(fn)
let load_max_v = 1e3
let load_min_v = 1e3
let load_mid_v = 1e3
meas tran load_max_v max vload from=$&t_start to=$&t_end
meas tran load_min_v min vload from=$&t_start to=$&t_end
meas tran load_mid_v avg vload from=$&t_mid_from to=$&t_mid_to

if (bad gt 0) | (abs(load_max_v) gt 100) | (abs(load_min_v) gt 100) | (abs(load_mid_v) gt 100)
  echo "fs1k: $&bad samples or a load measure failed"
else
  let ones_pct = 100*ones/127
  let gain_vv  = load_mid_v/0.8
  echo "i1_peak_v = $&i1_peak"
  echo "i2_peak_v = $&i2_peak"
  echo "bit_run_max = $&run_max"
  echo "ones_pct = $&ones_pct"
  echo "load_max_v = $&load_max_v"
  echo "load_min_v = $&load_min_v"
  echo "load_mid_v = $&load_mid_v"
  echo "gain_vv = $&gain_vv"
end
.endc
.end
