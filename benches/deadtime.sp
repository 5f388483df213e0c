* ----------------------------------------------------------------------------
* deadtime.sp -- bridge dead time, node timing, delay and on-resistance
* ----------------------------------------------------------------------------

.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsd    vdds   0      {vdd}
rsd    vdds   vddr   50m
lsd    vddr   vdd    1n
vsp    vddps  0      {vdd}
rsp    vddps  vddpr  50m
lsp    vddpr  vddp   1n

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------

* Decision n changes q at 50 ns + n T and lnch rises 20 ns later (T = 195.3125 ns).
* Bits from n = 0: 0, 1100 three times (idle), eight 1s, 0101 twice, sixteen 0s,
* 1010 twice. The runs build the load current in both directions, so every
* edge of both half-bridges is met with the current either way.
vq    qs    0  pwl(
+ 0 0  245.3125n 0  246.3125n {vdd}  635.9375n {vdd}
+ 636.9375n 0  1026.5625n 0  1027.5625n {vdd}  1417.1875n {vdd}
+ 1418.1875n 0  1807.8125n 0  1808.8125n {vdd}  2198.4375n {vdd}
+ 2199.4375n 0  2589.0625n 0  2590.0625n {vdd}  4151.5625n {vdd}
+ 4152.5625n 0  4346.8750n 0  4347.8750n {vdd}  4542.1875n {vdd}
+ 4543.1875n 0  4737.5000n 0  4738.5000n {vdd}  4932.8125n {vdd}
+ 4933.8125n 0  5128.1250n 0  5129.1250n {vdd}  5323.4375n {vdd}
+ 5324.4375n 0  5518.7500n 0  5519.7500n {vdd}  5714.0625n {vdd}
+ 5715.0625n 0  8839.0625n 0  8840.0625n {vdd}  9034.3750n {vdd}
+ 9035.3750n 0  9229.6875n 0  9230.6875n {vdd}  9425.0000n {vdd}
+ 9426.0000n 0  9620.3125n 0  9621.3125n {vdd}  9815.6250n {vdd}
+ 9816.6250n 0  10010.9375n 0  10011.9375n {vdd}  10206.2500n {vdd}
+ 10207.2500n 0
+ )
vqb   qbs   0  pwl(
+ 0 {vdd}  245.3125n {vdd}  246.3125n 0  635.9375n 0
+ 636.9375n {vdd}  1026.5625n {vdd}  1027.5625n 0  1417.1875n 0
+ 1418.1875n {vdd}  1807.8125n {vdd}  1808.8125n 0  2198.4375n 0
+ 2199.4375n {vdd}  2589.0625n {vdd}  2590.0625n 0  4151.5625n 0
+ 4152.5625n {vdd}  4346.8750n {vdd}  4347.8750n 0  4542.1875n 0
+ 4543.1875n {vdd}  4737.5000n {vdd}  4738.5000n 0  4932.8125n 0
+ 4933.8125n {vdd}  5128.1250n {vdd}  5129.1250n 0  5323.4375n 0
+ 5324.4375n {vdd}  5518.7500n {vdd}  5519.7500n 0  5714.0625n 0
+ 5715.0625n {vdd}  8839.0625n {vdd}  8840.0625n 0  9034.3750n 0
+ 9035.3750n {vdd}  9229.6875n {vdd}  9230.6875n 0  9425.0000n 0
+ 9426.0000n {vdd}  9620.3125n {vdd}  9621.3125n 0  9815.6250n 0
+ 9816.6250n {vdd}  10010.9375n {vdd}  10011.9375n 0  10206.2500n 0
+ 10207.2500n {vdd}
+ )

rq     qs     q      50
rqb    qbs    qb     50

vl     lnchs  0      pulse(0 {vdd} 70n 1n 1n 40n 195.3125n)
rl     lnchs  lnch   50

* run rises 115 ns before the launch of decision 1
vr     runs   0      pwl(0 0 150n 0 151n {vdd})
rr     runs   run    50

* ----------------------------------------------------------------------------
* Bridge, prefilter and external filter
* ----------------------------------------------------------------------------

xdut   q      qb     lnch   run    outp   outn   vdd    vddp   0      bridge

* ammeters for the power delivered by the bridge and taken by the prefilter
vmp    outp   outpl  0
vmn    outn   outnl  0

