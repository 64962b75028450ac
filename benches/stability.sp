stability: loop gain of the residue stage and the S/H, differential and common mode
* ----------------------------------------------------------------------------
* stability.sp
* Loop gain and phase margin of every OTA loop
* ----------------------------------------------------------------------------

* Each loop is broken with Middlebrook's double injection: a series voltage
* source between the return node (y) and the driven node (x), then a shunt
* current into x. The differential loops are broken at the OTA gates. The
* common-mode loops are broken at both ctrl gate lines and, in phase on both
* sides, at the OTA outputs, where every common-mode path meets.
* Switches sit at their on or off state with gates tied to the rails.

* With ctrl1 broken, the stage-1 common mode floats, and the path through the
* floating summing nodes and the tail makes that open loop unstable, so its
* phase rises through 180 deg before crossover. Its margin is taken as the
* angle between the unity-gain point and -1.

* ---------------------------------------------------------------- supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_digital}
vvcm  vcm_src 0 0.6
rvcm  vcm_src vcm 100

* ---------------------------------------------------------------- bias
iiref 0 iref 10u
riref iref 0 100meg
xbias iref vcmi vbp vbp2 vbn1 vbn2 vbnc vbn_cmp avdd 0 bias

* ---------------------------------------------------------------- residue stage, amplify phase
xrcore rgp rgn rop0 ron0 rx1p rx1n rc1x rc2x vbp vbnc avdd 0 ota_core
xrcm1  rx1p rx1n rc1y vbn2 vbn1 dvdd 0 0 ota_cmfb_low
xrcm2  routp routn rc2y vcm vbp2 dvdd 0 0 dvdd dvdd 0 ota_cmfb
xrcc   routp routn rx1p rx1n 0 ota_miller_residue

* differential break
vrdp rgp rsp dc 0 ac 0
vrdn rgn rsn dc 0 ac 0
irdp 0 rgp dc 0 ac 0
irdn 0 rgn dc 0 ac 0

* common-mode breaks
vrc1 rc1x rc1y dc 0 ac 0
vrc2 rc2x rc2y dc 0 ac 0
irc1 0 rc1x dc 0 ac 0
irc2 0 rc2x dc 0 ac 0
vrop routp rop0 dc 0 ac 0
vron routn ron0 dc 0 ac 0
irop 0 routp dc 0 ac 0
iron 0 routn dc 0 ac 0

* feedback caps through their flip switches
xrsfp routp rfp dvdd 0 dvdd 0 tgate
xrsfn routn rfn dvdd 0 dvdd 0 tgate
xrcfp rsn rfp cap_cmim w=17.7u l=17.7u
xrcfn rsp rfn cap_cmim w=17.7u l=17.7u

* sampling caps on the mid reference
xrssp vcm rip dvdd 0 dvdd 0 tgate
xrssn vcm rin dvdd 0 dvdd 0 tgate
xrcsp rsp rip cap_cmim w=17.5u l=17.5u
xrcsn rsn rin cap_cmim w=17.5u l=17.5u

* summing-node switches, open
xrszp rsp vcmi 0 0 nswitch
xrszn rsn vcmi 0 0 nswitch

* S/H sampling load: Ch through the input gate, summing node held at vcmi
xrlp routp rhp dvdd 0 dvdd 0 tgate
xrln routn rhn dvdd 0 dvdd 0 tgate
xrchp rhsp rhp cap_cmim w=16.3u l=16.3u
xrchn rhsn rhn cap_cmim w=16.3u l=16.3u
xrlzp rhsp vcmi dvdd 0 nswitch
xrlzn rhsn vcmi dvdd 0 nswitch

* coarse ADC input
xradp routp 0 cap_cmim w=8.2u l=8.2u
xradn routn 0 cap_cmim w=8.2u l=8.2u

