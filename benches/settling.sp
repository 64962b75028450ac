settling of the residue stage after a 0.5 V differential step
* ----------------------------------------------------------------------------
* settling.sp
* Residue stage settling after a 0.5 V step
* ----------------------------------------------------------------------------

* The residue stage with its real clock phases, bias and load (the S/H
* sampling it and the coarse ADC on the S/H's input). The S/H output is
* replaced by a 100 Ohm source and mid is selected, so the residue swings
* between -0.25 V and +0.25 V, a 0.5 V differential step from one iteration
* to the next (the outputs are shorted between amplify phases). Each step is
* read 40 ns into a normal phi1 and at the end of a 500 ns phi1 that follows
* the same residue. The first judged step is repeated last, so that a start
* that had not settled shows as a change between the two.

.include ../circuits/sample_hold.sp
.include ../circuits/residue_stage.sp
.include include/settling_stimuli.sp
.include include/settling_start.sp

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
rclk clk_source clk 50
cclk clk 0 20f
vsel sel 0 0
xclk clk sel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ phi1r phi1rb phi1i phi1ib dvdd 0 clock_phases

* ---------------------------------------------------------------- driven inputs
rshp shp_source shp 100
rshn shn_source shn 100
xmid  mid_source  mid  dvdd 0 output_buffer
xmidb midb_source midb dvdd 0 output_buffer
vup   up  0 0
vdn   dn  0 0
vupb  upb 0 {vdd_digital}
vdnb  dnb 0 {vdd_digital}

* ---------------------------------------------------------------- stage under test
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
* The operating point is found in phi1 with mid selected, where the
* comparators' latches are reset. The bias, the references, the OTAs'
* inner nodes, the residue stage's floating summing nodes and outputs, and
* the SR latches are held at the settled levels of the nearest corner (.ic)
* while ngspice finds it. The run starts from it and not from zero, which
* saves the 20 cycles that the common-mode loops took to settle.
.csparam start_supply = {vdd}
.control
* levels of the nearest corner
if $temp < -10
  alterparam start_corner = 1
  reset
end
if $temp > 75
  if start_supply < 1.2
    alterparam start_corner = 2
  else
    alterparam start_corner = 3
  end
  reset
end
* or the table of a crossed condition, named with --at start_table=N
if start_table_index >= 0
  alterparam start_corner = $&start_table_index
  reset
end

save phi1 resp resn
tran 0.1n $&stop_time 0 2n
rusage all
let residue = v(resp) - v(resn)
linearize residue phi1
set wr_singlescale
set wr_vecnames
wrdata settling.dat residue phi1
.endc

.end
