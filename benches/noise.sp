* ----------------------------------------------------------------------------
* noise.sp -- first-integrator input noise estimate
* ----------------------------------------------------------------------------

* ESTIMATE of the input-referred noise of the first integrator, 20 Hz to
* 20 kHz. ngspice has no periodic noise analysis, so three parts are added.
*   inband  the OTA's .noise, flicker and thermal, 20 Hz to 20 kHz, referred to
*           x by F = (Cs + Cfb + Cp)/Cs
*   folded  the closed-loop output noise from 20 Hz to 10 GHz, divided by
*           OSR = 128 for the sampling and referred to x by F/G
*   ktc     4 kT (1 + Cfb/Cs)/(Cs OSR) of the switches
* The OTA sits in its p2 network of kit capacitors without switches, because
* the kit's on switches show negative thermal noise. G is the measured
* low-frequency noise gain of that network. Cp is the pair's gate capacitance,
* measured on a second copy, plus the network's own share (Ci1/Cs)(G - 1)
* less 1 + Cfb/Cs, where Ci1/Cs = 225/51 holds by count. kT comes from the
* simulated kT/C of 1 kohm and 51 units at the run's temperature.
*
* Inert DC paths, 1 Gohm and noiseless, with poles below 10 Hz:
*   summing node to its output and to vdd/6, so it rests at vcmi = vdd/3
*   cmc to the output common mode shifted by vcm - cmref, set after a first op
*   joined bottom plates and T-network middles to their own bias

.option num_threads=1

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupn  vsupns 0     {vdd}
rsupn  vsupns vsupnl 50m
lsupn  vsupnl vddn  1n
vsupm  vsupms 0     {vdd}
rsupm  vsupms vsupml 50m
lsupm  vsupml vddm  1n

vlow   vlow   0     {vdd/6}
vcms   vcms   0     {vdd/2}
rcms   vcms   vcm   100
vcmis  vcmis  0     {vdd/3}
rcmis  vcmis  vcmi  100
vcin   vcin   0     1.65

* ----------------------------------------------------------------------------
* OTA in its p2 network
* ----------------------------------------------------------------------------

* ota1 bias from the bias block, which sets it at each corner
xbias vddn 0 ib ib2b ib3b vcmb vcmib rdyb bias
xlb2 ib2b ib2b vddn vddn sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb3 ib3b ib3b vddn vddn sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xota   fn fp i1p i1n cmc cmref ib vddn 0 ota1

* input reference: series source at the pins
vzp    fp     vgp   dc 0 ac 0
vzn    fn     vgn   dc 0 ac 0

* Cs with joined bottom plates
xcsa   vgp    sbot  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=51  m=51
xcsb   vgn    sbot  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=51  m=51
* Cfb with joined bottom plates
xcfa   vgp    fbot  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=18  m=18
xcfb   vgn    fbot  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=18  m=18
* Ci1
xcia   vgp    i1p   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=225 m=225
xcib   vgn    i1n   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=225 m=225
* resonator T-networks
xcg2a  vgp    ma    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgsa  ma     0     sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xcg1a  ma     gbot  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcg2b  vgn    mb    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcgsb  mb     0     sky130_fd_pr__cap_mim_m3_1 w=12.91 l=12.91
xcg1b  mb     gbot  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* CMFB sense
xcca   i1p    cmc   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccb   i1n    cmc   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* next stage: summing cap C1 of ffcomp in p2
xlca   i1p    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06
xlcb   i1n    0     sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06

cwgp   vgp    0     50f
cwgn   vgn    0     50f
* wire estimate 30 fF and p2 switch junction estimate 20 fF, as in sc1
cwop   i1p    0     50f
cwon   i1n    0     50f
* wire estimate, as in sc1

rdp1   i1p    vgp   1e9 noisy=0
rdp2   vgp    vlow  1e9 noisy=0
rdn1   i1n    vgn   1e9 noisy=0
rdn2   vgn    vlow  1e9 noisy=0
rdc1   i1p    cmk   1e9 noisy=0
rdc2   i1n    cmk   1e9 noisy=0
vbat   cmk    cmx   dc 0
rdc3   cmx    cmc   0.5e9 noisy=0
rds    sbot   vcin  1e9 noisy=0
rdf    fbot   vcms  1e9 noisy=0
rdg    gbot   vcms  1e9 noisy=0
rdma   ma     vcmis 1e9 noisy=0
rdmb   mb     vcmis 1e9 noisy=0

* ----------------------------------------------------------------------------
* Second copy for the pair's gate capacitance
* ----------------------------------------------------------------------------

