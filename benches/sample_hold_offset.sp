S/H offset: held output against alternating inputs
* ----------------------------------------------------------------------------
* sample_hold_offset.sp
* S/H offset and gain error at two input levels
* ----------------------------------------------------------------------------

* The S/H samples the residue nodes, driven through 100 Ohm, at +50 mV and
* -50 mV per side in turn (0.1 V differential), and holds into the residue
* stage sampling it and the coarse ADC on its hold plates. The mean of two
* successive held values is the offset, free of gain error.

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
* +0.1 V in the phi1 of even cycles, -0.1 V in odd ones, moved mid-phi2
vdiff diff 0 pulse(0.1 -0.1 120n 0.2n 0.2n 99.8n 200n)
bresp resp_source 0 v = 0.6 + 0.5*v(diff)
bresn resn_source 0 v = 0.6 - 0.5*v(diff)
rresp resp_source resp 100
rresn resn_source resn 100
vinp inp 0 0.6
vinn inn 0 0.6

* ---------------------------------------------------------------- block under test
xsh resp resn inp inn shp shn holdp holdn vcm vcmi
+ phi1r phi1rb phi1i phi1ib phi1e phi1 phi1b phi2 phi2b
+ vbp vbp2 vbn1 vbn2 vbnc avdd dvdd 0 sample_hold

* ---------------------------------------------------------------- load
* The residue stage samples the held value with mid selected, as in
* settling, and the coarse ADC sits on the hold plates.
vmid  mid_source  0 pulse(0 {vdd_digital} 53n 0.2n 0.2n 46.3n 100n)
vmidb midb_source 0 pulse({vdd_digital} 0 53n 0.2n 0.2n 46.3n 100n)
xmid  mid_source  mid  dvdd 0 output_buffer
xmidb midb_source midb dvdd 0 output_buffer
vup   up  0 0
vdn   dn  0 0
vupb  upb 0 {vdd_digital}
vdnb  dnb 0 {vdd_digital}
.include include/trim_pins.sp
xres shp shn loadp loadn vrefp vrefn vcm vcmi
+ up upb mid midb dn dnb phi1 phi1b phi2 phi2b phi2e
+ trim0 trim1 trim2 trim3 vbp vbp2 vbn1 vbn2 vbnc avdd dvdd 0 residue_stage
cloadp loadp 0 40f
cloadn loadn 0 40f
xadc holdp holdn vrefp vrefn vcm vbn_cmp
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ adc_up adc_upb adc_mid adc_midb adc_dn adc_dnb adc_dec_up adc_dec_dn
+ avdd dvdd 0 coarse_adc

* ---------------------------------------------------------------- analysis
* Started from rest (uic) with the supplies on, because the latches have
* no single operating point. Cycles 12 to 19 are read, 2 ns before phi2
* ends.
.control
save shp shn
tran 0.1n 2060n 0 2n uic
rusage cputime totiter tranpoints
let held = v(shp) - v(shn)

meas tran held12 find held at=1348n
meas tran held13 find held at=1448n
meas tran held14 find held at=1548n
meas tran held15 find held at=1648n
meas tran held16 find held at=1748n
meas tran held17 find held at=1848n
meas tran held18 find held at=1948n
meas tran held19 find held at=2048n

* ---------------------------------------------------------------- offset and gain
let first_pair = (held12 + held13)/2
let last_pair = (held18 + held19)/2
let offset = (held12 + held13 + held14 + held15 + held16 + held17 + held18 + held19)/8
let swing = (held12 - held13 + held14 - held15 + held16 - held17 + held18 - held19)/4
let sample_hold_offset_mv = 1e3*offset
let sample_hold_offset_drift_mv = 1e3*(last_pair - first_pair)
let sample_hold_gain_error_pct = 100*(swing/(2*0.1) - 1)

echo "sample_hold_offset_mv = $&sample_hold_offset_mv"
echo "sample_hold_offset_drift_mv = $&sample_hold_offset_drift_mv"
echo "sample_hold_gain_error_pct = $&sample_hold_gain_error_pct"
.endc

.end
