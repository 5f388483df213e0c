* ----------------------------------------------------------------------------
* driver_meas_case.sp -- known signals for the whole-driver window figures
* ----------------------------------------------------------------------------
* Supplies of 3.3 V each feed 3.3 kohm (1 mA), the load sits at 1.2 V DC with
* 50 mV of differential 100 kHz ripple (2.5 periods in the window), the
* inductor currents ramp from 10 to 20 mA across the window, and the common
* mode carries one bump of cm_up and one dip of cm_down.

.param cm_up   = 30m
.param cm_down = 10m

* supplies
vsup   sup    0     dc 3.3
rsup   sup    0     3.3k
vsupp  supp   0     dc 3.3
rsupp  supp   0     3.3k

* load nodes, differential ripple
vcm    cm     0     pwl(0 1.65 30u 1.65 31u {1.65 + cm_up} 32u 1.65 40u 1.65 41u {1.65 - cm_down} 42u 1.65)
vfp    fp     cm    sin(0.6 0.025 100k)
vfn    fn     cm    sin(-0.6 -0.025 100k)

* inductor currents through 1 ohm
vop    outp   0     pwl(0 10m 26u 10m 51u 20m 52u 20m)
vlp    outp   lp    0
rlp    lp     0     1
von    outn   0     pwl(0 -10m 26u -10m 51u -20m 52u -20m)
vln    outn   ln    0
rln    ln     0     1

.tran 10n 52u 0 10n

.control
set num_threads=1
let t_from = 26e-6
let t_to   = 51e-6
run
.include ../../benches/driver_meas.inc
echo "vload_dc_v = $&vload_dc_v"
echo "vload_plain_v = $&vload_v"
echo "p_load_steady_w = $&p_load_steady_w"
echo "p_supply_w = $&p_supply_w"
echo "cm_exc_v = $&cm_exc_v"
.endc
.end
