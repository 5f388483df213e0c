* ----------------------------------------------------------------------------
* edge_meas.inc -- hard bridge edge to Cfb's sampling instant
* ----------------------------------------------------------------------------
* Control lines, after a whole-driver run with current out of outp. The rising
* edge of outp then waits for its high side, so its crossing of VDD/2 is the
* hard edge, and Cfb samples when p3 falls. vsup_v comes from driver_meas.inc.

let vhalf = vsup_v/2
let edge_to_sample_ns = 0
let edge_bad = 0
foreach tstart 29e-6 38e-6 47e-6
  let thard = -1
  let tsamp = -1
  meas tran thard when v(outp)=$&vhalf rise=1 td=$tstart
  if thard gt 0
    meas tran tsamp when v(xdut.p3)=$&vhalf fall=1 td=$&thard
  end
  if (thard lt 0) | (tsamp lt thard)
    let edge_bad = 1
  end
  let edge_to_sample_ns = edge_to_sample_ns + (tsamp - thard)*1e9/3
end
if edge_bad eq 0
  echo "edge_to_sample_ns = $&edge_to_sample_ns"
else
  echo "edge_to_sample: a hard edge or a Cfb sample was not found"
end
