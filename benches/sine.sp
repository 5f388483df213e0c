* ----------------------------------------------------------------------------
* sine.sp -- whole driver at -6 dBFS, load waveform for model/sine.py
* ----------------------------------------------------------------------------
* The record starts at the first clock rise after en and runs nwarm periods of
* warm-up, then ncycles signal periods of nsig clock periods each. The sine
* starts from zero phase at the record's start, as the loop model's input
* does, so model/sine.py can run the model on the same record. The default
* tone is 5 kHz (1024 clock periods), which puts H2 and H3 in band. The
* warm-up runs at reltol 1e-3 and trtol 10 up to nswitch periods before the
* signal part, and the rest at driver.inc's settings, which place the sample
* (design notes 2.10).

.param xdc = 0
.include driver.inc

.param nwarm   = 256
.param nsig    = 1024
.param ncycles = 1

* periods of the warm-up at the tight settings
.param nswitch = 16

* record start at the clock's mid-rise, the reference of the model's events
.param kfirst = {ceil((ten - 1n)/tper)}
.param tfirst = {1n + kfirst*tper}

.param xamp   = 0.4
.param xfreq  = {1/(nsig*tper)}
.param xdelay = {tfirst}
.csparam t_first  = {tfirst}
.csparam k_first  = {kfirst}
.csparam n_warm   = {nwarm}
.csparam n_signal = {nsig}
.csparam n_cycles = {ncycles}
.csparam n_switch = {nswitch}
.csparam x_amp    = {xamp}
.tran 0.5n {tfirst + (nwarm + ncycles*nsig)*tper + 2n} 0 {tmax}

.control
set num_threads=1

* looser warm-up
let t_tight = t_first + (n_warm - n_switch)*195.3125e-9
option reltol=1e-3 trtol=10
stop when time > $&t_tight
run
option reltol=2.5e-4 trtol=1
delete all
resume

* ----------------------------------------------------------------------------
* Load waveform
* ----------------------------------------------------------------------------

* Written at every time point of the run; model/sine.py integrates it over
* each clock period. Twelve digits keep the time exact to well under 1 ps
* at the end of the run.
let vload = v(fp) - v(fn)
let load_max_v = 1e3
let load_min_v = 1e3
let t_end = t_first + (n_warm + n_cycles*n_signal)*195.3125e-9
meas tran load_max_v max vload from=$&t_first to=$&t_end
meas tran load_min_v min vload from=$&t_first to=$&t_end
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sine_load.txt vload

if (abs(load_max_v) gt 100) | (abs(load_min_v) gt 100)
  echo "sine: a load measure failed"
else
  echo "k_first = $&k_first"
  echo "n_warm = $&n_warm"
  echo "n_signal = $&n_signal"
  echo "n_cycles = $&n_cycles"
  echo "x_amp_v = $&x_amp"
  echo "load_max_v = $&load_max_v"
  echo "load_min_v = $&load_min_v"
end
.endc
.end
