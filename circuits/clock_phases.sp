* ----------------------------------------------------------------------------
* clock_phases.sp
* Non-overlapping two-phase clock with early phases
* ----------------------------------------------------------------------------

.subckt clock_phases clk sel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ phi1r phi1rb phi1i phi1ib dvdd vss

* --------------------------------------------------------------- delay taps
* The early copies end on clk and clk_n, the late copies one lead later on
* late1 and late2, and the next phase starts on enable1 or enable2. The lead
* and the gap are each an rppd into gate capacitance, which spreads far less
* than plain gate delays (2.8 times over the corners). Both ramps start on
* clk_n, so the largest gap, from an early copy, is the gap ramp alone and
* the lead is taken out of it instead of being added.
xlead1_n      clk_n      clk        vss           vss  sg13_lv_nmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ drives both ramps and the phase 2e gate
xlead1_p      clk_n      clk        dvdd          dvdd sg13_lv_pmos w=4u    l=0.13u  ng=1 as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ twice the NMOS
xlead_res     clk_n      lead_ramp  vss                rppd         w=0.5u  l=8u    b=0 $ about 4.3 kOhm, sets the lead
xlead_cap_n   vss        lead_ramp  vss           vss  sg13_lv_nmos w=3u    l=1u     ng=1 as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ 3 um2 gate, on for the upper part of each edge
xlead_cap_p   dvdd       lead_ramp  dvdd          dvdd sg13_lv_pmos w=1u    l=1u     ng=1 as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ 1 um2 gate, evens the two edges
xlead_sense_n late1      lead_ramp  vss           vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ wide, so its trip adds little delay at 1.08 V and -40 C
xlead_sense_p late1      lead_ramp  dvdd          dvdd sg13_lv_pmos w=12u   l=0.13u  ng=2 as=4.08p   ad=2.28p   ps=25.36u   pd=12.76u   $ twice the NMOS
xlate2_n      late2      late1      vss           vss  sg13_lv_nmos w=2.5u  l=0.13u  ng=1 as=0.85p   ad=0.85p   ps=5.68u    pd=5.68u    $ drives the late phase 2 gate
xlate2_p      late2      late1      dvdd          dvdd sg13_lv_pmos w=5u    l=0.13u  ng=1 as=1.7p    ad=1.7p    ps=10.68u   pd=10.68u   $ twice the NMOS

* -------------------------------------------------------- non-overlap delay
* The NMOS capacitor slows the start of the falling ramp and the PMOS one
* that of the rising ramp. Their split gives both phases the same gap in
* spite of the extra enable2 inverter.
xgap_res      clk_n      gap_ramp   vss                rppd         w=0.5u  l=16.2u b=0 $ about 8.5 kOhm, sets the gap
xgap_cap_n    vss        gap_ramp   vss           vss  sg13_lv_nmos w=5.5u  l=2u     ng=1 as=1.87p   ad=1.87p   ps=11.68u   pd=11.68u   $ 11 um2 gate
xgap_cap_p    dvdd       gap_ramp   dvdd          dvdd sg13_lv_pmos w=3u    l=2u     ng=1 as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ 6 um2 gate
xgap_sense_n  enable1    gap_ramp   vss           vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ wide for a fast enable edge into 25 um of gates
xgap_sense_p  enable1    gap_ramp   dvdd          dvdd sg13_lv_pmos w=12u   l=0.13u  ng=2 as=4.08p   ad=2.28p   ps=25.36u   pd=12.76u   $ twice the NMOS
xenable2_n    enable2    enable1    vss           vss  sg13_lv_nmos w=3u    l=0.13u  ng=1 as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ drives the phase 2 gates
xenable2_p    enable2    enable1    dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ twice the NMOS

* ------------------------------------------------------------------- select
xsel_n        sel_n      sel        vss           vss  sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u    $ static, minimum size
xsel_p        sel_n      sel        dvdd          dvdd sg13_lv_pmos w=1u    l=0.13u  ng=1 as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ twice the NMOS