* ota1 bias from the bias block, which sets it at each corner
xbiasm vddm 0 ibm ib2m ib3m vcmm vcmim rdym bias
xlb2m ib2m ib2m vddm vddm sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb3m ib3m ib3m vddm vddm sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xotam  fnm fpm i1pm i1nm cmcm cmrefm ibm vddm 0 ota1
vtp    fpm    xpm   dc 0 ac 0
vtn    fnm    xnm   dc 0 ac 0
cxp    xpm    0     1n
cxn    xnm    0     1n
* AC ground of the drive, bench only
rdpm1  i1pm   xpm   1e9 noisy=0
rdpm2  xpm    vlow  1e9 noisy=0
rdnm1  i1nm   xnm   1e9 noisy=0
rdnm2  xnm    vlow  1e9 noisy=0
xccam  i1pm   cmcm  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccbm  i1nm   cmcm  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
rdcm1  i1pm   cmkm  1e9 noisy=0
rdcm2  i1nm   cmkm  1e9 noisy=0
vbatm  cmkm   cmxm  dc 0
rdcm3  cmxm   cmcm  0.5e9 noisy=0

* ----------------------------------------------------------------------------
* kT reference and capacitor unit
* ----------------------------------------------------------------------------

vkt    vkt    0     dc 0 ac 0
rkt    vkt    kt    1k
xckt   kt     0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=51 m=51

.control
set num_threads=1
set sqrnoise

* ----------------------------------------------------------------------------
* Operating point, then the CMFB DC paths
* ----------------------------------------------------------------------------

op
let shift = v(vcm) - v(cmref)
let shiftm = v(vcm) - v(cmrefm)
alter vbat dc = shift
alter vbatm dc = shiftm
op
let vocm = (v(i1p) + v(i1n))/2
let vicm = (v(fp) + v(fn))/2
echo "op_out_cm = $&vocm"
echo "op_in_cm = $&vicm"

* ----------------------------------------------------------------------------
* Noise gain, gate capacitance, Cs
* ----------------------------------------------------------------------------

alter @vzp[acmag] = 1
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
alter @vkt[acmag] = 1
ac dec 1 1k 1meg
let gnoise = abs(v(i1p) - v(i1n))
let g = gnoise[0]
let ygate = -i(vtp)/v(fpm)
let cgate = imag(ygate[3])/(2*pi*1e6)
let ycs = -i(vkt)/v(vkt)
let zkt = 1/ycs - 1k
let cs = -1/(imag(zkt[3])*2*pi*1e6)
let cfb = cs*18/51
let cp = (225/51)*(g - 1)*cs - cs - cfb + cgate
let f = (cs + cfb + cp)/cs
let cs_pf = cs*1e12
let cgate_pf = cgate*1e12
let cp_pf = cp*1e12
echo "noise_gain = $&g"
echo "cs_pf = $&cs_pf"
echo "cgate_pf = $&cgate_pf"
echo "cp_pf = $&cp_pf"
echo "noise_factor = $&f"
set gval = $&g
set fval = $&f
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vkt[acmag] = 0

* ----------------------------------------------------------------------------
* In-band OTA noise, 20 Hz to 20 kHz
* ----------------------------------------------------------------------------

noise v(i1p, i1n) vzp dec 40 20 20k
let inband = sqrt(inoise_total)*$fval
let inband_uvrms = inband*1e6
set inbandval = $&inband_uvrms

* ----------------------------------------------------------------------------
* Closed-loop output noise, 20 Hz to 10 GHz
* ----------------------------------------------------------------------------

noise v(i1p, i1n) vzp dec 20 20 10g
let folded = sqrt(onoise_total/128)*$fval/$gval
let folded_uvrms = folded*1e6
set foldedval = $&folded_uvrms

* ----------------------------------------------------------------------------
* kT/C of the sampling
* ----------------------------------------------------------------------------

alter @vzp[acmag] = 0
alter @vkt[acmag] = 1
noise v(kt) vkt dec 20 1k 100g
let ktc_cs = onoise_total
let ktc = sqrt(4*ktc_cs*(1 + 18/51)/128)
let ktc_uvrms = ktc*1e6

let input_uvrms = sqrt($inbandval^2 + $foldedval^2 + ktc_uvrms^2)
echo "inband_uvrms = $inbandval"
echo "folded_uvrms = $foldedval"
echo "ktc_uvrms = $&ktc_uvrms"
echo "input_uvrms = $&input_uvrms"
.endc
.end