vfp    outpl  pfinp  0
vfn    outnl  pfinn  0
xpf    pfinp  pfinn  pp     pn     0      prefilt
* Cfb (3.40 pF) and the summing capacitor (50 fF), lumped
cfp    pp     0      3.45p
cfn    pn     0      3.45p

rlp    outpl  lp1    0.5
llp    lp1    fp     90u
cfp80  fp     0      80n
rln    outnl  ln1    0.5
lln    ln1    fn     90u
cfn80  fn     0      80n
cload  fp     fn     15n
rload  fp     fn     32

* Stiff load current for the sweep, out of outp and into outn. It is zero in
* the main run, and the sweep opens the filter so that no ripple adds to it.
iswp   outp   outn   dc 0

.ic v(fp)={vdd/2} v(fn)={vdd/2}

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(q) v(lnch) v(vdd) v(vddp) v(outp) v(outn) v(pp) v(pn)
+ v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
+ i(vsd) i(vsp) i(vmp) i(vmn) i(vfp) i(vfn)

* ----------------------------------------------------------------------------
* Load-current sweep
* ----------------------------------------------------------------------------

* One short run for each current, with the edges of decisions 1 (outp rises,
* outn falls) and 3 (outp falls, outn rises). Labels p are currents out of outp
* and into outn, labels m the reverse. Results are kept in the const plot,
* which every later run can see, and are printed with the main figures.
setplot const
compose sweep_amp values 2e-3 5e-3 10e-3 20e-3 40e-3 (-2e-3) (-5e-3) (-10e-3) (-20e-3) (-40e-3)
let sweep_node = vector(40)
let sweep_dmin = 1e3
let sweep_dmax = -1
let sweep_ovl = -1
let sweep_bad = 0
let sweep_k = 0
alter rlp = 1e9
alter rln = 1e9

