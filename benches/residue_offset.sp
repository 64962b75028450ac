residue stage offset: residue against alternating inputs, mid selected
* ----------------------------------------------------------------------------
* residue_offset.sp
* Residue-referred offset of the residue stage
* ----------------------------------------------------------------------------

* The residue stage samples the S/H output, driven through 100 Ohm, at
* +25 mV and -25 mV per side in turn (50 mV differential), and amplifies
* with mid selected into the S/H sampling it and the coarse ADC on the
* S/H's hold plates. The mean of two successive residues is the
* residue-referred offset, free of gain error.

.include ../circuits/sample_hold.sp
.include ../circuits/residue_stage.sp

* ---------------------------------------------------------------- supplies
vavdd avdd_source 0 {vdd}
vdvdd dvdd_source 0 {vdd_digital}
ravdd avdd_source avdd 0.5
rdvdd dvdd_source dvdd 0.5

* ---------------------------------------------------------------- references and bias
vvrefp vrefp_source 0 0.85
vvrefn vrefn_source 0 0.35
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

* ---------------------------------------------------------------- clock phases
* phi1 of cycle k runs from 50 + 100 k to 100 + 100 k ns, phi2 after it.
vclk clk_source 0 pulse(0 {vdd_digital} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 50
cclk clk 0 20f
vsel sel 0 0
xclk clk sel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ phi1r phi1rb phi1i phi1ib dvdd 0 clock_phases

* ---------------------------------------------------------------- input
* +50 mV in the phi2 of even cycles, -50 mV in odd ones, moved mid-phi1,
* so the phi1 of odd cycles amplifies the positive level
vdiff diff 0 pulse(-0.05 0.05 60n 0.2n 0.2n 99.8n 200n)
bshp shp_source 0 v = 0.6 + 0.5*v(diff)
bshn shn_source 0 v = 0.6 - 0.5*v(diff)
rshp shp_source shp 100
rshn shn_source shn 100

* ---------------------------------------------------------------- selects
vmid  mid_source  0 pulse(0 {vdd_digital} 53n 0.2n 0.2n 46.3n 100n)
vmidb midb_source 0 pulse({vdd_digital} 0 53n 0.2n 0.2n 46.3n 100n)
xmid  mid_source  mid  dvdd 0 output_buffer
xmidb midb_source midb dvdd 0 output_buffer
vup   up  0 0
vdn   dn  0 0
vupb  upb 0 {vdd_digital}
vdnb  dnb 0 {vdd_digital}

* ---------------------------------------------------------------- block under test
.include include/trim_pins.sp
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
* the macro's top-level wire loads (circuits/ataxic_dither.sp)
cresp resp 0 40f
cresn resn 0 40f
choldp holdp 0 20f
choldn holdn 0 20f

* ---------------------------------------------------------------- analysis
* Started from rest (uic) with the supplies on, because the latches have
* no single operating point. The phi1 of cycles 12 to 19 is read 2 ns
* before it ends; odd cycles carry the positive level.
.control
save resp resn
tran 0.1n 2010n 0 2n uic
rusage cputime totiter tranpoints
let residue = v(resp) - v(resn)

meas tran res12 find residue at=1298n
meas tran res13 find residue at=1398n
meas tran res14 find residue at=1498n
meas tran res15 find residue at=1598n
meas tran res16 find residue at=1698n
meas tran res17 find residue at=1798n
meas tran res18 find residue at=1898n
meas tran res19 find residue at=1998n

* ---------------------------------------------------------------- offset and gain
let first_pair = (res12 + res13)/2
let last_pair = (res18 + res19)/2
let offset = (res12 + res13 + res14 + res15 + res16 + res17 + res18 + res19)/8
let swing = (res13 - res12 + res15 - res14 + res17 - res16 + res19 - res18)/4
let residue_offset_mv = 1e3*offset
let residue_offset_drift_mv = 1e3*(last_pair - first_pair)
let residue_gain = swing/(2*0.05)

echo "residue_offset_mv = $&residue_offset_mv"
echo "residue_offset_drift_mv = $&residue_offset_drift_mv"
echo "residue_gain = $&residue_gain"
.endc

.end
