ota_gain: open-loop gain of the OTA core
* ----------------------------------------------------------------------------
* ota_gain.sp
* Open-loop gain and bias point of the OTA
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_digital}
vvcm  vcm_src 0 0.6
rvcm  vcm_src vcm 100

* ---------------------------------------------------------------- bias
iiref 0 iref 10u
riref iref 0 100meg
xbias iref vcmi vbp vbp2 vbn1 vbn2 vbnc vbn_cmp avdd 0 bias

* ---------------------------------------------------------------- ota
vinp inp_src vcmi dc 0 ac 0.5
vinn inn_src vcmi dc 0 ac 0.5 180
rinp inp_src inp 100
rinn inn_src inn 100
xcore inp inn outp outn x1p x1n ctrl1 ctrl2 vbp vbnc avdd 0 ota_core
xcm1  x1p x1n ctrl1 vbn2 vbn1 dvdd 0 0 ota_cmfb_low
xcm2  outp outn ctrl2 vcm vbp2 dvdd 0 0 dvdd dvdd 0 ota_cmfb
xcc   outp outn x1p x1n 0 ota_miller_residue
* 1 pF per side, for the open-loop unity-gain frequency only
clp outp 0 1p
cln outn 0 1p

* ---------------------------------------------------------------- refresh average
* The sense nodes float in DC. They are held through 10 MOhm in series with
* the voltage that the refresh caps store, which is read from the bias block
* before the final operating point. Within a phase the refresh caps are plain
* capacitors, so their cycle-average resistance (1 MOhm) is left out of the
* gain; 10 MOhm keeps gate and junction leakage at 125 C from moving the
* operating point.
.param req = 10meg
rr1p x1p  b1p {req}
rr1n x1n  b1n {req}
vb1p b1p  ctrl1 0.07
vb1n b1n  ctrl1 0.07
rr2p outp b2p {req}
rr2n outn b2n {req}
vb2p b2p  ctrl2 0
vb2n b2n  ctrl2 0

.control
set num_threads=1
op
let s1 = v(vbn2) - v(vbn1)
let s2 = v(vcm) - v(vbp2)
alter vb1p dc = s1
alter vb1n dc = s1
alter vb2p dc = s2
alter vb2n dc = s2
op
echo "operating point: stage 1 at $&v(x1p) V, output at $&v(outp) V"

* ---------------------------------------------------------------- gain
ac dec 20 10 10g
let a = db(v(outp) - v(outn))
meas ac a0_db find a at=100
meas ac open_loop_ugf_hz when a=0
.endc
.end
