* ----------------------------------------------------------------------------
* clock_phases.sp
* Non-overlapping two-phase clock with early phases
* ----------------------------------------------------------------------------

.subckt clock_phases clk sel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ phi1r phi1rb phi1i phi1ib dvdd vss

* ---------------------------------------------------------------- input buffers
xclkin_n      clk_n         clk           vss        vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ drives phase 2 gate and clock buffer
xclkin_p      clk_n         clk           dvdd       dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ twice the NMOS for equal edges
xclkbuf_n     clk_p         clk_n         vss        vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ drives phase 1 gate
xclkbuf_p     clk_p         clk_n         dvdd       dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ twice the NMOS
xselin_n      sel_n         sel           vss        vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u    pd=1.68u     $ static select, minimum size
xselin_p      sel_n         sel           dvdd       dvdd sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ twice the NMOS
xselbuf_n     sel_p         sel_n         vss        vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u    pd=1.68u     $ static select, minimum size
xselbuf_p     sel_p         sel_n         dvdd       dvdd sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ twice the NMOS

* ---------------------------------------------------------------- phase gates
* A phase starts one delay after the other phase's early copy ends, and
* only once its late copy has ended too.
xph1a_n       phase1_n      clk_p         ph1_ab     vss  sg13_lv_nmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ three in series, about 40 fF of gate load
xph1b_n       ph1_ab        hold2_n       ph1_bc     vss  sg13_lv_nmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above
xph1c_n       ph1_bc        phase2_late_n vss        vss  sg13_lv_nmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above
xph1a_p       phase1_n      clk_p         dvdd       dvdd sg13_lv_pmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ one alone pulls up
xph1b_p       phase1_n      hold2_n       dvdd       dvdd sg13_lv_pmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above
xph1c_p       phase1_n      phase2_late_n dvdd       dvdd sg13_lv_pmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above
xph2a_n       phase2_n      clk_n         ph2_ab     vss  sg13_lv_nmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ three in series, about 75 fF of gate load
xph2b_n       ph2_ab        hold1_n       ph2_bc     vss  sg13_lv_nmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above
xph2c_n       ph2_bc        phase1_late_n vss        vss  sg13_lv_nmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above
xph2a_p       phase2_n      clk_n         dvdd       dvdd sg13_lv_pmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ one alone pulls up
xph2b_p       phase2_n      hold1_n       dvdd       dvdd sg13_lv_pmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above
xph2c_p       phase2_n      phase1_late_n dvdd       dvdd sg13_lv_pmos w=9u    l=0.13u ng=1 as=3.06p  ad=3.06p  ps=18.68u   pd=18.68u    $ as above

* ---------------------------------------------------------------- early lead
* The late phase ends 0.33 to 0.51 ns after the early one.
xlead1_r  phase1_n lead1 vss rppd w=0.5u l=7u b=0  $ 3.7 kOhm with the gate cap below
xlead2_r  phase2_n lead2 vss rppd w=0.5u l=7u b=0  $ as above
xlead1_c      dvdd          lead1         dvdd       dvdd sg13_lv_pmos w=2.5u  l=2u    ng=1 as=0.85p  ad=0.85p  ps=5.68u    pd=5.68u     $ 5 um2 gate cap, lead delay
xlead1a_n     lead1_out     lead1         vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ small load on the slow node
xlead1a_p     lead1_out     lead1         dvdd       dvdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ twice the NMOS
xlead1b_n     phase1_late_n lead1_out     vss        vss  sg13_lv_nmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u    pd=6.68u     $ drives three late gates and a phase gate
xlead1b_p     phase1_late_n lead1_out     dvdd       dvdd sg13_lv_pmos w=6u    l=0.13u ng=1 as=2.04p  ad=2.04p  ps=12.68u   pd=12.68u    $ twice the NMOS
xlead2_c      dvdd          lead2         dvdd       dvdd sg13_lv_pmos w=2.5u  l=2u    ng=1 as=0.85p  ad=0.85p  ps=5.68u    pd=5.68u     $ 5 um2 gate cap, lead delay
xlead2a_n     lead2_out     lead2         vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ small load on the slow node
xlead2a_p     lead2_out     lead2         dvdd       dvdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ twice the NMOS
xlead2b_n     phase2_late_n lead2_out     vss        vss  sg13_lv_nmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u    pd=6.68u     $ drives a late gate and a phase gate
xlead2b_p     phase2_late_n lead2_out     dvdd       dvdd sg13_lv_pmos w=6u    l=0.13u ng=1 as=2.04p  ad=2.04p  ps=12.68u   pd=12.68u    $ twice the NMOS

