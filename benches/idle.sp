* ----------------------------------------------------------------------------
* idle.sp -- whole driver at zero input, supply power
* ----------------------------------------------------------------------------

.param xdc = 0
.include driver.inc
.tran 0.5n {tstop} 0 {tmax}

.control
set num_threads=1
let t_from = 26e-6
let t_to   = 51e-6
.include driver_run.inc
.include driver_meas.inc
let power_mw        = p_supply_w * 1e3
let cm_excursion_mv = cm_exc_v * 1e3
let offset_mv       = vload_dc_v * 1e3
echo "power_mw = $&power_mw"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "load_offset_mv = $&offset_mv"
.endc
.end
