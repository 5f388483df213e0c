* ----------------------------------------------------------------------------
* ota1_dc.sp -- ota1 alone: open-loop DC gain and supply current
* ----------------------------------------------------------------------------

* Each output feeds the opposite input through 1 Gohm, with 1 Gohm from a
* 1.65 V source, so the inputs rest at their common mode and the resistors
* load the output far less than its own resistance. The gain is the
* differential output over the differential error at the inputs, from an AC
* run at 1 Hz.
*
* The output common mode is held by its own loop: cmc follows the average of
* the outputs, shifted by vcm - cmref after a first operating point, so that
* the CMFB half of the tail matches the fixed half at vcm.
*
* ib comes from the bias block, as in the driver, so that the OTA runs at the
* corner's own current. The block sits on the supply ahead of the sense
* source, so idd_ua is the OTA's current alone.

.include ../circuits/bias.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsup   vsups  0      {vdd}
rsup   vsups  vdd    50m
vsen   vdd    vddo   0

vcm    vcm    0      1.65

* drive: 1.65 V with 0.5 V AC on each side, in opposite phase
vinp   vinps  0      dc 1.65 ac 0.5
rinp   vinps  vinpo  100
vinn   vinns  0      dc 1.65 ac 0.5
rinn   vinns  vinno  100

* ----------------------------------------------------------------------------
* Bias block
* ----------------------------------------------------------------------------

xbias  vdd    0      ibs    ib2    ib3    vcmb   vcmib  rdy    bias
xlb2   ib2    ib2    vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlb3   ib3    ib3    vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
vib    ib     ibs    0

* ----------------------------------------------------------------------------
* Device and its loops
* ----------------------------------------------------------------------------

xdut   inp inn outp outn cmc cmref ib vddo 0 ota1

rip    vinpo  inp    1e9
rin    vinno  inn    1e9
rfp    outn   inp    1e9
rfn    outp   inn    1e9

* common-mode sense and shift into cmc
rsp    outp   cms    1e9
rsn    outn   cms    1e9
vshift cms    cmc    dc 0

.control
set num_threads=1

op
let shift = v(vcm) - v(cmref)
alter vshift dc = shift
op
let idd_ua = i(vsen)*1e6
let ib_ua = i(vib)*1e6
let out_cm = (v(outp) + v(outn))/2
echo "idd_ua = $&idd_ua"
echo "ib_ua = $&ib_ua"
echo "out_cm_v = $&out_cm"

alter @vinn[acphase] = 180
ac dec 10 1 10
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let dc_gain_db = db(a[0])
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
