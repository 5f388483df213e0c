* ----------------------------------------------------------------------------
* enrelease.sp -- idle power with en released after 1, 2 and 5 us
* ----------------------------------------------------------------------------
* Each run averages the last 128 of 256 periods after its own en edge; the
* three powers must agree within 0.2 mW.

.param xdc = 0
.include driver.inc
.tran 0.5n {tstop} 0 2n

.control
set num_threads=1
let p_min = 1
let p_max = 0
foreach release 1 2 5
  alterparam ten = $release.0e-6
  reset
  let t_from = $release.0e-6 + 25e-6
  let t_to   = $release.0e-6 + 50e-6
  run
  .include driver_meas.inc
  let p_mw  = p_supply_w * 1e3
  let cm_mv = cm_exc_v * 1e3
  echo "power_mw_en$release = $&p_mw"
  echo "cm_excursion_mv_en$release = $&cm_mv"
  if p_mw lt p_min
    let p_min = p_mw
  end
  if p_mw gt p_max
    let p_max = p_mw
  end
end
let spread_mw = p_max - p_min
echo "power_spread_mw = $&spread_mw"
.endc
.end
