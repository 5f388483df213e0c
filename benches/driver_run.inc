* ----------------------------------------------------------------------------
* driver_run.inc -- one whole-driver run with a looser warm-up
* ----------------------------------------------------------------------------
* The first 120 periods after en only bring the filter and the loop to their
* steady state, so they run at reltol 1e-3 and trtol 10, about five times
* faster. The settings of driver.inc take over eight periods before the
* measured window; with the same switch after period 20 of the sampletime
* bench, the sample of periods 24 to 63 spread by 0.047 ns at tt (design
* notes 2.9).

let t_tight = 1e-6 + 120*195.3125e-9
option reltol=1e-3 trtol=10
stop when time > $&t_tight
run
option reltol=2.5e-4 trtol=1
delete all
resume
