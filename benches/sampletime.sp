* ----------------------------------------------------------------------------
* sampletime.sp -- sample instant, lnch and hard edge in every period
* ----------------------------------------------------------------------------
* Whole driver at 50 mW input for nper periods. Periods kfrom to kto lie after
* en, the lock flag and the run register, and each is timed from its own clock
* rise: the Cs and Cfb sample (p3 falling), lnch rising and, where outp rises
* in the period, that hard edge after lnch. The spread is max less min over
* those periods. The edge spread also holds the real change of the edge delay
* with the inductor ripple (about 0.11 ns at tt with tight solver settings).

.param xdc   = 0.42
.include driver.inc

* The whole run is at driver.inc's settings, with no looser warm-up.

.param nper  = 64
.save v(xdut.lnch)
.csparam t_per  = {tper}
.csparam k_from = 24
.csparam k_to   = 63
.tran 0.5n {ten + nper*tper} 0 {tmax}

.control
set num_threads=1
run

meas tran vsup_v find v(sup) at=100e-9
let vh = vsup_v/2

let k        = k_from
let bad      = 0
let edges    = 0
let smin     = 1e3
let smax     = -1e3
let lmin     = 1e3
let lmax     = -1e3
let emin     = 1e3
let emax     = -1e3
while k le k_to
  let tk   = k*t_per
  let tnext = tk + t_per
  let tck  = -1
  let tsp  = -1
  let tln  = -1
  let tedg = -1
  meas tran tck  when v(clk)=$&vh rise=1 td=$&tk
  if tck gt tk
    meas tran tsp  when v(xdut.p3)=$&vh fall=1 td=$&tck
    meas tran tln  when v(xdut.lnch)=$&vh rise=1 td=$&tck
  end
  if (tck lt tk) | (tsp lt tck) | (tsp gt tck + t_per) | (tln lt tck) | (tln gt tsp)
    let bad = bad + 1
  else
    let s = (tsp - tck)*1e9
    let l = (tln - tck)*1e9
    if s lt smin
      let smin = s
    end
    if s gt smax
      let smax = s
    end
    if l lt lmin
      let lmin = l
    end
    if l gt lmax
      let lmax = l
    end
    meas tran tedg when v(outp)=$&vh rise=1 td=$&tln
    if (tedg gt tln) & (tedg lt tck + t_per)
      let e = (tedg - tln)*1e9
      let edges = edges + 1
      if e lt emin
        let emin = e
      end
      if e gt emax
        let emax = e
      end
    end
  end
  let k = k + 1
end

* every period must give its sample and lnch, and some their hard edge
if (bad eq 0) & (edges gt 0)
  let sample_spread_ns = smax - smin
  let lnch_spread_ns   = lmax - lmin
  let edge_spread_ns   = emax - emin
  let periods          = k_to - k_from + 1
  echo "sample_min_ns = $&smin"
  echo "sample_max_ns = $&smax"
  echo "sample_spread_ns = $&sample_spread_ns"
  echo "lnch_spread_ns = $&lnch_spread_ns"
  echo "edge_spread_ns = $&edge_spread_ns"
  echo "hard_edges = $&edges"
  echo "periods = $&periods"
else
  echo "sampletime: $&bad periods without a sample or lnch, $&edges hard edges"
end
.endc
.end
