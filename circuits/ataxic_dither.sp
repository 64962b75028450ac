* ----------------------------------------------------------------------------
* ataxic_dither.sp
* Chaotic carrier generator macro, analog top level
* ----------------------------------------------------------------------------

* The loop closes from the residue stage output (resp, resn) back to the
* S/H input. sel comes from the logic and selects the pins (inp, inn) for
* the S/H in phi1; dec_up and dec_dn go back to the logic. The logic itself
* is a separate digital block and is placed beside this netlist in the
* testbenches.

.subckt ataxic_dither avdd dvdd vss clk inp inn vrefp vrefn vcm iref
+ trim0 trim1 trim2 trim3 sel dec_up dec_dn

* ---------------------------------------------------------------- bias
xbias iref vcmi vbp vbp2 vbn1 vbn2 vbnc vbn_cmp avdd vss bias

* ---------------------------------------------------------------- clock phases
xclk clk sel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ phi1r phi1rb phi1i phi1ib dvdd vss clock_phases

* ---------------------------------------------------------------- sample and hold
xsh resp resn inp inn shp shn holdp holdn vcm vcmi
+ phi1r phi1rb phi1i phi1ib phi1e phi1 phi1b phi2 phi2b
+ vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss sample_hold

* ---------------------------------------------------------------- residue stage
xres shp shn resp resn vrefp vrefn vcm vcmi
+ up upb mid midb dn dnb phi1 phi1b phi2 phi2b phi2e
+ trim0 trim1 trim2 trim3 vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss residue_stage

* ---------------------------------------------------------------- coarse ADC
xadc holdp holdn vrefp vrefn vcm vbn_cmp
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ up upb mid midb dn dnb dec_up dec_dn avdd dvdd vss coarse_adc

* ---------------------------------------------------------------- wire loads
* Top-level routes between the blocks
cw_resp  resp  vss 40f
cw_resn  resn  vss 40f
cw_shp   shp   vss 40f
cw_shn   shn   vss 40f
cw_holdp holdp vss 20f
cw_holdn holdn vss 20f

.ends ataxic_dither
