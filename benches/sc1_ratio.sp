* ----------------------------------------------------------------------------
* sc1_ratio.sp -- Cs/Cfb of sc1 from AC charge currents into vcmi
* ----------------------------------------------------------------------------

* The phases are held in the sampling state (p1, p1d, p3 and p3d high), so
* Cs samples the inputs and Cfb the prefilter, both into vcmi. Four AC runs
* at 100 kHz drive inp, inn, pn and pp in turn, and the current through the
* vcmi source gives each capacitor with its layout coupling. The switches add
* under 1e-4 of phase error there.
*
* Inert DC paths, 1 Gohm and noiseless, for the nodes that only off switches
* and capacitors reach: the summing nodes and the CMFB node with Cr's plate.

.option num_threads=1

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsup   vsups  0     {vdd}
rsup   vsups  vdd   50m

vcms   vcms   0     {vdd/2}
rcms   vcms   vcm   100
vcmis  vcmis  0     {vdd/3}
vmeas  vcmis  vcmim 0
rcmis  vcmim  vcmi  10
vrefs  vrefs  0     {vdd/2}
rref   vrefs  cmref 100
vbias  vbias  0     {vdd/3}

* static phase levels
vhigh  vhighs 0     {vdd}
rhigh  vhighs hi    50
vzero  vzeros 0     0
rzero  vzeros lo    50

vinp   vinps  0     dc 1.65    ac 0
rinp   vinps  inp   100
vinn   vinns  0     dc 1.65    ac 0
rinn   vinns  inn   100
vpp    vpps   0     dc {vdd/2} ac 0
rpp    vpps   pp    100
vpn    vpns   0     dc {vdd/2} ac 0
rpn    vpns   pn    100
vi2p   vi2ps  0     {vdd/2}
ri2p   vi2ps  i2p   100
vi2n   vi2ns  0     {vdd/2}
ri2n   vi2ns  i2n   100

* OTA outputs
vop    vops   0     {vdd/2}
rop    vops   i1p   100
von    vons   0     {vdd/2}
ron    vons   i1n   100

* ----------------------------------------------------------------------------
* Network
* ----------------------------------------------------------------------------

xdut   inp inn pp pn i2p i2n i1p i1n vgp vgn cmc cmref vcm vcmi
+      hi lo hi lo lo hi lo hi hi hi lo lo lo hi lo hi vdd 0 sc1

* inert DC paths
rdgp   vgp    vbias 1e9 noisy=0
rdgn   vgn    vbias 1e9 noisy=0
rdcm   cmc    vrefs 1e9 noisy=0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* One AC run for each driven input
* ----------------------------------------------------------------------------

alter @vinp[acmag] = 1
ac lin 1 100k 100k
let c = mag(i(vmeas)) / (2 * pi * 100e3)
set csa = "$&c"

alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 100k 100k
let c = mag(i(vmeas)) / (2 * pi * 100e3)
set csb = "$&c"

alter @vinn[acmag] = 0
alter @vpn[acmag] = 1
ac lin 1 100k 100k
let c = mag(i(vmeas)) / (2 * pi * 100e3)
set cfa = "$&c"

alter @vpn[acmag] = 0
alter @vpp[acmag] = 1
ac lin 1 100k 100k
let c = mag(i(vmeas)) / (2 * pi * 100e3)
set cfb = "$&c"

* ----------------------------------------------------------------------------
* Ratios, the worse side judged
* ----------------------------------------------------------------------------

let csa = $csa
let csb = $csb
let cfa = $cfa
let cfb = $cfb
let ratio_a = csa / cfa
let ratio_b = csb / cfb
let worse = ratio_a
if abs(ratio_b - 51/18) > abs(ratio_a - 51/18)
  let worse = ratio_b
end

let cs_a_pf = csa * 1e12
let cs_b_pf = csb * 1e12
let cfb_a_pf = cfa * 1e12
let cfb_b_pf = cfb * 1e12
echo "cs_a_pf = $&cs_a_pf"
echo "cs_b_pf = $&cs_b_pf"
echo "cfb_a_pf = $&cfb_a_pf"
echo "cfb_b_pf = $&cfb_b_pf"
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
echo "cs_cfb_ratio = $&worse"
.endc

.end