* ---------------------------------------------------------------- non-overlap delay
* From the end of the early phase to the start of the other phase, 1.5 to
* 1.9 ns, so the late phase ends 1.07 to 1.31 ns before it. The capacitor
* is an NMOS gate because its threshold moves against the gate delays
* over the corners. An rppd with a MIM capacitor varied too much.
xgap1_r   phase1_n gap1 vss rppd w=0.5u l=19.5u b=0  $ 10 kOhm with the gate cap below
xgap2_r   phase2_n gap2 vss rppd w=0.5u l=19.5u b=0  $ as above
xgap1_c       vss           gap1          vss        vss  sg13_lv_nmos w=4u    l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ 16 um2 gate cap, non-overlap delay
xgap1a_n      gap1_out      gap1          vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ small load on the slow node
xgap1a_p      gap1_out      gap1          dvdd       dvdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ twice the NMOS
xgap1b_n      hold1_n       gap1_out      vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ drives one phase gate input
xgap1b_p      hold1_n       gap1_out      dvdd       dvdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ twice the NMOS
xgap2_c       vss           gap2          vss        vss  sg13_lv_nmos w=4u    l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ 16 um2 gate cap, non-overlap delay
xgap2a_n      gap2_out      gap2          vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ small load on the slow node
xgap2a_p      gap2_out      gap2          dvdd       dvdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ twice the NMOS
xgap2b_n      hold2_n       gap2_out      vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ drives one phase gate input
xgap2b_p      hold2_n       gap2_out      dvdd       dvdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ twice the NMOS

* ---------------------------------------------------------------- phase drivers
* Each phase gate is an AOI21, out = not (A and B or C), so that all six
* have the same pull-up and pull-down paths. The complement is driven
* through an always-on pass gate in place of the pre-driver, which keeps
* each complement within a few tens of ps of its phase.

* phi1e: phase1_n alone, with B held on so the gate matches the late ones
xphi1e_a_n    gate_phi1e    phase1_n      phi1e_ab   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ drives its pass gate and final stage, fanout about 4
xphi1e_b_n    phi1e_ab      dvdd          vss        vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ in series with A
xphi1e_c_n    gate_phi1e    vss           vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ half of the series pair
xphi1e_a_p    gate_phi1e    phase1_n      phi1e_c    dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ in series with C
xphi1e_b_p    gate_phi1e    dvdd          phi1e_c    dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ as A
xphi1e_c_p    phi1e_c       vss           dvdd       dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ as A
xphi1e_pre_n  pre_phi1e     gate_phi1e    vss        vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u    pd=2.28u     $ a quarter of the final stage
xphi1e_pre_p  pre_phi1e     gate_phi1e    dvdd       dvdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ twice the NMOS
xphi1e_out_n  phi1e         pre_phi1e     vss        vss  sg13_lv_nmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ 0.10 pF in under 0.25 ns at the slow corners
xphi1e_out_p  phi1e         pre_phi1e     dvdd       dvdd sg13_lv_pmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ twice the NMOS
xphi1e_pass_n gate_phi1e    dvdd          pass_phi1e vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u    pd=2.28u     $ delay of the pre-driver
xphi1e_pass_p gate_phi1e    vss           pass_phi1e dvdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ twice the NMOS
xphi1eb_out_n phi1eb        pass_phi1e    vss        vss  sg13_lv_nmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ 0.10 pF in under 0.25 ns at the slow corners
xphi1eb_out_p phi1eb        pass_phi1e    dvdd       dvdd sg13_lv_pmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ twice the NMOS

