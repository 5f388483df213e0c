* ----------------------------------------------------------------------------
* driver_meas.inc -- window figures of one whole-driver run
* ----------------------------------------------------------------------------
* Control lines: the bench sets t_from and t_to (the last 128 of 256 periods
* after en) before including this after each run.

* supplies and load over the window
meas tran vsup_v   find v(sup)   at=$&t_from
meas tran isup_a   avg  i(vsup)  from=$&t_from to=$&t_to
meas tran isupp_a  avg  i(vsupp) from=$&t_from to=$&t_to
let vload  = v(fp) - v(fn)
let vload2 = vload * vload
let vcmf   = (v(fp) + v(fn)) / 2
meas tran vload_v  avg  vload    from=$&t_from to=$&t_to
meas tran vload2_v avg  vload2   from=$&t_from to=$&t_to
meas tran cm_max_v max  vcmf     from=$&t_from to=$&t_to
meas tran cm_min_v min  vcmf     from=$&t_from to=$&t_to

* Hann-weighted load voltage and power. The window ends fall on the ripple of
* the inductor currents and on the loop's state, which move a plain 128-period
* average of the load by 1 to 2%; the weighting takes that out (0.02% on the
* behavioural loop against 2.1% unweighted).
let hann        = 0.5 - 0.5*cos(2*pi*(time - t_from)/(t_to - t_from))
let vload_hann  = vload * hann
let vload2_hann = vload2 * hann
meas tran hann_v     avg hann        from=$&t_from to=$&t_to
meas tran vload_h_v  avg vload_hann  from=$&t_from to=$&t_to
meas tran vload2_h_v avg vload2_hann from=$&t_from to=$&t_to
let vload_dc_v      = vload_h_v / hann_v
let p_load_steady_w = vload2_h_v / hann_v / 32

* stored filter energy at both ends of the window
meas tran ilp0 find i(vlp) at=$&t_from
meas tran iln0 find i(vln) at=$&t_from
meas tran ilp1 find i(vlp) at=$&t_to
meas tran iln1 find i(vln) at=$&t_to
meas tran vfp0 find v(fp)  at=$&t_from
meas tran vfn0 find v(fn)  at=$&t_from
meas tran vfp1 find v(fp)  at=$&t_to
meas tran vfn1 find v(fn)  at=$&t_to
let e_filter0 = 0.5*90e-6*(ilp0^2 + iln0^2) + 0.5*80e-9*(vfp0^2 + vfn0^2) + 0.5*15e-9*(vfp0 - vfn0)^2
let e_filter1 = 0.5*90e-6*(ilp1^2 + iln1^2) + 0.5*80e-9*(vfp1^2 + vfn1^2) + 0.5*15e-9*(vfp1 - vfn1)^2

* supply power less the change of stored energy, and load power over the
* same window, so that the two balance exactly
let p_supply_w = -vsup_v*(isup_a + isupp_a) - (e_filter1 - e_filter0)/(t_to - t_from)
let p_load_w   = vload2_v / 32
let cm_up_v    = abs(cm_max_v - vsup_v/2)
let cm_down_v  = abs(cm_min_v - vsup_v/2)
let cm_exc_v   = (cm_up_v + cm_down_v + abs(cm_up_v - cm_down_v))/2