* At 40 mA a soft edge drives the node into the body diodes and kicks the
* gates past the rails, where reltol=1e-4 stalls the step control at ss_hot.
* With 1e-3 the node crossings lie within 50 ps of a run with 20 ps steps.
option reltol=1e-3
foreach label p2 p5 p10 p20 p40 m2 m5 m10 m20 m40
  setplot const
  let amp = sweep_amp[sweep_k]
  alter iswp dc = $&amp
  tran 5n 760n

  let bad = 0
  let vpavg = -1
  let vdavg = -1
  meas tran vpavg avg v(vddp) from=200n to=750n > /dev/null
  meas tran vdavg avg v(vdd) from=200n to=750n > /dev/null
  let vph = vpavg/2
  let vdh = vdavg/2

  * largest gate drive that both switches of one half-bridge get at once
  let ova = (v(xdut.gna) le (v(vddp) - v(xdut.gpa)))*v(xdut.gna)
  + + (v(xdut.gna) gt (v(vddp) - v(xdut.gpa)))*(v(vddp) - v(xdut.gpa))
  let ovb = (v(xdut.gnb) le (v(vddp) - v(xdut.gpb)))*v(xdut.gnb)
  + + (v(xdut.gnb) gt (v(vddp) - v(xdut.gpb)))*(v(vddp) - v(xdut.gpb))
  let ovla = -1
  let ovlb = -1
  meas tran ovla max ova from=200n to=760n > /dev/null
  meas tran ovlb max ovb from=200n to=760n > /dev/null

  * outp rises and outn falls
  let tl = -1
  let tpr = -1
  let tnf = -1
  let toffa = -1
  let tona = -1
  let toffb = -1
  let tonb = -1
  meas tran tl    when v(lnch)=$&vdh      rise=1 from=255n to=355n > /dev/null
  meas tran tpr   when v(outp)=$&vph      rise=1 from=255n to=355n > /dev/null
  meas tran tnf   when v(outn)=$&vph      fall=1 from=255n to=355n > /dev/null
  meas tran toffa when v(xdut.gna)=$&vph  fall=1 from=255n to=355n > /dev/null
  meas tran tona  when v(xdut.gpa)=$&vph  fall=1 from=255n to=355n > /dev/null
  meas tran toffb when v(xdut.gpb)=$&vph  rise=1 from=255n to=355n > /dev/null
  meas tran tonb  when v(xdut.gnb)=$&vph  rise=1 from=255n to=355n > /dev/null
  if tl < 0 | tpr < 0 | tnf < 0 | toffa < 0 | tona < 0 | toffb < 0 | tonb < 0
    let bad = bad + 1
  end
  let npr = (tpr - tl)*1e9
  let nnf = (tnf - tl)*1e9
  let dra = (tona - toffa)*1e9
  let drb = (tonb - toffb)*1e9

  * outp falls and outn rises
  let tl = -1
  let tpf = -1
  let tnr = -1
  let toffa = -1
  let tona = -1
  let toffb = -1
  let tonb = -1
  meas tran tl    when v(lnch)=$&vdh      rise=1 from=645n to=745n > /dev/null
  meas tran tpf   when v(outp)=$&vph      fall=1 from=645n to=745n > /dev/null
  meas tran tnr   when v(outn)=$&vph      rise=1 from=645n to=745n > /dev/null
  meas tran toffa when v(xdut.gpa)=$&vph  rise=1 from=645n to=745n > /dev/null
  meas tran tona  when v(xdut.gna)=$&vph  rise=1 from=645n to=745n > /dev/null
  meas tran toffb when v(xdut.gnb)=$&vph  fall=1 from=645n to=745n > /dev/null
  meas tran tonb  when v(xdut.gpb)=$&vph  fall=1 from=645n to=745n > /dev/null
  if tl < 0 | tpf < 0 | tnr < 0 | toffa < 0 | tona < 0 | toffb < 0 | tonb < 0
    let bad = bad + 1
  end
  let npf = (tpf - tl)*1e9
  let nnr = (tnr - tl)*1e9
  let dfa = (tona - toffa)*1e9
  let dfb = (tonb - toffb)*1e9

  if vpavg < 1 | vdavg < 1 | ovla < -0.5 | ovlb < -0.5
    let bad = bad + 1
  end
  echo "sweep $label mA: node outp $&npr $&npf, outn $&nnr $&nnf ns, dead $&dra $&drb $&dfa $&dfb ns, overlap $&ovla $&ovlb V"

  * the run's figures, carried to the const plot as text
  set s_bad = "$&bad"
  set s_npr = "$&npr"
  set s_npf = "$&npf"
  set s_nnr = "$&nnr"
  set s_nnf = "$&nnf"
  compose dead values $&dra $&drb $&dfa $&dfb
  let dlo = vecmin(dead)
  let dhi = vecmax(dead)
  let ovl = ovla
  if ovlb > ovla
    let ovl = ovlb
  end
  set s_dlo = "$&dlo"
  set s_dhi = "$&dhi"
  set s_ovl = "$&ovl"
  setplot const
  let sweep_bad = sweep_bad + $s_bad
  let sweep_node[sweep_k] = $s_npr
  let sweep_node[sweep_k + 10] = $s_npf
  let sweep_node[sweep_k + 20] = $s_nnr
  let sweep_node[sweep_k + 30] = $s_nnf
  if $s_dlo < sweep_dmin
    let sweep_dmin = $s_dlo
  end
  if $s_dhi > sweep_dmax
    let sweep_dmax = $s_dhi
  end
  if $s_ovl > sweep_ovl
    let sweep_ovl = $s_ovl
  end
  let sweep_k = sweep_k + 1
end

* reset restores the deck's own options and element values
reset

* ----------------------------------------------------------------------------
* Main run
* ----------------------------------------------------------------------------

tran 5n 10.35u

compose bits values 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0
let period = 195.3125e-9
let nbits = length(bits)
let bad = 0

* 50% levels of the gates (vddp) and of lnch (vdd)
let vpavg = -1
let vdavg = -1
meas tran vpavg avg v(vddp) from=200n to=10.3u > /dev/null
meas tran vdavg avg v(vdd) from=200n to=10.3u > /dev/null
if vpavg < 1 | vdavg < 1
  let bad = bad + 1
  echo "supply averages failed"
end
let vph = vpavg/2
let vdh = vdavg/2

