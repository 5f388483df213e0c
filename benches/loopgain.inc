* ----------------------------------------------------------------------------
* loopgain.inc -- loop gains of an OTA held in its static network phases
* ----------------------------------------------------------------------------
* Control lines. The deck sets the list copies, one name per static phase, and
* gives each copy c the break sources vzp{c}, vzn{c}, izp{c}, izn{c} between
* the OTA inputs fp{c}, fn{c} and the network nodes rp{c}, rn{c}, the CMFB
* break vzc{c}, izc{c} between fcm{c} and rcm{c}, the outputs op{c}, on{c},
* the reference cmref{c}, the DC shift vbat{c} and the supply sense vsup{c}.
* idd_ua is the supply current of the copy named by idd_copy. The loop gain of each
* break is T = (Tv Ti - 1) / (Tv + Ti + 2) from a voltage and a current run.

* ----------------------------------------------------------------------------
* Operating point, then the CMFB DC paths
* ----------------------------------------------------------------------------

op
foreach c $copies
  let shift = v(vcm) - v(cmref{$c})
  alter vbat{$c} dc = shift
end
op
let idd_ua = i(vsup{$idd_copy})*1e6
echo "idd_ua = $&idd_ua"
foreach c $copies
  let vocm = (v(op{$c}) + v(on{$c}))/2
  echo "op_out_cm_{$c} = $&vocm"
end

* ----------------------------------------------------------------------------
* Voltage injection, differential and common mode
* ----------------------------------------------------------------------------

foreach c $copies
  alter @vzp{$c}[acmag] = 0.5
  alter @vzn{$c}[acmag] = 0.5
  alter @vzn{$c}[acphase] = 180
  alter @vzc{$c}[acmag] = 1
end
ac dec 20 1 10g
foreach c $copies
  let tv{$c} = -(v(rp{$c}) - v(rn{$c})) / (v(fp{$c}) - v(fn{$c}))
  let tvc{$c} = -v(rcm{$c})/v(fcm{$c})
  let aol = (v(op{$c}) - v(on{$c})) / (v(fn{$c}) - v(fp{$c}))
  let gain_{$c} = db(aol[0])
end
set vplot = $curplot

* ----------------------------------------------------------------------------
* Current injection, differential and common mode
* ----------------------------------------------------------------------------

foreach c $copies
  alter @vzp{$c}[acmag] = 0
  alter @vzn{$c}[acmag] = 0
  alter @vzc{$c}[acmag] = 0
  alter @izp{$c}[acmag] = 0.5
  alter @izn{$c}[acmag] = 0.5
  alter @izn{$c}[acphase] = 180
  alter @izc{$c}[acmag] = 1
end
ac dec 20 1 10g

* ----------------------------------------------------------------------------
* Loop gains, first falling crossing of 0 dB in log frequency
* loop0 is the differential loop of a copy, loop1 its CMFB loop
* ----------------------------------------------------------------------------

let lf = log10(real(frequency))
let npts = length(lf)
let dc_gain_db = 1e3
let pm_deg = 1e3
let cm_pm_deg = 1e3
foreach c $copies
  let tv = {$vplot}.tv{$c}
  let tvc = {$vplot}.tvc{$c}
  let ifd = (i(vzn{$c}) - i(vzp{$c}))/2
  let tid = (0.5 - ifd)/ifd
  let loop0_{$c} = (tv*tid - 1)/(tv + tid + 2)
  let ifc = -i(vzc{$c})
  let tic = (1 - ifc)/ifc
  let loop1_{$c} = (tvc*tic - 1)/(tvc + tic + 2)
  let gain = -1
  let gain = {$vplot}.gain_{$c}
  echo "dc_gain_{$c}_db = $&gain"
  if gain lt dc_gain_db
    let dc_gain_db = gain
  end
end
foreach loop $copies
  foreach kind 0 1
    let mag = db(loop{$kind}_{$loop})
    let ph = cph(loop{$kind}_{$loop})*180/pi
    let k = 1
    let hit = 0
    let fu = -1
    let pm = -1
    while k < npts
      if hit = 0
        if mag[k-1] > 0
          if mag[k] <= 0
            let w = mag[k-1]/(mag[k-1] - mag[k])
            let fu = 10^(lf[k-1] + w*(lf[k] - lf[k-1]))/1e6
            let phc = ph[k-1] + w*(ph[k] - ph[k-1])
            let hit = 1
          end
        end
      end
      let k = k + 1
    end

    * The phase can be unwrapped a turn off at low frequency, so the crossing
    * phase is brought into (-360, 0] before it becomes a margin.
    if hit = 1
      while phc gt 0
        let phc = phc - 360
      end
      while phc le -360
        let phc = phc + 360
      end
      let pm = 180 + phc
    end
    if $kind eq 0
      echo "pm_{$loop}_deg = $&pm"
      echo "ugf_{$loop}_mhz = $&fu"
      if pm lt pm_deg
        let pm_deg = pm
      end
    else
      echo "cm_pm_{$loop}_deg = $&pm"
      echo "cm_ugf_{$loop}_mhz = $&fu"
      if pm lt cm_pm_deg
        let cm_pm_deg = pm
      end
    end
  end
end
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
