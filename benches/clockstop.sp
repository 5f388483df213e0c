* ----------------------------------------------------------------------------
* clockstop.sp -- whole driver with the clock stopped for 10 us
* ----------------------------------------------------------------------------
* The clock runs 40 periods and stops, first low and then high, about
* 7.7 us into the run. The bridge must be off within 1 us, and the load DC
* under 10 mV over the microsecond after the 10 us stop.

.param xdc = 0.42
.include driver.inc
.tran 0.5n 18.8u 0 {tmax}

.control
set num_threads=1
let off_worst_ns = 0
let dc_worst_mv  = 0
foreach level 0 1
  alterparam nclk = 40
  alterparam clk_stop_high = $level
  reset
  run
  meas tran t_last when v(clk)=1.65 cross=LAST
  meas tran t_off  when v(xdut.run)=1.65 fall=LAST
  let vload = v(fp) - v(fn)
  meas tran dc_v avg vload from=17.8e-6 to=18.8e-6
  let off_ns = (t_off - t_last) * 1e9
  let dc_mv  = abs(dc_v) * 1e3
  echo "off_ns_stop$level = $&off_ns"
  echo "load_dc_mv_stop$level = $&dc_mv"
  if off_ns gt off_worst_ns
    let off_worst_ns = off_ns
  end
  if dc_mv gt dc_worst_mv
    let dc_worst_mv = dc_mv
  end
end
echo "stop_off_ns = $&off_worst_ns"
echo "stop_load_dc_mv = $&dc_worst_mv"
.endc
.end