* dead time and delay of every edge after the first launch
let dmin = 1
let dmax = -1
let delsum = 0
let delmin = 1
let delmax = -1
let nedge = 0
let nexp = 0
let n = 1
while n < nbits
  if bits[n] <> bits[n-1]
    let nexp = nexp + 1
    let tw1 = 60e-9 + n*period
    let tw2 = tw1 + 100e-9
    let tl = -1
    meas tran tl when v(lnch)=$&vdh rise=1 from=$&tw1 to=$&tw2 > /dev/null
    let toffa = -1
    let tona = -1
    let toffb = -1
    let tonb = -1
    let touta = -1
    let toutb = -1
    if bits[n] = 1
      meas tran toffa when v(xdut.gna)=$&vph fall=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran tona  when v(xdut.gpa)=$&vph fall=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran toffb when v(xdut.gpb)=$&vph rise=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran tonb  when v(xdut.gnb)=$&vph rise=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran touta when v(outp)=$&vph rise=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran toutb when v(outn)=$&vph fall=1 from=$&tw1 to=$&tw2 > /dev/null
    else
      meas tran toffa when v(xdut.gpa)=$&vph rise=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran tona  when v(xdut.gna)=$&vph rise=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran toffb when v(xdut.gnb)=$&vph fall=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran tonb  when v(xdut.gpb)=$&vph fall=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran touta when v(outp)=$&vph fall=1 from=$&tw1 to=$&tw2 > /dev/null
      meas tran toutb when v(outn)=$&vph rise=1 from=$&tw1 to=$&tw2 > /dev/null
    end
    if tl < 0 | toffa < 0 | tona < 0 | toffb < 0 | tonb < 0 | touta < 0 | toutb < 0
      let bad = bad + 1
      echo "edge $&n: a gate or output crossing is missing"
    else
      let deada = tona - toffa
      let deadb = tonb - toffb
      if deada < dmin
        let dmin = deada
      end
      if deadb < dmin
        let dmin = deadb
      end
      if deada > dmax
        let dmax = deada
      end
      if deadb > dmax
        let dmax = deadb
      end
      let dela = touta - tl
      let delb = toutb - tl
      if dela < delmin
        let delmin = dela
      end
      if delb < delmin
        let delmin = delb
      end
      if dela > delmax
        let delmax = dela
      end
      if delb > delmax
        let delmax = delb
      end
      let delsum = delsum + dela + delb
      let nedge = nedge + 1
      let pa = deada*1e9
      let pb = deadb*1e9
      let qa = dela*1e9
      let qb = delb*1e9
      let bn = bits[n]
      echo "edge $&n bit $&bn: dead a $&pa b $&pb ns, delay a $&qa b $&qb ns"
    end
  end
  let n = n + 1
end

* on-resistance at the end of the runs of 1s (n = 20) and of 0s (n = 44)
let thi = 70.5e-9 + 20*period + 150e-9
let tlo = 70.5e-9 + 44*period + 150e-9
let vph1 = -1
let vo1p = -1
let vo1n = -1
let io1p = 0
let io1n = 0
let vph2 = -1
let vo2p = -1
let vo2n = -1
let io2p = 0
let io2n = 0
meas tran vph1 find v(vddp) at=$&thi > /dev/null
meas tran vo1p find v(outp) at=$&thi > /dev/null
meas tran vo1n find v(outn) at=$&thi > /dev/null
meas tran io1p find i(vmp)  at=$&thi > /dev/null
meas tran io1n find i(vmn)  at=$&thi > /dev/null
meas tran vph2 find v(vddp) at=$&tlo > /dev/null
meas tran vo2p find v(outp) at=$&tlo > /dev/null
meas tran vo2n find v(outn) at=$&tlo > /dev/null
meas tran io2p find i(vmp)  at=$&tlo > /dev/null
meas tran io2n find i(vmn)  at=$&tlo > /dev/null
* the load current must flow out of the high output in both runs
if io1p < 5e-3 | io1n > -5e-3 | io2n < 5e-3 | io2p > -5e-3
  let bad = bad + 1
  echo "on-state: load current below 5 mA or of the wrong sign"
end
let ronpa = (vph1 - vo1p)/io1p
let ronnb = vo1n/(-io1n)
let ronpb = (vph2 - vo2n)/io2n
let ronna = vo2p/(-io2p)