* -------------------------------------------------------------- phase gates
xphase1e_an   phase1e_n  clk        phase1e_mid   vss  sg13_lv_nmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ stacked pair, drives one 9 um driver
xphase1e_bn   phase1e_mid enable1    vss           vss  sg13_lv_nmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ as above
xphase1e_ap   phase1e_n  clk        dvdd          dvdd sg13_lv_pmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ equal to the stacked NMOS
xphase1e_bp   phase1e_n  enable1    dvdd          dvdd sg13_lv_pmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ as above
xphase1_an    phase1_n   late1      phase1_mid    vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ stacked pair, drives the phi1, phi1r and phi1i drivers
xphase1_bn    phase1_mid enable1    vss           vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ as above
xphase1_ap    phase1_n   late1      dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ equal to the stacked NMOS
xphase1_bp    phase1_n   enable1    dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ as above
xphase2e_an   phase2e_n  clk_n      phase2e_mid   vss  sg13_lv_nmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ stacked pair, drives one 9 um driver
xphase2e_bn   phase2e_mid enable2    vss           vss  sg13_lv_nmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ as above
xphase2e_ap   phase2e_n  clk_n      dvdd          dvdd sg13_lv_pmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ equal to the stacked NMOS
xphase2e_bp   phase2e_n  enable2    dvdd          dvdd sg13_lv_pmos w=2u    l=0.13u  ng=1 as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u    $ as above
xphase2_an    phase2_n   late2      phase2_mid    vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ stacked pair, drives the 30 um phi2 driver
xphase2_bn    phase2_mid enable2    vss           vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ as above
xphase2_ap    phase2_n   late2      dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ equal to the stacked NMOS
xphase2_bp    phase2_n   enable2    dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ as above

