* ----------------------------------------------------------------------------
* enrelease.sp -- idle power with en released after 1, 2 and 5 us
* ----------------------------------------------------------------------------
* Each run averages the last 128 of 256 periods after its own en edge; the
* three powers must agree within 0.2 mW. alterparam and reset leave the stop
* time of .tran as it was first read, so it is fixed here at the latest end.

.param xdc = 0
.include driver.inc
.tran 0.5n 55.1u 0 {tmax}

.control
set num_threads=1
set p_list = ""
foreach k 1 2 5

  * the window lives in the const plot, which every run can see
  setplot const
  let ten_s  = $k * 1e-6
  let t_from = ten_s + 25e-6
  let t_to   = ten_s + 50e-6
  alterparam ten = $&ten_s
  reset
  run
  .include driver_meas.inc
  let p_mw  = p_supply_w * 1e3
  let cm_mv = cm_exc_v * 1e3
  echo "power_mw_en$k = $&p_mw"
  echo "cm_excursion_mv_en$k = $&cm_mv"

  * start of the loop, which also waits for the lock flag
  let v_mid = vsup_v/2
  let t_run = -1
  meas tran t_run when v(xdut.run)=$&v_mid rise=1 from=$&ten_s
  if t_run gt ten_s
    let run_ns = (t_run - ten_s)*1e9
    echo "run_after_en_ns_en$k = $&run_ns"
  else
    echo "enrelease: run did not rise after en at $k us"
  end

  * bridge edges in the window: the idle pattern sets the switching power
  let high  = v(outp) gt vsup_v/2
  let npts  = length(high)
  let rises = (high[1,npts-1] - high[0,npts-2]) gt 0
  let inwin = (time[1,npts-1] gt t_from) * (time[1,npts-1] lt t_to)
  let edges = mean(rises*inwin)*(npts - 1)
  echo "outp_rises_en$k = $&edges"
  set p_list = "$p_list $&p_mw"
end
compose p_all values $p_list
let power_spread_mw = vecmax(p_all) - vecmin(p_all)
echo "power_spread_mw = $&power_spread_mw"
.endc
.end