* phi1: phase1_n and its late copy, with C held off
xphi1_a_n     gate_phi1     phase1_n      phi1_ab    vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u   pd=10.68u    $ drives its pass gate and final stage, fanout about 4
xphi1_b_n     phi1_ab       phase1_late_n vss        vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u   pd=10.68u    $ in series with A
xphi1_c_n     gate_phi1     vss           vss        vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u    pd=5.68u     $ half of the series pair
xphi1_a_p     gate_phi1     phase1_n      phi1_c     dvdd sg13_lv_pmos w=10u   l=0.13u ng=1 as=3.4p   ad=3.4p   ps=20.68u   pd=20.68u    $ in series with C
xphi1_b_p     gate_phi1     phase1_late_n phi1_c     dvdd sg13_lv_pmos w=10u   l=0.13u ng=1 as=3.4p   ad=3.4p   ps=20.68u   pd=20.68u    $ as A
xphi1_c_p     phi1_c        vss           dvdd       dvdd sg13_lv_pmos w=10u   l=0.13u ng=1 as=3.4p   ad=3.4p   ps=20.68u   pd=20.68u    $ as A
xphi1_pre_n   pre_phi1      gate_phi1     vss        vss  sg13_lv_nmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u    pd=3.48u     $ a quarter of the final stage
xphi1_pre_p   pre_phi1      gate_phi1     dvdd       dvdd sg13_lv_pmos w=2.8u  l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u    pd=6.28u     $ twice the NMOS
xphi1_out_n   phi1          pre_phi1      vss        vss  sg13_lv_nmos w=5.4u  l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u   pd=11.48u    $ 0.17 pF in under 0.25 ns at the slow corners
xphi1_out_p   phi1          pre_phi1      dvdd       dvdd sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.672p ad=2.052p ps=22.96u   pd=11.56u    $ twice the NMOS
xphi1_pass_n  gate_phi1     dvdd          pass_phi1  vss  sg13_lv_nmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u    pd=5.08u     $ delay of the pre-driver
xphi1_pass_p  gate_phi1     vss           pass_phi1  dvdd sg13_lv_pmos w=4.4u  l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u    pd=9.48u     $ twice the NMOS
xphi1b_out_n  phi1b         pass_phi1     vss        vss  sg13_lv_nmos w=8.6u  l=0.13u ng=1 as=2.924p ad=2.924p ps=17.88u   pd=17.88u    $ 0.27 pF in under 0.25 ns at the slow corners
xphi1b_out_p  phi1b         pass_phi1     dvdd       dvdd sg13_lv_pmos w=17.2u l=0.13u ng=2 as=5.848p ad=3.268p ps=35.76u   pd=17.96u    $ twice the NMOS

* phi1r: as phi1, enabled by sel low
xphi1r_a_n    gate_phi1r    phase1_n      phi1r_ab   vss  sg13_lv_nmos w=3.6u  l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u    pd=7.88u     $ drives its pass gate and final stage, fanout about 4
xphi1r_b_n    phi1r_ab      phase1_late_n vss        vss  sg13_lv_nmos w=3.6u  l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u    pd=7.88u     $ in series with A
xphi1r_c_n    gate_phi1r    sel_p         vss        vss  sg13_lv_nmos w=1.8u  l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u    pd=4.28u     $ half of the series pair
xphi1r_a_p    gate_phi1r    phase1_n      phi1r_c    dvdd sg13_lv_pmos w=7.2u  l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u   pd=15.08u    $ in series with C
xphi1r_b_p    gate_phi1r    phase1_late_n phi1r_c    dvdd sg13_lv_pmos w=7.2u  l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u   pd=15.08u    $ as A
xphi1r_c_p    phi1r_c       sel_p         dvdd       dvdd sg13_lv_pmos w=7.2u  l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u   pd=15.08u    $ as A
xphi1r_pre_n  pre_phi1r     gate_phi1r    vss        vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u    pd=2.28u     $ a quarter of the final stage
xphi1r_pre_p  pre_phi1r     gate_phi1r    dvdd       dvdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ twice the NMOS
xphi1r_out_n  phi1r         pre_phi1r     vss        vss  sg13_lv_nmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ 0.10 pF in under 0.25 ns at the slow corners
xphi1r_out_p  phi1r         pre_phi1r     dvdd       dvdd sg13_lv_pmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ twice the NMOS
xphi1r_pass_n gate_phi1r    dvdd          pass_phi1r vss  sg13_lv_nmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ delay of the pre-driver
xphi1r_pass_p gate_phi1r    vss           pass_phi1r dvdd sg13_lv_pmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ twice the NMOS
xphi1rb_out_n phi1rb        pass_phi1r    vss        vss  sg13_lv_nmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ 0.20 pF in under 0.25 ns at the slow corners
xphi1rb_out_p phi1rb        pass_phi1r    dvdd       dvdd sg13_lv_pmos w=12.8u l=0.13u ng=2 as=4.352p ad=2.432p ps=26.96u   pd=13.56u    $ twice the NMOS