* ---------------------------------------------------------------- S/H, hold phase
xscore sgp sgn sop0 son0 sx1p sx1n sc1x sc2x vbp vbnc avdd 0 ota_core
xscm1  sx1p sx1n sc1y vbn2 vbn1 0 dvdd 0 ota_cmfb_low
xscm2  soutp soutn sc2y vcm vbp2 0 dvdd dvdd 0 dvdd 0 ota_cmfb
xscc   soutp soutn sx1p sx1n 0 ota_miller_sample_hold

* differential break
vsdp sgp ssp dc 0 ac 0
vsdn sgn ssn dc 0 ac 0
isdp 0 sgp dc 0 ac 0
isdn 0 sgn dc 0 ac 0

* common-mode breaks
vsc1 sc1x sc1y dc 0 ac 0
vsc2 sc2x sc2y dc 0 ac 0
isc1 0 sc1x dc 0 ac 0
isc2 0 sc2x dc 0 ac 0
vsop soutp sop0 dc 0 ac 0
vson soutn son0 dc 0 ac 0
isop 0 soutp dc 0 ac 0
ison 0 soutn dc 0 ac 0

* Ch flipped around the OTA
xssfp soutp sfp dvdd 0 dvdd 0 tgate
xssfn soutn sfn dvdd 0 dvdd 0 tgate
xschp ssn sfp cap_cmim w=16.3u l=16.3u
xschn ssp sfn cap_cmim w=16.3u l=16.3u

* input select and summing-node switches, open
xssip vcm sfp 0 dvdd dvdd 0 tgate
xssin vcm sfn 0 dvdd dvdd 0 tgate
xsszp ssp vcmi 0 0 nswitch
xsszn ssn vcmi 0 0 nswitch

* residue sampling load: Cs and Cf through their gates, summing node at vcmi
xslsp soutp slsp dvdd 0 dvdd 0 tgate
xslsn soutn slsn dvdd 0 dvdd 0 tgate
xslfp soutp slfp dvdd 0 dvdd 0 tgate
xslfn soutn slfn dvdd 0 dvdd 0 tgate
xslcsp slzp slsp cap_cmim w=17.5u l=17.5u
xslcsn slzn slsn cap_cmim w=17.5u l=17.5u
xslcfp slzp slfp cap_cmim w=17.7u l=17.7u
xslcfn slzn slfn cap_cmim w=17.7u l=17.7u
xslzp slzp vcmi dvdd 0 nswitch
xslzn slzn vcmi dvdd 0 nswitch

* ---------------------------------------------------------------- refresh average
* The CMFB sense nodes float in DC. The refresh caps of each CMFB, 100 fF
* per side, are replaced by their cycle average, 1/(2 fclk Cr) with Cr of
* 50 fF, in series with the voltage that they store, read from the bias
* block before the final operating point.
.param req = {1/(2*10meg*50f)}
rar1p rx1p ar1p {req}
rar1n rx1n ar1n {req}
var1p ar1p rc1y 0.04
var1n ar1n rc1y 0.04
rar2p routp ar2p {req}
rar2n routn ar2n {req}
var2p ar2p rc2y -0.015
var2n ar2n rc2y -0.015
ras1p sx1p as1p {req}
ras1n sx1n as1n {req}
vas1p as1p sc1y 0.04
vas1n as1n sc1y 0.04
ras2p soutp as2p {req}
ras2n soutn as2n {req}
vas2p as2p sc2y -0.015
vas2n as2n sc2y -0.015

* starting point near the settled loops
.nodeset v(routp)=0.6 v(routn)=0.6 v(soutp)=0.6 v(soutn)=0.6
.nodeset v(rx1p)=0.38 v(rx1n)=0.38 v(sx1p)=0.38 v(sx1n)=0.38

* Summing nodes keep the vcmi level that the open switches left. 10 MOhm
* stands for the refresh, because gate leakage would move them through more.
rrdcp rsp vcmi 10meg
rrdcn rsn vcmi 10meg
rsdcp ssp vcmi 10meg
rsdcn ssn vcmi 10meg

