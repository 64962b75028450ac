stage_loop: closed-loop response of the residue stage in its amplify phase
* ----------------------------------------------------------------------------
* stage_loop.sp
* Residue stage closed-loop response, amplify phase
* ----------------------------------------------------------------------------

.include ../circuits/sample_hold.sp
.include ../circuits/residue_stage.sp

* The stage sits in its amplify phase with every phase held static: Cf and
* the enabled trim units closed around the OTA, up selected, so Cs sees
* vrefp on the positive side and vrefn on the negative one. Both references
* carry the AC drive in antiphase, and the response is taken from the
* reference pins to the residue. The load is the S/H sampling it, with the
* coarse ADC on the S/H's hold plates, as in the macro.

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- references and bias
vvrefp vrefp_source 0 dc 0.85 ac 0.5
vvrefn vrefn_source 0 dc 0.35 ac 0.5 180
vvcm   vcm_source   0 0.60
rvrefp vrefp_source vrefp 20
rvrefn vrefn_source vrefn 20
rvcm   vcm_source   vcm   20
cvrefp vrefp 0 20p
cvrefn vrefn 0 20p
cvcm   vcm   0 20p
iiref 0 iref 10u
riref iref 0 10meg
xbias iref vcmi vbp vbp2 vbn1 vbn2 vbnc vbn_cmp avdd 0 bias

* ---------------------------------------------------------------- phases
* phi1, with the S/H sampling the residue
vphi1   phi1   0 {vdd_digital}
vphi1b  phi1b  0 0
vphi1e  phi1e  0 {vdd_digital}
vphi1eb phi1eb 0 0
vphi1r  phi1r  0 {vdd_digital}
vphi1rb phi1rb 0 0
vphi1i  phi1i  0 0
vphi1ib phi1ib 0 {vdd_digital}
vphi2   phi2   0 0
vphi2b  phi2b  0 {vdd_digital}
vphi2e  phi2e  0 0
vphi2eb phi2eb 0 {vdd_digital}

* ---------------------------------------------------------------- selects
vup   up   0 {vdd_digital}
vupb  upb  0 0
vmid  mid  0 0
vmidb midb 0 {vdd_digital}
vdn   dn   0 0
vdnb  dnb  0 {vdd_digital}

* ---------------------------------------------------------------- stage under test
.include include/trim_pins.sp
vshp shp 0 0.6
vshn shn 0 0.6
xres shp shn resp resn vrefp vrefn vcm vcmi
+ up upb mid midb dn dnb phi1 phi1b phi2 phi2b phi2e
+ trim0 trim1 trim2 trim3 vbp vbp2 vbn1 vbn2 vbnc avdd dvdd 0 residue_stage

* ---------------------------------------------------------------- load
vinp inp 0 0.6
vinn inn 0 0.6
xsh resp resn inp inn shp_load shn_load holdp holdn vcm vcmi
+ phi1r phi1rb phi1i phi1ib phi1e phi1 phi1b phi2 phi2b
+ vbp vbp2 vbn1 vbn2 vbnc avdd dvdd 0 sample_hold
xadc holdp holdn vrefp vrefn vcm vbn_cmp
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ adc_up adc_upb adc_mid adc_midb adc_dn adc_dnb adc_dec_up adc_dec_dn
+ avdd dvdd 0 coarse_adc
cresp  resp  0 40f
cresn  resn  0 40f
choldp holdp 0 20f
choldn holdn 0 20f

* ---------------------------------------------------------------- DC paths
* With the phases static, the summing nodes and the common-mode sense nodes
* of both OTAs have no DC path of their own. Each summing node goes to vcmi
* through 100 MOhm, whose zero with the summing node's 1 pF lies near
* 2 kHz, three decades below the fit band, and leakage at 125 C moves it by
* under 8 mV. Each ctrl node is held through 10 MOhm from its outputs in
* series with the level that the refresh caps store (ref_out - ref_ctrl),
* which keeps the outputs within 3 mV of vcm. 10 MOhm is far above the
* impedance that the Miller caps give a stage-1 output above 1 MHz.
rsump xres.sump vcmi 100meg
rsumn xres.sumn vcmi 100meg
rr1p  xres.xota.x1p r1p 10meg
rr1n  xres.xota.x1n r1n 10meg
er1p  r1p xres.xota.ctrl1 vbn2 vbn1 1
er1n  r1n xres.xota.ctrl1 vbn2 vbn1 1
rr2p  resp r2p 10meg
rr2n  resn r2n 10meg
er2p  r2p xres.xota.ctrl2 vcm vbp2 1
er2n  r2n xres.xota.ctrl2 vcm vbp2 1

rs1p  xsh.xota.x1p s1p 10meg
rs1n  xsh.xota.x1n s1n 10meg
es1p  s1p xsh.xota.ctrl1 vbn2 vbn1 1
es1n  s1n xsh.xota.ctrl1 vbn2 vbn1 1
rs2p  shp_load s2p 10meg
rs2n  shn_load s2n 10meg
es2p  s2p xsh.xota.ctrl2 vcm vbp2 1
es2n  s2n xsh.xota.ctrl2 vcm vbp2 1

* starting point near the settled stage
.nodeset v(resp)=0.6 v(resn)=0.6 v(xres.xota.x1p)=0.38 v(xres.xota.x1n)=0.38

.control
op
echo "operating point: residue out $&v(resp) $&v(resn), x1 $&v(xres.xota.x1p), summing node $&v(xres.sump), vcmi $&v(vcmi)"

* ---------------------------------------------------------------- response
ac dec 40 1meg 2g
rusage all
let response = (v(resp) - v(resn))/(v(vrefp) - v(vrefn))
let real_part = real(response)
let imaginary_part = imag(response)
set wr_singlescale
set wr_vecnames
wrdata stage_loop.dat real_part imaginary_part
.endc

.end
