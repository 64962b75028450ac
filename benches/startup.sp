startup: OTA output common mode after a supply ramp with the clock running
* ----------------------------------------------------------------------------
* startup.sp
* OTA common-mode start-up after a supply ramp
* ----------------------------------------------------------------------------

* Both supplies ramp from 0 in 1 us while the phases run from 0. The S/H and
* the residue stage are closed around each other as in the macro, with the
* residue stage held at the mid decision, so the loop carries no differential
* signal and every output sits at its common mode.

.param tramp = 1u
.param tclk  = 100n
.param tnov  = 1n
.param tedge = 0.2n

* ---------------------------------------------------------------- supplies
vavdd avdd_src 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd_src 0 pwl(0 0 {tramp} {vdd_digital})
ravdd avdd_src avdd 1
rdvdd dvdd_src dvdd 1
vvcm  vcm_src 0 pwl(0 0 {tramp} 0.6)
rvcm  vcm_src vcm 100

* ---------------------------------------------------------------- bias
iiref 0 iref 10u
riref iref 0 100meg
* each block draws avdd through its own meter for the power figures
vmb avdd avdd_b 0
vms avdd avdd_s 0
vmr avdd avdd_r 0
xbias iref vcmi vbp vbp2 vbn1 vbn2 vbnc vbn_cmp avdd_b 0 bias

* ---------------------------------------------------------------- clock phases
* Ideal pulses drive inverters on dvdd, so the phases ramp with the supply.
* phi1 is high from tnov to tclk/2 - tnov, phi2 from tclk/2 + tnov to tclk - tnov.
vp1  p1i  0 pulse({vdd_digital} 0 {tnov} {tedge} {tedge} {tclk/2-2*tnov-tedge} {tclk})
vp1b p1bi 0 pulse(0 {vdd_digital} {tnov} {tedge} {tedge} {tclk/2-2*tnov-tedge} {tclk})
vp2  p2i  0 pulse({vdd_digital} 0 {tclk/2+tnov} {tedge} {tedge} {tclk/2-2*tnov-tedge} {tclk})
vp2b p2bi 0 pulse(0 {vdd_digital} {tclk/2+tnov} {tedge} {tedge} {tclk/2-2*tnov-tedge} {tclk})

xn1  p1d  p1i  0    0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1  p1d  p1i  dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xn1b p1bd p1bi 0    0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1b p1bd p1bi dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xn2  p2d  p2i  0    0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2  p2d  p2i  dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xn2b p2bd p2bi 0    0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2b p2bd p2bi dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

rp1  p1d  phi1  100
rp1b p1bd phi1b 100
rp2  p2d  phi2  100
rp2b p2bd phi2b 100

* ---------------------------------------------------------------- S/H
xsh shsn shsp shp shn vcm phi1 phi1b phi2 phi2b vbp vbp2 vbn1 vbn2 vbnc avdd_s dvdd 0 ota_sample_hold

* hold caps sample the residue in phi1 and flip around the OTA in phi2
xshcp shsp chp cap_cmim w=16.3u l=16.3u
xshcn shsn chn cap_cmim w=16.3u l=16.3u
xship rsp  chp phi1 phi1b dvdd 0 tgate
xshin rsn  chn phi1 phi1b dvdd 0 tgate
xshfp shp  chp phi2 phi2b dvdd 0 tgate
xshfn shn  chn phi2 phi2b dvdd 0 tgate
xshzp shsp vcmi phi1 0 nswitch
xshzn shsn vcmi phi1 0 nswitch

* ---------------------------------------------------------------- residue stage
xrs rssn rssp rsp rsn vcm phi1 phi1b phi2 phi2b vbp vbp2 vbn1 vbn2 vbnc avdd_r dvdd 0 ota_residue

* Cs and Cf sample the S/H output in phi2; in phi1 Cf flips and Cs goes to vcm
xrcsp rssp csp cap_cmim w=17.5u l=17.5u
xrcsn rssn csn cap_cmim w=17.5u l=17.5u
xrcfp rssp cfp cap_cmim w=17.7u l=17.7u
xrcfn rssn cfn cap_cmim w=17.7u l=17.7u
xrssp shp  csp phi2 phi2b dvdd 0 tgate
xrssn shn  csn phi2 phi2b dvdd 0 tgate
xrsfp shp  cfp phi2 phi2b dvdd 0 tgate
xrsfn shn  cfn phi2 phi2b dvdd 0 tgate
xrmsp vcm  csp phi1 phi1b dvdd 0 tgate
xrmsn vcm  csn phi1 phi1b dvdd 0 tgate
xrffp rsp  cfp phi1 phi1b dvdd 0 tgate
xrffn rsn  cfn phi1 phi1b dvdd 0 tgate
xrszp rssp vcmi phi2 0 nswitch
xrszn rssn vcmi phi2 0 nswitch

* coarse ADC input
xradp rsp 0 cap_cmim w=8.2u l=8.2u
xradn rsn 0 cap_cmim w=8.2u l=8.2u

* ---------------------------------------------------------------- wiring
cwsp shsp 0 50f
cwsn shsn 0 50f
cwrp rssp 0 0.1p
cwrn rssn 0 0.1p
cwop shp  0 50f
cwon shn  0 50f
cwqp rsp  0 50f
cwqn rsn  0 50f

.control
set num_threads=1
save shp shn rsp rsn vcm avdd vbp vbp2 vbn1 vbn2 vbnc vcmi vbn_cmp iref i(vmb) i(vms) i(vmr)
tran 0.1n 3u
let shcm = (v(shp) + v(shn))/2 - v(vcm)
let rscm = (v(rsp) + v(rsn))/2 - v(vcm)
meas tran sh_phi1 find shcm at=2.949u
meas tran sh_phi2 find shcm at=2.999u
meas tran rs_phi1 find rscm at=2.949u
meas tran rs_phi2 find rscm at=2.999u
let worst = abs(sh_phi1)
if abs(sh_phi2) > worst
  let worst = abs(sh_phi2)
end
if abs(rs_phi1) > worst
  let worst = abs(rs_phi1)
end
if abs(rs_phi2) > worst
  let worst = abs(rs_phi2)
end
let worst = 1000*worst
echo "cm_error_mv = $&worst"

* ---------------------------------------------------------------- power
* averaged over the last clock period, at the settled supply
meas tran bias_current avg i(vmb) from=2.9u to=3u
meas tran sample_hold_current avg i(vms) from=2.9u to=3u
meas tran residue_current avg i(vmr) from=2.9u to=3u
meas tran avdd_level avg v(avdd) from=2.9u to=3u
let pb = 1000*bias_current*avdd_level
let ps = 1000*sample_hold_current*avdd_level
let pr = 1000*residue_current*avdd_level
echo "bias_power_mw = $&pb"
echo "sample_hold_power_mw = $&ps"
echo "residue_power_mw = $&pr"

* ---------------------------------------------------------------- bias levels
foreach node vbp vbp2 vbn1 vbn2 vbnc vcmi vbn_cmp iref
  let last = length(v($node)) - 1
  let level = v($node)[last]
  echo "level of $node: $&level V"
end
.endc
.end