* ---------------------------------------------------------------- wiring
* OTA wire estimates, placed on the core's own output side of each break.
* The residue OTA keeps them here, although its stage is drawn, because
* this bench builds the loops from ota_core and not from the extraction.
crx1p rx1p 0 10f
crx1n rx1n 0 10f
crop0 rop0 0 20f
cron0 ron0 0 20f
csx1p sx1p 0 10f
csx1n sx1n 0 10f
csop0 sop0 0 20f
cson0 son0 0 20f
crsp rsp 0 0.1p
crsn rsn 0 0.1p
crop routp 0 50f
cron routn 0 50f
cssp ssp 0 50f
cssn ssn 0 50f
csop soutp 0 50f
cson soutn 0 50f

.control
set num_threads=1
op
let s1 = v(vbn2) - v(vbn1)
let s2 = v(vcm) - v(vbp2)
alter var1p dc = s1
alter var1n dc = s1
alter vas1p dc = s1
alter vas1n dc = s1
alter var2p dc = s2
alter var2n dc = s2
alter vas2p dc = s2
alter vas2n dc = s2
op
echo "operating point: residue out $&v(routp) $&v(routn) x1 $&v(rx1p), S/H out $&v(soutp) $&v(soutn)"

* ---------------------------------------------------------------- residue, differential
alter @vrdp[acmag] = 0.5
alter @vrdn[acmag] = 0.5
alter @vrdn[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(rsp) - v(rsn))/(v(rgp) - v(rgn))
set pv = "$curplot"
alter @vrdp[acmag] = 0
alter @vrdn[acmag] = 0
alter @irdp[acmag] = 1
alter @irdn[acmag] = 1
alter @irdn[acphase] = 180
ac dec 40 1k 10g
let iy = i(vrdp) - i(vrdn)
let ix = 2 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac residue_ugf_hz when tdb=0 cross=last
meas ac residue_phase find tph when tdb=0 cross=last
meas ac residue_loop_db find tdb at=10k
let pm = 180 + residue_phase
let ugf = residue_ugf_hz/1e6
set residue_pm = "$&pm"
set residue_ugf = "$&ugf"
alter @irdp[acmag] = 0
alter @irdn[acmag] = 0

* ---------------------------------------------------------------- residue, stage-1 common mode
alter @vrc1[acmag] = 1
ac dec 40 1k 10g
let tv = -v(rc1y)/v(rc1x)
set pv = "$curplot"
alter @vrc1[acmag] = 0
alter @irc1[acmag] = 1
ac dec 40 1k 10g
let iy = i(vrc1)
let ix = 1 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac rcm1_phase find tph when tdb=0 cross=last
let wrapped = rcm1_phase - 360*floor((rcm1_phase + 180)/360)
let pm = 180 - abs(wrapped)
set rcm1_pm = "$&pm"
alter @irc1[acmag] = 0

* ---------------------------------------------------------------- residue, output common mode
alter @vrc2[acmag] = 1
ac dec 40 1k 10g
let tv = -v(rc2y)/v(rc2x)
set pv = "$curplot"
alter @vrc2[acmag] = 0
alter @irc2[acmag] = 1
ac dec 40 1k 10g
let iy = i(vrc2)
let ix = 1 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac rcm2_phase find tph when tdb=0 cross=last
let pm = 180 + rcm2_phase
set rcm2_pm = "$&pm"
alter @irc2[acmag] = 0

* ---------------------------------------------------------------- residue, output common mode break
alter @vrop[acmag] = 1
alter @vron[acmag] = 1
ac dec 40 1k 10g
let tv = -(v(rop0) + v(ron0))/(v(routp) + v(routn))
set pv = "$curplot"
alter @vrop[acmag] = 0
alter @vron[acmag] = 0
alter @irop[acmag] = 1
alter @iron[acmag] = 1
ac dec 40 1k 10g
let iy = i(vrop) + i(vron)
let ix = 2 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac rcmo_phase find tph when tdb=0 cross=last
let pm = 180 + rcmo_phase
set rcmo_pm = "$&pm"
alter @irop[acmag] = 0
alter @iron[acmag] = 0

