* ----------------------------------------------------------------------------
* phases.inc -- bench clock phases for the integrators
* ----------------------------------------------------------------------------

* Period n starts at t = n * tclk, the rising clk edge. Every edge is 1 ns and
* every source has 50 ohm. p1d, p2d fall 2.5 ns after p1, p2, and 3 ns pass
* between p1d falling and p2 rising (5.5 ns from p1). Cfb's p3 opens 121 ns
* into the period, near the W = 1 point after a bridge edge at 30 ns, and p4
* ends with p2.

.param tclk = 195.3125n

* ----------------------------------------------------------------------------
* Phases and complements
* ----------------------------------------------------------------------------

vph1   ph1s   0  pulse(0     {vdd} 7n       1n 1n 90.16n   {tclk})
vph1b  ph1bs  0  pulse({vdd} 0     7n       1n 1n 90.16n   {tclk})
vph1d  ph1ds  0  pulse(0     {vdd} 7n       1n 1n 92.66n   {tclk})
vph1db ph1dbs 0  pulse({vdd} 0     7n       1n 1n 92.66n   {tclk})
vph2   ph2s   0  pulse(0     {vdd} 104.66n  1n 1n 90.1525n {tclk})
vph2b  ph2bs  0  pulse({vdd} 0     104.66n  1n 1n 90.1525n {tclk})
vph2d  ph2ds  0  pulse(0     {vdd} 104.66n  1n 1n 92.6525n {tclk})
vph2db ph2dbs 0  pulse({vdd} 0     104.66n  1n 1n 92.6525n {tclk})
vph3   ph3s   0  pulse(0     {vdd} 7n       1n 1n 113n     {tclk})
vph3d  ph3ds  0  pulse(0     {vdd} 7n       1n 1n 115.5n   {tclk})
vph3db ph3dbs 0  pulse({vdd} 0     7n       1n 1n 115.5n   {tclk})
vph4   ph4s   0  pulse(0     {vdd} 126.5n   1n 1n 68.3125n {tclk})
vph4d  ph4ds  0  pulse(0     {vdd} 126.5n   1n 1n 70.8125n {tclk})
vph4db ph4dbs 0  pulse({vdd} 0     126.5n   1n 1n 70.8125n {tclk})

rph1   ph1s   p1    50
rph1b  ph1bs  p1b   50
rph1d  ph1ds  p1d   50
rph1db ph1dbs p1db  50
rph2   ph2s   p2    50
rph2b  ph2bs  p2b   50
rph2d  ph2ds  p2d   50
rph2db ph2dbs p2db  50
rph3   ph3s   p3    50
rph3d  ph3ds  p3d   50
rph3db ph3dbs p3db  50
rph4   ph4s   p4    50
rph4d  ph4ds  p4d   50
rph4db ph4dbs p4db  50