* phi1i: as phi1, enabled by sel high
xphi1i_a_n    gate_phi1i    phase1_n      phi1i_ab   vss  sg13_lv_nmos w=3.6u  l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u    pd=7.88u     $ drives its pass gate and final stage, fanout about 4
xphi1i_b_n    phi1i_ab      phase1_late_n vss        vss  sg13_lv_nmos w=3.6u  l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u    pd=7.88u     $ in series with A
xphi1i_c_n    gate_phi1i    sel_n         vss        vss  sg13_lv_nmos w=1.8u  l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u    pd=4.28u     $ half of the series pair
xphi1i_a_p    gate_phi1i    phase1_n      phi1i_c    dvdd sg13_lv_pmos w=7.2u  l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u   pd=15.08u    $ in series with C
xphi1i_b_p    gate_phi1i    phase1_late_n phi1i_c    dvdd sg13_lv_pmos w=7.2u  l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u   pd=15.08u    $ as A
xphi1i_c_p    phi1i_c       sel_n         dvdd       dvdd sg13_lv_pmos w=7.2u  l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u   pd=15.08u    $ as A
xphi1i_pre_n  pre_phi1i     gate_phi1i    vss        vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u    pd=2.28u     $ a quarter of the final stage
xphi1i_pre_p  pre_phi1i     gate_phi1i    dvdd       dvdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ twice the NMOS
xphi1i_out_n  phi1i         pre_phi1i     vss        vss  sg13_lv_nmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ 0.10 pF in under 0.25 ns at the slow corners
xphi1i_out_p  phi1i         pre_phi1i     dvdd       dvdd sg13_lv_pmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ twice the NMOS
xphi1i_pass_n gate_phi1i    dvdd          pass_phi1i vss  sg13_lv_nmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ delay of the pre-driver
xphi1i_pass_p gate_phi1i    vss           pass_phi1i dvdd sg13_lv_pmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ twice the NMOS
xphi1ib_out_n phi1ib        pass_phi1i    vss        vss  sg13_lv_nmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ 0.20 pF in under 0.25 ns at the slow corners
xphi1ib_out_p phi1ib        pass_phi1i    dvdd       dvdd sg13_lv_pmos w=12.8u l=0.13u ng=2 as=4.352p ad=2.432p ps=26.96u   pd=13.56u    $ twice the NMOS

* phi2e: phase2_n alone, with B held on so the gate matches the late ones
xphi2e_a_n    gate_phi2e    phase2_n      phi2e_ab   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ drives its pass gate and final stage, fanout about 4
xphi2e_b_n    phi2e_ab      dvdd          vss        vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u    pd=4.68u     $ in series with A
xphi2e_c_n    gate_phi2e    vss           vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u    pd=2.68u     $ half of the series pair
xphi2e_a_p    gate_phi2e    phase2_n      phi2e_c    dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ in series with C
xphi2e_b_p    gate_phi2e    dvdd          phi2e_c    dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ as A
xphi2e_c_p    phi2e_c       vss           dvdd       dvdd sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u    pd=8.68u     $ as A
xphi2e_pre_n  pre_phi2e     gate_phi2e    vss        vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u    pd=2.28u     $ a quarter of the final stage
xphi2e_pre_p  pre_phi2e     gate_phi2e    dvdd       dvdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ twice the NMOS
xphi2e_out_n  phi2e         pre_phi2e     vss        vss  sg13_lv_nmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ 0.10 pF in under 0.25 ns at the slow corners
xphi2e_out_p  phi2e         pre_phi2e     dvdd       dvdd sg13_lv_pmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ twice the NMOS
xphi2e_pass_n gate_phi2e    dvdd          pass_phi2e vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u    pd=2.28u     $ delay of the pre-driver
xphi2e_pass_p gate_phi2e    vss           pass_phi2e dvdd sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u    pd=3.88u     $ twice the NMOS
xphi2eb_out_n phi2eb        pass_phi2e    vss        vss  sg13_lv_nmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u    pd=7.08u     $ 0.10 pF in under 0.25 ns at the slow corners
xphi2eb_out_p phi2eb        pass_phi2e    dvdd       dvdd sg13_lv_pmos w=6.4u  l=0.13u ng=1 as=2.176p ad=2.176p ps=13.48u   pd=13.48u    $ twice the NMOS