* Bridge loss over eight idle periods (n = 5 to 12, 0.5 edges per period and
* output): supply energy less the energy delivered at outp and outn. The supply
* energy alone is not used because the filter exchanges stored energy with it.
let tp1 = 60e-9 + 5*period
let tp2 = tp1 + 8*period
let psup = v(vdd)*(-i(vsd)) + v(vddp)*(-i(vsp))
let pout = v(outp)*i(vmp) + v(outn)*i(vmn)
let ppf = (v(outp) - v(pp))*i(vfp) + (v(outn) - v(pn))*i(vfn)
let esup = 1e3
let eout = 1e3
let epf = 1e3
meas tran esup integ psup from=$&tp1 to=$&tp2 > /dev/null
meas tran eout integ pout from=$&tp1 to=$&tp2 > /dev/null
meas tran epf  integ ppf  from=$&tp1 to=$&tp2 > /dev/null
if esup > 1 | eout > 1 | epf > 1
  let bad = bad + 1
  echo "idle energy: an integral failed"
end

if nedge <> nexp | nexp < 20
  let bad = bad + 1
  echo "$&nedge of $&nexp edges were measured"
end

if dmin > dmax | delmin > delmax
  let bad = bad + 1
  echo "no dead time or delay was recorded"
end

* largest gate drive that both switches of one half-bridge get at once
let ova = (v(xdut.gna) le (v(vddp) - v(xdut.gpa)))*v(xdut.gna)
+ + (v(xdut.gna) gt (v(vddp) - v(xdut.gpa)))*(v(vddp) - v(xdut.gpa))
let ovb = (v(xdut.gnb) le (v(vddp) - v(xdut.gpb)))*v(xdut.gnb)
+ + (v(xdut.gnb) gt (v(vddp) - v(xdut.gpb)))*(v(vddp) - v(xdut.gpb))
let ovla = -1
let ovlb = -1
meas tran ovla max ova from=200n to=10.3u > /dev/null
meas tran ovlb max ovb from=200n to=10.3u > /dev/null
if ovla < -0.5 | ovlb < -0.5
  let bad = bad + 1
  echo "overlap: a maximum failed"
end

if sweep_bad > 0
  let bad = bad + 1
  echo "load-current sweep: a crossing or an average is missing"
end

if bad = 0
  let min_ns = dmin*1e9
  let max_ns = dmax*1e9
  let delay_ns = delsum/(2*nedge)*1e9
  let delay_min_ns = delmin*1e9
  let delay_max_ns = delmax*1e9
  let ron_p_ohm = ronpa
  if ronpb > ronpa
    let ron_p_ohm = ronpb
  end
  let ron_n_ohm = ronna
  if ronnb > ronna
    let ron_n_ohm = ronnb
  end
  let iload_ma = io1p*1e3
  if io2n < io1p
    let iload_ma = io2n*1e3
  end
  let idle_loss_pj = (esup - eout)/8*1e12
  let idle_loss_mw = (esup - eout)/(8*period)*1e3
  let idle_prefilter_mw = epf/(8*period)*1e3
  echo "min_ns = $&min_ns"
  echo "max_ns = $&max_ns"
  echo "delay_ns = $&delay_ns"
  echo "delay_min_ns = $&delay_min_ns"
  echo "delay_max_ns = $&delay_max_ns"
  echo "ron_p_ohm = $&ron_p_ohm"
  echo "ron_n_ohm = $&ron_n_ohm"
  echo "iload_ma = $&iload_ma"
  echo "idle_loss_pj = $&idle_loss_pj"
  echo "idle_loss_mw = $&idle_loss_mw"
  echo "idle_prefilter_mw = $&idle_prefilter_mw"
  echo "edges = $&nedge"
  let overlap_v = sweep_ovl
  if ovla > overlap_v
    let overlap_v = ovla
  end
  if ovlb > overlap_v
    let overlap_v = ovlb
  end
  let sweep_min_ns = sweep_dmin
  let sweep_max_ns = sweep_dmax
  echo "overlap_v = $&overlap_v"
  echo "sweep_min_ns = $&sweep_min_ns"
  echo "sweep_max_ns = $&sweep_max_ns"
  let j = 0
  foreach kind outp_rise outp_fall outn_rise outn_fall
    foreach label p2 p5 p10 p20 p40 m2 m5 m10 m20 m40
      let node_ns = sweep_node[j]
      echo "node_{$kind}_{$label}ma_ns = $&node_ns"
      let j = j + 1
    end
  end
else
  echo "deadtime: $&bad checks failed, no figures printed"
end
rusage totiter traniter tranpoints trancuriters
.endc

.end