* ---------------------------------------------------------------- S/H, differential
alter @vsdp[acmag] = 0.5
alter @vsdn[acmag] = 0.5
alter @vsdn[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(ssp) - v(ssn))/(v(sgp) - v(sgn))
set pv = "$curplot"
alter @vsdp[acmag] = 0
alter @vsdn[acmag] = 0
alter @isdp[acmag] = 1
alter @isdn[acmag] = 1
alter @isdn[acphase] = 180
ac dec 40 1k 10g
let iy = i(vsdp) - i(vsdn)
let ix = 2 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac sample_hold_ugf_hz when tdb=0 cross=last
meas ac sample_hold_phase find tph when tdb=0 cross=last
let pm = 180 + sample_hold_phase
let ugf = sample_hold_ugf_hz/1e6
set sample_hold_pm = "$&pm"
set sample_hold_ugf = "$&ugf"
alter @isdp[acmag] = 0
alter @isdn[acmag] = 0

* ---------------------------------------------------------------- S/H, stage-1 common mode
alter @vsc1[acmag] = 1
ac dec 40 1k 10g
let tv = -v(sc1y)/v(sc1x)
set pv = "$curplot"
alter @vsc1[acmag] = 0
alter @isc1[acmag] = 1
ac dec 40 1k 10g
let iy = i(vsc1)
let ix = 1 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac scm1_phase find tph when tdb=0 cross=last
let wrapped = scm1_phase - 360*floor((scm1_phase + 180)/360)
let pm = 180 - abs(wrapped)
set scm1_pm = "$&pm"
alter @isc1[acmag] = 0

* ---------------------------------------------------------------- S/H, output common mode
alter @vsc2[acmag] = 1
ac dec 40 1k 10g
let tv = -v(sc2y)/v(sc2x)
set pv = "$curplot"
alter @vsc2[acmag] = 0
alter @isc2[acmag] = 1
ac dec 40 1k 10g
let iy = i(vsc2)
let ix = 1 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac scm2_phase find tph when tdb=0 cross=last
let pm = 180 + scm2_phase
set scm2_pm = "$&pm"

alter @isc2[acmag] = 0

* ---------------------------------------------------------------- S/H, output common mode break
alter @vsop[acmag] = 1
alter @vson[acmag] = 1
ac dec 40 1k 10g
let tv = -(v(sop0) + v(son0))/(v(soutp) + v(soutn))
set pv = "$curplot"
alter @vsop[acmag] = 0
alter @vson[acmag] = 0
alter @isop[acmag] = 1
alter @ison[acmag] = 1
ac dec 40 1k 10g
let iy = i(vsop) + i(vson)
let ix = 2 - iy
let ti = iy/ix
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac scmo_phase find tph when tdb=0 cross=last
let pm = 180 + scmo_phase
set scmo_pm = "$&pm"
alter @isop[acmag] = 0
alter @ison[acmag] = 0

* ---------------------------------------------------------------- figures
let worst = $rcm1_pm
if $rcm2_pm < worst
  let worst = $rcm2_pm
end
if $scm1_pm < worst
  let worst = $scm1_pm
end
if $scm2_pm < worst
  let worst = $scm2_pm
end
if $rcmo_pm < worst
  let worst = $rcmo_pm
end
if $scmo_pm < worst
  let worst = $scmo_pm
end
echo "residue_pm_deg = $residue_pm"
echo "sample_hold_pm_deg = $sample_hold_pm"
echo "cmfb_pm_deg = $&worst"
echo "residue_loop_ugf_mhz = $residue_ugf"
echo "sample_hold_loop_ugf_mhz = $sample_hold_ugf"
echo "cm loop margins in deg (ctrl1, ctrl2, output), residue $rcm1_pm $rcm2_pm $rcmo_pm, S/H $scm1_pm $scm2_pm $scmo_pm"
.endc
.end
