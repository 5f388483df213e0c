* ----------------------------------------------------------------------------
* driver_run.inc -- one whole-driver run with a looser warm-up
* ----------------------------------------------------------------------------
* The first 120 periods after en only bring the filter and the loop to their
* steady state, so they run at reltol 1e-3 and trtol 10, about five times
* faster. The settings of driver.inc take over eight periods before the
* measured window, and the sample is back within 0.05 ns of its place after
* four (design notes 2.8).

let t_tight = 1e-6 + 120*195.3125e-9
option reltol=1e-3 trtol=10
stop when time > $&t_tight
run
option reltol=5e-4 trtol=1
delete all
resume
