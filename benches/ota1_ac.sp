* ----------------------------------------------------------------------------
* ota1_ac.sp -- ota1 loop gain in its capacitor network
* ----------------------------------------------------------------------------

* Copy a holds sc1 in p1 (sampling), copy b in p2 (integrating), with the
* phases static. Each loop is opened where ota1 meets sc1, at the summing nodes
* for the differential loop and at cmc for the CMFB loop. A series voltage and
* a shunt current are injected there in two AC runs, and the loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2).
*
* Inert DC paths, 1 Gohm and noiseless, with poles below 10 Hz. The off
* switches leak about 1e-11 S through the simulator's gmin, so 1 Tohm would
* not set these nodes.
*   summing node to its output and to vdd/6, so it rests at vcmi = vdd/3
*   cmc to the output common mode shifted by vcm - cmref, set after a first op
*   floating plates of the static network to their own bias

.option num_threads=1

* ----------------------------------------------------------------------------
* Common sources
* ----------------------------------------------------------------------------

vsup   vsups  0     {vdd}
rsup   vsups  vsupl 50m
lsup   vsupl vdd    1n

vcms   vcms   0     {vdd/2}
rcms   vcms   vcm   100
vcmis  vcmis  0     {vdd/3}
rcmis  vcmis  vcmi  100
vlow   vlow   0     {vdd/6}

* static phase levels
vhigh  vhighs 0     {vdd}
rhigh  vhighs hi    50
vzero  vzeros 0     0
rzero  vzeros lo    50

vinp   vinps  0     1.65
rinp   vinps  inp   100
vinn   vinns  0     1.65
rinn   vinns  inn   100
vpp    vpps   0     {vdd/2}
rpp    vpps   pp    100
vpn    vpns   0     {vdd/2}
rpn    vpns   pn    100
vi2p   vi2ps  0     {vdd/2}
ri2p   vi2ps  i2p   100
vi2n   vi2ns  0     {vdd/2}
ri2n   vi2ns  i2n   100

* ----------------------------------------------------------------------------
* Copy a, p1 static
* ----------------------------------------------------------------------------

* supply current sense
vsupa  vdd    vdda  0
iiba   iba    0     10u
xotaa  fna fpa i1pa i1na fcma cmrefa iba vdda 0 ota1
xsca   inp inn pp pn i2p i2n i1pa i1na rpa rna rcma cmrefa vcm vcmi
+      hi lo hi lo lo hi lo hi lo hi vdda 0 sc1

* break, differential
vzpa   fpa    rpa   dc 0 ac 0
vzna   fna    rna   dc 0 ac 0
izpa   0      rpa   dc 0 ac 0
izna   0      rna   dc 0 ac 0
* break, common mode
vzca   fcma   rcma  dc 0 ac 0
izca   0      rcma  dc 0 ac 0

* next stage: Cs2 of integ2 samples i1 in p1
xlsa   i1pa   vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xlsb   i1na   vcmi  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* inert DC paths
rdpa1  i1pa   rpa   1e9 noisy=0
rdpa2  rpa    vlow  1e9 noisy=0
rdna1  i1na   rna   1e9 noisy=0
rdna2  rna    vlow  1e9 noisy=0
rdca1  i1pa   cmka  1e9 noisy=0
rdca2  i1na   cmka  1e9 noisy=0
vbata  cmka   cmxa  dc 0
rdca3  cmxa   rcma  0.5e9 noisy=0
rdma   xsca.ma vcmi 1e9 noisy=0
rdmb   xsca.mb vcmi 1e9 noisy=0

* ----------------------------------------------------------------------------
* Copy b, p2 static
* ----------------------------------------------------------------------------

vsupb  vdd    vddb  0
iibb   ibb    0     10u
xotab  fnb fpb i1pb i1nb fcmb cmrefb ibb vddb 0 ota1
xscb   inp inn pp pn i2p i2n i1pb i1nb rpb rnb rcmb cmrefb vcm vcmi
+      lo hi lo hi hi lo hi lo lo hi vddb 0 sc1

vzpb   fpb    rpb   dc 0 ac 0
vznb   fnb    rnb   dc 0 ac 0
izpb   0      rpb   dc 0 ac 0
iznb   0      rnb   dc 0 ac 0
vzcb   fcmb   rcmb  dc 0 ac 0
izcb   0      rcmb  dc 0 ac 0

* next stage: summing cap C1 of ffcomp on i1 in p2
xlcb   i1pb   0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xlcd   i1nb   0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

rdpb1  i1pb   rpb   1e9 noisy=0
rdpb2  rpb    vlow  1e9 noisy=0
rdnb1  i1nb   rnb   1e9 noisy=0
rdnb2  rnb    vlow  1e9 noisy=0
rdcb1  i1pb   cmkb  1e9 noisy=0
rdcb2  i1nb   cmkb  1e9 noisy=0
vbatb  cmkb   cmxb  dc 0
rdcb3  cmxb   rcmb  0.5e9 noisy=0
rdsb   xscb.sa 1.65n 1e9 noisy=0
rdfb   xscb.fa vpps  1e9 noisy=0
rdgb   xscb.ga vi2ps 1e9 noisy=0
rdmc   xscb.ma vcmi  1e9 noisy=0
rdmd   xscb.mb vcmi  1e9 noisy=0
vcin   1.65n  0     1.65

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point, then the CMFB DC paths
* ----------------------------------------------------------------------------

