* ----------------------------------------------------------------------------
* edge_meas_case.sp -- known edges for the edge-to-sample figure
* ----------------------------------------------------------------------------
* outp rises 30 ns and falls 130 ns into every 195.3125 ns period, and p3
* inside xdut falls 122 ns into it, so the rising edge is 92 ns before the
* sample and the falling edge 187.3 ns.

.param rise_at = 30n
.param fall_at = 130n
.param p3_at   = 122n

vsup   sup    0     dc 3.3

vout   outp   0     pulse(0 3.3 {rise_at - 0.5n} 1n 1n {fall_at - rise_at - 1n} 195.3125n)

.subckt phases p3out
vp3    p3     0     pulse(3.3 0 {p3_at - 0.5n} 1n 1n 60n 195.3125n)
rp3    p3     p3out 1
.ends phases
xdut   p3ext  phases
rext   p3ext  0     1meg

.tran 1n 51u 0 1n

.control
set num_threads=1
run
meas tran vsup_v find v(sup) at=26e-6
.include ../../benches/edge_meas.inc
.endc
.end