* ------------------------------------------------------------------ drivers
* Each complement is driven from its own phase, so it follows it by one
* driver delay.
xphi1e_n      phi1e      phase1e_n  vss           vss  sg13_lv_nmos w=3u    l=0.13u  ng=1 as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ 0.09 pF in under 0.3 ns at the slow corners
xphi1e_p      phi1e      phase1e_n  dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ twice the NMOS
xphi1eb_n     phi1eb     phi1e      vss           vss  sg13_lv_nmos w=3u    l=0.13u  ng=1 as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ 0.10 pF, as phi1e
xphi1eb_p     phi1eb     phi1e      dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ twice the NMOS
xphi1_n       phi1       phase1_n   vss           vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ 0.17 pF plus the phi1b driver
xphi1_p       phi1       phase1_n   dvdd          dvdd sg13_lv_pmos w=13u   l=0.13u  ng=2 as=4.42p   ad=2.47p   ps=27.36u   pd=13.76u   $ twice the NMOS
xphi1b_n      phi1b      phi1       vss           vss  sg13_lv_nmos w=8u    l=0.13u  ng=1 as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u   $ 0.28 pF
xphi1b_p      phi1b      phi1       dvdd          dvdd sg13_lv_pmos w=16u   l=0.13u  ng=2 as=5.44p   ad=3.04p   ps=33.36u   pd=16.76u   $ twice the NMOS
xphi1r_an     phi1r      sel        vss           vss  sg13_lv_nmos w=4u    l=0.13u  ng=1 as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ 0.10 pF plus the phi1rb driver
xphi1r_bn     phi1r      phase1_n   vss           vss  sg13_lv_nmos w=4u    l=0.13u  ng=1 as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ as above
xphi1r_ap     phi1r_mid  sel        dvdd          dvdd sg13_lv_pmos w=14u   l=0.13u  ng=2 as=4.76p   ad=2.66p   ps=29.36u   pd=14.76u   $ stacked pair, 3.5 times the NMOS
xphi1r_bp     phi1r      phase1_n   phi1r_mid     dvdd sg13_lv_pmos w=14u   l=0.13u  ng=2 as=4.76p   ad=2.66p   ps=29.36u   pd=14.76u   $ as above
xphi1rb_n     phi1rb     phi1r      vss           vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ 0.20 pF
xphi1rb_p     phi1rb     phi1r      dvdd          dvdd sg13_lv_pmos w=12u   l=0.13u  ng=2 as=4.08p   ad=2.28p   ps=25.36u   pd=12.76u   $ twice the NMOS
xphi1i_an     phi1i      sel_n      vss           vss  sg13_lv_nmos w=4u    l=0.13u  ng=1 as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ as phi1r
xphi1i_bn     phi1i      phase1_n   vss           vss  sg13_lv_nmos w=4u    l=0.13u  ng=1 as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ as above
xphi1i_ap     phi1i_mid  sel_n      dvdd          dvdd sg13_lv_pmos w=14u   l=0.13u  ng=2 as=4.76p   ad=2.66p   ps=29.36u   pd=14.76u   $ stacked pair, 3.5 times the NMOS
xphi1i_bp     phi1i      phase1_n   phi1i_mid     dvdd sg13_lv_pmos w=14u   l=0.13u  ng=2 as=4.76p   ad=2.66p   ps=29.36u   pd=14.76u   $ as above
xphi1ib_n     phi1ib     phi1i      vss           vss  sg13_lv_nmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ as phi1rb
xphi1ib_p     phi1ib     phi1i      dvdd          dvdd sg13_lv_pmos w=12u   l=0.13u  ng=2 as=4.08p   ad=2.28p   ps=25.36u   pd=12.76u   $ twice the NMOS
xphi2e_n      phi2e      phase2e_n  vss           vss  sg13_lv_nmos w=3u    l=0.13u  ng=1 as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ 0.08 pF, as phi1e
xphi2e_p      phi2e      phase2e_n  dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ twice the NMOS
xphi2eb_n     phi2eb     phi2e      vss           vss  sg13_lv_nmos w=3u    l=0.13u  ng=1 as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ 0.08 pF, as phi1e
xphi2eb_p     phi2eb     phi2e      dvdd          dvdd sg13_lv_pmos w=6u    l=0.13u  ng=1 as=2.04p   ad=2.04p   ps=12.68u   pd=12.68u   $ twice the NMOS
xphi2_n       phi2       phase2_n   vss           vss  sg13_lv_nmos w=10u   l=0.13u  ng=1 as=3.4p    ad=3.4p    ps=20.68u   pd=20.68u   $ 0.32 pF plus the phi2b driver
xphi2_p       phi2       phase2_n   dvdd          dvdd sg13_lv_pmos w=20u   l=0.13u  ng=2 as=6.8p    ad=3.8p    ps=41.36u   pd=20.76u   $ twice the NMOS
xphi2b_n      phi2b      phi2       vss           vss  sg13_lv_nmos w=18u   l=0.13u  ng=2 as=6.12p   ad=3.42p   ps=37.36u   pd=18.76u   $ 0.62 pF
xphi2b_p      phi2b      phi2       dvdd          dvdd sg13_lv_pmos w=36u   l=0.13u  ng=4 as=9.54p   ad=6.84p   ps=56.12u   pd=37.52u   $ twice the NMOS

* --------------------------------------------------------------- wire loads
cw_clk_n      clk_n      vss 2f
cw_late1      late1      vss 4f
cw_late2      late2      vss 3f
cw_lead_ramp  lead_ramp  vss 1f
cw_gap_ramp   gap_ramp   vss 1f
cw_enable1    enable1    vss 3f
cw_enable2    enable2    vss 3f
cw_sel_n      sel_n      vss 2f
cw_phase1e_n  phase1e_n  vss 2f
cw_phase1_n   phase1_n   vss 5f
cw_phase2e_n  phase2e_n  vss 2f
cw_phase2_n   phase2_n   vss 4f
.ends clock_phases