op
let shifta = v(vcm) - v(cmrefa)
let shiftb = v(vcm) - v(cmrefb)
alter vbata dc = shifta
alter vbatb dc = shiftb
op
let idd_ua = i(vsupb)*1e6
let vocm_a = (v(i1pa) + v(i1na))/2
let vocm_b = (v(i1pb) + v(i1nb))/2
let vicm_b = (v(fpb) + v(fnb))/2
echo "op_out_cm_p1 = $&vocm_a"
echo "op_out_cm_p2 = $&vocm_b"
echo "op_in_cm_p2 = $&vicm_b"
echo "idd_ua = $&idd_ua"

* ----------------------------------------------------------------------------
* Voltage injection, differential and common mode
* ----------------------------------------------------------------------------

alter @vzpa[acmag] = 0.5
alter @vzna[acmag] = 0.5
alter @vzna[acphase] = 180
alter @vzpb[acmag] = 0.5
alter @vznb[acmag] = 0.5
alter @vznb[acphase] = 180
alter @vzca[acmag] = 1
alter @vzcb[acmag] = 1
ac dec 20 1 10g
let tva = -(v(rpa) - v(rna)) / (v(fpa) - v(fna))
let tvb = -(v(rpb) - v(rnb)) / (v(fpb) - v(fnb))
let tvca = -v(rcma)/v(fcma)
let tvcb = -v(rcmb)/v(fcmb)
let aa = (v(i1pa) - v(i1na)) / (v(fna) - v(fpa))
let ab = (v(i1pb) - v(i1nb)) / (v(fnb) - v(fpb))
let gain_a = db(aa[0])
let gain_b = db(ab[0])
set vplot = $curplot

* ----------------------------------------------------------------------------
* Current injection, differential and common mode
* ----------------------------------------------------------------------------

alter @vzpa[acmag] = 0
alter @vzna[acmag] = 0
alter @vzpb[acmag] = 0
alter @vznb[acmag] = 0
alter @vzca[acmag] = 0
alter @vzcb[acmag] = 0
alter @izpa[acmag] = 0.5
alter @izna[acmag] = 0.5
alter @izna[acphase] = 180
alter @izpb[acmag] = 0.5
alter @iznb[acmag] = 0.5
alter @iznb[acphase] = 180
alter @izca[acmag] = 1
alter @izcb[acmag] = 1
ac dec 20 1 10g

* ----------------------------------------------------------------------------
* Loop gains
* ----------------------------------------------------------------------------

let tva = {$vplot}.tva
let tvb = {$vplot}.tvb
let tvca = {$vplot}.tvca
let tvcb = {$vplot}.tvcb
let ifa = (i(vzna) - i(vzpa))/2
let ifb = (i(vznb) - i(vzpb))/2
let tia = (0.5 - ifa)/ifa
let tib = (0.5 - ifb)/ifb
let ta = (tva*tia - 1)/(tva + tia + 2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)

let ifca = -i(vzca)
let ifcb = -i(vzcb)
let tica = (1 - ifca)/ifca
let ticb = (1 - ifcb)/ifcb
let tca = (tvca*tica - 1)/(tvca + tica + 2)
let tcb = (tvcb*ticb - 1)/(tvcb + ticb + 2)

let gain_a = {$vplot}.gain_a
let gain_b = {$vplot}.gain_b
let dc_gain_db = min(gain_a, gain_b)

* first falling crossing of 0 dB, interpolated in log frequency
let lf = log10(real(frequency))
let npts = length(lf)
foreach loop ta tb tca tcb
  let mag = db($loop)
  let ph = cph($loop)*180/pi
  let k = 1
  let hit = 0
  while k < npts
    if hit = 0
      if mag[k-1] > 0
        if mag[k] <= 0
          let w = mag[k-1]/(mag[k-1] - mag[k])
          let fu_$loop = 10^(lf[k-1] + w*(lf[k] - lf[k-1]))
          let ph_$loop = ph[k-1] + w*(ph[k] - ph[k-1])
          let hit = 1
        end
      end
    end
    let k = k + 1
  end
end

let pm_p1_deg = 180 + ph_ta
let pm_p2_deg = 180 + ph_tb
let pm_deg = min(pm_p1_deg, pm_p2_deg)
let ugf_mhz = fu_tb/1e6
let ugf_p1_mhz = fu_ta/1e6
let cm_pm_p1_deg = 180 + ph_tca
let cm_pm_p2_deg = 180 + ph_tcb
let cm_pm_deg = min(cm_pm_p1_deg, cm_pm_p2_deg)
let cm_ugf_p1_mhz = fu_tca/1e6
let cm_ugf_p2_mhz = fu_tcb/1e6

echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_p1_db = $&gain_a"
echo "dc_gain_p2_db = $&gain_b"
echo "pm_deg = $&pm_deg"
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2_deg = $&pm_p2_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_p1_mhz = $&ugf_p1_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_pm_p1_deg = $&cm_pm_p1_deg"
echo "cm_pm_p2_deg = $&cm_pm_p2_deg"
echo "cm_ugf_p1_mhz = $&cm_ugf_p1_mhz"
echo "cm_ugf_p2_mhz = $&cm_ugf_p2_mhz"
.endc
.end
