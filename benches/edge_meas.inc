* ----------------------------------------------------------------------------
* edge_meas.inc -- hard bridge edge to Cfb's sampling instant
* ----------------------------------------------------------------------------
* Control lines, after a whole-driver run with current out of outp. The rising
* edge of outp then waits for its high side, so its crossing of VDD/2 is the
* hard edge, and Cfb samples when p3 falls. Ten edges 2.5 us apart are
* averaged. vsup_v comes from driver_meas.inc.

let vhalf = vsup_v/2
let edge_to_sample_ns = 0
let edge_min_ns = 1e3
let edge_max_ns = -1e3
let edge_bad = 0
foreach tstart 27e-6 29.5e-6 32e-6 34.5e-6 37e-6 39.5e-6 42e-6 44.5e-6 47e-6 49.5e-6
  let thard = -1
  let tsamp = -1
  meas tran thard when v(outp)=$&vhalf rise=1 td=$tstart
  if thard gt 0
    meas tran tsamp when v(xdut.p3)=$&vhalf fall=1 td=$&thard
  end
  if (thard lt 0) | (tsamp lt thard)
    let edge_bad = 1
  else
    let edge = (tsamp - thard)*1e9
    let edge_to_sample_ns = edge_to_sample_ns + edge/10
    if edge lt edge_min_ns
      let edge_min_ns = edge
    end
    if edge gt edge_max_ns
      let edge_max_ns = edge
    end
  end
end
if edge_bad eq 0
  let edge_spread_ns = edge_max_ns - edge_min_ns
  echo "edge_to_sample_ns = $&edge_to_sample_ns"
  echo "edge_to_sample_spread_ns = $&edge_spread_ns"
else
  echo "edge_to_sample: a hard edge or a Cfb sample was not found"
end