* phi2: phase2_n and its late copy, with C held off
xphi2_a_n     gate_phi2     phase2_n      phi2_ab    vss  sg13_lv_nmos w=11.2u l=0.13u ng=2 as=3.808p ad=2.128p ps=23.76u   pd=11.96u    $ drives its pass gate and final stage, fanout about 4
xphi2_b_n     phi2_ab       phase2_late_n vss        vss  sg13_lv_nmos w=11.2u l=0.13u ng=2 as=3.808p ad=2.128p ps=23.76u   pd=11.96u    $ in series with A
xphi2_c_n     gate_phi2     vss           vss        vss  sg13_lv_nmos w=5.6u  l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u   pd=11.88u    $ half of the series pair
xphi2_a_p     gate_phi2     phase2_n      phi2_c     dvdd sg13_lv_pmos w=22.4u l=0.13u ng=3 as=5.376p ad=5.376p ps=31.3067u pd=31.3067u  $ in series with C
xphi2_b_p     gate_phi2     phase2_late_n phi2_c     dvdd sg13_lv_pmos w=22.4u l=0.13u ng=3 as=5.376p ad=5.376p ps=31.3067u pd=31.3067u  $ as A
xphi2_c_p     phi2_c        vss           dvdd       dvdd sg13_lv_pmos w=22.4u l=0.13u ng=3 as=5.376p ad=5.376p ps=31.3067u pd=31.3067u  $ as A
xphi2_pre_n   pre_phi2      gate_phi2     vss        vss  sg13_lv_nmos w=2.6u  l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u    pd=5.88u     $ a quarter of the final stage
xphi2_pre_p   pre_phi2      gate_phi2     dvdd       dvdd sg13_lv_pmos w=5.2u  l=0.13u ng=1 as=1.768p ad=1.768p ps=11.08u   pd=11.08u    $ twice the NMOS
xphi2_out_n   phi2          pre_phi2      vss        vss  sg13_lv_nmos w=10.4u l=0.13u ng=2 as=3.536p ad=1.976p ps=22.16u   pd=11.16u    $ 0.32 pF in under 0.25 ns at the slow corners
xphi2_out_p   phi2          pre_phi2      dvdd       dvdd sg13_lv_pmos w=20.8u l=0.13u ng=3 as=4.992p ad=4.992p ps=29.1733u pd=29.1733u  $ twice the NMOS
xphi2_pass_n  gate_phi2     dvdd          pass_phi2  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u   pd=10.68u    $ delay of the pre-driver
xphi2_pass_p  gate_phi2     vss           pass_phi2  dvdd sg13_lv_pmos w=10u   l=0.13u ng=1 as=3.4p   ad=3.4p   ps=20.68u   pd=20.68u    $ twice the NMOS
xphi2b_out_n  phi2b         pass_phi2     vss        vss  sg13_lv_nmos w=20u   l=0.13u ng=2 as=6.8p   ad=3.8p   ps=41.36u   pd=20.76u    $ 0.62 pF in under 0.25 ns at the slow corners
xphi2b_out_p  phi2b         pass_phi2     dvdd       dvdd sg13_lv_pmos w=40u   l=0.13u ng=4 as=10.6p  ad=7.6p   ps=62.12u   pd=41.52u    $ twice the NMOS

* ---------------------------------------------------------------- wire loads
cw_clk_n        clk_n          vss 3f
cw_clk_p        clk_p          vss 3f
cw_phase1_n     phase1_n       vss 8f
cw_phase2_n     phase2_n       vss 8f
cw_phase1_late  phase1_late_n  vss 5f
cw_phase2_late  phase2_late_n  vss 5f
cw_hold1        hold1_n        vss 2f
cw_hold2        hold2_n        vss 2f
cw_lead1        lead1          vss 1f
cw_lead2        lead2          vss 1f
cw_gap1         gap1           vss 1f
cw_gap2         gap2           vss 1f
cw_gate_phi1e   gate_phi1e     vss 3f
cw_gate_phi1    gate_phi1      vss 3f
cw_gate_phi1r   gate_phi1r     vss 3f
cw_gate_phi1i   gate_phi1i     vss 3f
cw_gate_phi2e   gate_phi2e     vss 3f
cw_gate_phi2    gate_phi2      vss 3f
cw_pass_phi1e   pass_phi1e     vss 2f
cw_pass_phi1    pass_phi1      vss 2f
cw_pass_phi1r   pass_phi1r     vss 2f
cw_pass_phi1i   pass_phi1i     vss 2f
cw_pass_phi2e   pass_phi2e     vss 2f
cw_pass_phi2    pass_phi2      vss 2f
cw_pre_phi1e    pre_phi1e      vss 2f
cw_pre_phi1     pre_phi1       vss 2f
cw_pre_phi1r    pre_phi1r      vss 2f
cw_pre_phi1i    pre_phi1i      vss 2f
cw_pre_phi2e    pre_phi2e      vss 2f
cw_pre_phi2     pre_phi2       vss 2f
.ends clock_phases
