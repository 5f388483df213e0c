* ----------------------------------------------------------------------------
* drive.sp -- whole driver at a DC input for 50 mW into 32 ohm
* ----------------------------------------------------------------------------
* The first run sits at the 50 mW input for the typical gain (3.03 V/V) and
* gives the gain. Where it misses 50 +- 0.5 mW (row drive_load_power) the
* input is trimmed from its own gain, at most twice. A power law through two
* runs is not used: where the power barely moved between them it asked for
* 6.6 kV. Gain and load power are the Hann-weighted figures of
* driver_meas.inc, and efficiency takes load and supply energy over the same
* plain window.

.param xdc = 0.4175
.include driver.inc
.tran 0.5n {tstop} 0 {tmax}

.control
set num_threads=1

* gain run
let t_from = 26e-6
let t_to   = 51e-6
.include driver_run.inc
.include driver_meas.inc
let x_first = 0.4175
let gain_vv = vload_dc_v / x_first
echo "gain_vv = $&gain_vv"
echo "x_first_v = $&x_first"

* control variables outlive the plot of each run
set x_run = "$&x_first"
set runs  = 1

* trims
repeat 2
  if abs(p_load_steady_w - 50e-3) lt 0.5e-3
    break
  end
  let x_next = $x_run * sqrt(50e-3 / p_load_steady_w)
  set x_run  = "$&x_next"
  alterparam xdc = $x_run
  reset
  .include driver_run.inc
  .include driver_meas.inc
  let runs = $runs + 1
  set runs = "$&runs"
end

let p_load_mw        = p_load_steady_w * 1e3
let p_load_window_mw = p_load_w * 1e3
let p_supply_mw      = p_supply_w * 1e3
let efficiency_pct   = 100 * p_load_w / p_supply_w
let cm_excursion_mv  = cm_exc_v * 1e3
let gain_50mw_vv     = vload_dc_v / $x_run
echo "x_50mw_v = $x_run"
echo "drive_runs = $runs"
echo "p_load_mw = $&p_load_mw"
echo "p_load_window_mw = $&p_load_window_mw"
echo "p_supply_mw = $&p_supply_mw"
echo "efficiency_pct = $&efficiency_pct"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "gain_50mw_vv = $&gain_50mw_vv"

* strobe to bridge edge, modulo one period, at three places in the window
let strb_bridge_ns = 0
foreach tstart 30e-6 40e-6 50e-6
  meas tran tsb trig v(xdut.strb) val=1.5 rise=1 td=$tstart targ v(outp) val=1.5 cross=1 td=$tstart
  let tsb_mod = (tsb - 195.3125e-9*floor(tsb/195.3125e-9))*1e9
  if tsb_mod gt strb_bridge_ns
    let strb_bridge_ns = tsb_mod
  end
end
echo "strb_bridge_ns = $&strb_bridge_ns"

* hard bridge edge to Cfb's sampling instant
.include edge_meas.inc
.endc
.end
