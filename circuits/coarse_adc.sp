* ----------------------------------------------------------------------------
* coarse_adc.sp
* Two-comparator 1.5-bit coarse ADC with one-hot encoder
* ----------------------------------------------------------------------------

.subckt coarse_adc inp inn vrefp vrefn vcm vbn_cmp phi1 phi1b phi1e phi1eb
+ phi2 phi2b phi2e phi2eb up upb mid midb dn dnb dec_up dec_dn avdd dvdd vss

* ---------------------------------------------------------------- input sampling
* The plates track inp and inn in phi1 and are shorted together in phi2,
* which steps each summing node by its share of the held input.
xsample_p  inp       sample_p  phi1 phi1b dvdd vss tgate_small
xsample_n  inn       sample_n  phi1 phi1b dvdd vss tgate_small
xshort1    sample_p  sample_n  phi2 phi2b dvdd vss tgate_small
xshort2    sample_p  sample_n  phi2 phi2b dvdd vss tgate_small
xshort3    sample_p  sample_n  phi2 phi2b dvdd vss tgate_small

* ---------------------------------------------------------------- threshold plates
* Both sit at vcm in phi1 and step to vrefp and vrefn in phi2. Through one
* unit against four input units this sets the thresholds at
* +-(vrefp - vrefn)/4.
xhigh_cm   ref_high  vcm       phi1 phi1b dvdd vss tgate_small
xhigh_ref  ref_high  vrefp     phi2 phi2b dvdd vss tgate_small
xlow_cm    ref_low   vcm       phi1 phi1b dvdd vss tgate_small
xlow_ref   ref_low   vrefn     phi2 phi2b dvdd vss tgate_small

* ---------------------------------------------------------------- summing node reset
* Released on phi1e, the edge on which the S/H samples, so the charge
* injected here does not depend on the input.
xreset_up_p  sum_up_p  vrefn  phi1e phi1eb dvdd vss tgate_small
xreset_up_n  sum_up_n  vrefn  phi1e phi1eb dvdd vss tgate_small
xreset_dn_p  sum_dn_p  vrefn  phi1e phi1eb dvdd vss tgate_small
xreset_dn_n  sum_dn_n  vrefn  phi1e phi1eb dvdd vss tgate_small

* ---------------------------------------------------------------- capacitors
* Unit 2.2 x 2.2 um (7.6 fF), top plates on the summing nodes.
xcin_up_p1  sum_up_p  sample_p  cap_cmim w=2.2u l=2.2u
xcin_up_p2  sum_up_p  sample_p  cap_cmim w=2.2u l=2.2u
xcin_up_p3  sum_up_p  sample_p  cap_cmim w=2.2u l=2.2u
xcin_up_p4  sum_up_p  sample_p  cap_cmim w=2.2u l=2.2u
xcref_up_p  sum_up_p  ref_high  cap_cmim w=2.2u l=2.2u
xcin_up_n1  sum_up_n  sample_n  cap_cmim w=2.2u l=2.2u
xcin_up_n2  sum_up_n  sample_n  cap_cmim w=2.2u l=2.2u
xcin_up_n3  sum_up_n  sample_n  cap_cmim w=2.2u l=2.2u
xcin_up_n4  sum_up_n  sample_n  cap_cmim w=2.2u l=2.2u
xcref_up_n  sum_up_n  ref_low   cap_cmim w=2.2u l=2.2u
xcin_dn_p1  sum_dn_p  sample_p  cap_cmim w=2.2u l=2.2u
xcin_dn_p2  sum_dn_p  sample_p  cap_cmim w=2.2u l=2.2u
xcin_dn_p3  sum_dn_p  sample_p  cap_cmim w=2.2u l=2.2u
xcin_dn_p4  sum_dn_p  sample_p  cap_cmim w=2.2u l=2.2u
xcref_dn_p  sum_dn_p  ref_low   cap_cmim w=2.2u l=2.2u
xcin_dn_n1  sum_dn_n  sample_n  cap_cmim w=2.2u l=2.2u
xcin_dn_n2  sum_dn_n  sample_n  cap_cmim w=2.2u l=2.2u
xcin_dn_n3  sum_dn_n  sample_n  cap_cmim w=2.2u l=2.2u
xcin_dn_n4  sum_dn_n  sample_n  cap_cmim w=2.2u l=2.2u
xcref_dn_n  sum_dn_n  ref_high  cap_cmim w=2.2u l=2.2u

* ---------------------------------------------------------------- comparators
* The up comparator decides inp - inn > +Vref/4, the down one < -Vref/4.
xcmp_up  sum_up_n  sum_up_p  up_q  up_qb  strobe_n  phi1e  phi1eb  vrefn  vbn_cmp  avdd  dvdd  vss  comparator
xcmp_dn  sum_dn_p  sum_dn_n  dn_q  dn_qb  strobe_n  phi1e  phi1eb  vrefn  vbn_cmp  avdd  dvdd  vss  comparator

* ---------------------------------------------------------------- strobe
* The latches fire about 2 ns into phi2, once the summing nodes and the
* preamplifiers have settled, and are reset as soon as phi2 ends.
xstrobe_a_n   strobe_a     phi2      vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the delay resistor
xstrobe_a_p   strobe_a     phi2      dvdd         dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ twice the NMOS
xstrobe_r  strobe_a  strobe_rc  vss  rppd w=0.5u l=20u b=0  $ 10 kOhm with the gate cap below
xstrobe_c     vss          strobe_rc vss          vss  sg13_lv_nmos w=4u   l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 16 um2 gate cap, strobe delay
xstrobe_b_n   phi2_late    strobe_rc vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ small load on the slow node
xstrobe_b_p   phi2_late    strobe_rc dvdd         dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ twice the NMOS
xstrobe_na_n  strobe_n     phi2      strobe_ab    vss  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ two in series, 30 fF of latch gates
xstrobe_nb_n  strobe_ab    phi2_late vss          vss  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ as above
xstrobe_na_p  strobe_n     phi2      dvdd         dvdd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ one alone pulls up
xstrobe_nb_p  strobe_n     phi2_late dvdd         dvdd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ as above

* ---------------------------------------------------------------- decisions
* dec_up = up and not down, dec_dn = down and not up, so the two are never
* high together even if both comparators trip.
xdec_up_a_n   dec_up_i     up_qb     vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ NOR, small internal load
xdec_up_b_n   dec_up_i     dn_q      vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xdec_up_a_p   dec_up_s     up_qb     dvdd         dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ two in series, 4x the NMOS
xdec_up_b_p   dec_up_i     dn_q      dec_up_s     dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ as above
xdec_dn_a_n   dec_dn_i     dn_qb     vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ NOR, small internal load
xdec_dn_b_n   dec_dn_i     up_q      vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xdec_dn_a_p   dec_dn_s     dn_qb     dvdd         dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ two in series, 4x the NMOS
xdec_dn_b_p   dec_dn_i     up_q      dec_dn_s     dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ as above
xdec_up_inv_n dec_up_n     dec_up_i  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the select gates
xdec_up_inv_p dec_up_n     dec_up_i  dvdd         dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ twice the NMOS
xdec_dn_inv_n dec_dn_n     dec_dn_i  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the select gates
xdec_dn_inv_p dec_dn_n     dec_dn_i  dvdd         dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ twice the NMOS
xdec_up_out_n dec_up       dec_up_n  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ output to the logic
xdec_up_out_p dec_up       dec_up_n  dvdd         dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ twice the NMOS
xdec_dn_out_n dec_dn       dec_dn_n  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ output to the logic
xdec_dn_out_p dec_dn       dec_dn_n  dvdd         dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ twice the NMOS

* ---------------------------------------------------------------- reference selects
* Each select and its complement are gated by phi1 and phi1b in one gate
* and buffered by one inverter. mid is high only when neither outer
* decision is, which makes the three selects one-hot by construction.

xupb_gate_n1  upb_pre      phi1      upb_gate_s1  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the up buffer, two in series
xupb_gate_n2  upb_gate_s1  dec_up_i  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ in series
xupb_gate_p1  upb_pre      phi1      dvdd         dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ one alone pulls up
xupb_gate_p2  upb_pre      dec_up_i  dvdd         dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xup_out_n     up           upb_pre   vss          vss  sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u  pd=3.88u   $ 0.05 pF in under 0.3 ns when slow
xup_out_p     up           upb_pre   dvdd         dvdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u  pd=7.08u   $ twice the NMOS
xup_gate_n1   up_pre       phi1b     vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the upb buffer
xup_gate_n2   up_pre       dec_up_n  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xup_gate_p1   up_gate_s1   phi1b     dvdd         dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ two in series, 4x the NMOS
xup_gate_p2   up_pre       dec_up_n  up_gate_s1   dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ in series
xupb_out_n    upb          up_pre    vss          vss  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 0.12 pF in under 0.3 ns when slow
xupb_out_p    upb          up_pre    dvdd         dvdd sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ twice the NMOS

xdnb_gate_n1  dnb_pre      phi1      dnb_gate_s1  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the dn buffer, two in series
xdnb_gate_n2  dnb_gate_s1  dec_dn_i  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ in series
xdnb_gate_p1  dnb_pre      phi1      dvdd         dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ one alone pulls up
xdnb_gate_p2  dnb_pre      dec_dn_i  dvdd         dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xdn_out_n     dn           dnb_pre   vss          vss  sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u  pd=3.88u   $ 0.05 pF in under 0.3 ns when slow
xdn_out_p     dn           dnb_pre   dvdd         dvdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u  pd=7.08u   $ twice the NMOS
xdn_gate_n1   dn_pre       phi1b     vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the dnb buffer
xdn_gate_n2   dn_pre       dec_dn_n  vss          vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xdn_gate_p1   dn_gate_s1   phi1b     dvdd         dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ two in series, 4x the NMOS
xdn_gate_p2   dn_pre       dec_dn_n  dn_gate_s1   dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ in series
xdnb_out_n    dnb          dn_pre    vss          vss  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 0.12 pF in under 0.3 ns when slow
xdnb_out_p    dnb          dn_pre    dvdd         dvdd sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ twice the NMOS

xmidb_gate_n1 midb_pre     phi1      midb_gate_s1 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ drives the mid buffer, three in series
xmidb_gate_n2 midb_gate_s1 dec_up_n  midb_gate_s2 vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ in series
xmidb_gate_n3 midb_gate_s2 dec_dn_n  vss          vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ in series
xmidb_gate_p1 midb_pre     phi1      dvdd         dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ one alone pulls up
xmidb_gate_p2 midb_pre     dec_up_n  dvdd         dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xmidb_gate_p3 midb_pre     dec_dn_n  dvdd         dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xmid_out_n    mid          midb_pre  vss          vss  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 0.12 pF in under 0.3 ns when slow
xmid_out_p    mid          midb_pre  dvdd         dvdd sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ twice the NMOS
xmid_gate_n1  mid_pre      phi1b     vss          vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ drives the midb buffer
xmid_gate_n2  mid_pre      dec_up_i  vss          vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ as above
xmid_gate_n3  mid_pre      dec_dn_i  vss          vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ as above
xmid_gate_p1  mid_gate_s1  phi1b     dvdd         dvdd sg13_lv_pmos w=6u   l=0.13u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  $ three in series, 4x the NMOS
xmid_gate_p2  mid_gate_s2  dec_up_i  mid_gate_s1  dvdd sg13_lv_pmos w=6u   l=0.13u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  $ in series
xmid_gate_p3  mid_pre      dec_dn_i  mid_gate_s2  dvdd sg13_lv_pmos w=6u   l=0.13u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  $ in series
xmidb_out_n   midb         mid_pre   vss          vss  sg13_lv_nmos w=7u   l=0.13u ng=1 as=2.38p  ad=2.38p  ps=14.68u pd=14.68u  $ 0.22 pF in under 0.3 ns when slow
xmidb_out_p   midb         mid_pre   dvdd         dvdd sg13_lv_pmos w=14u  l=0.13u ng=2 as=4.76p  ad=2.66p  ps=29.36u pd=14.76u  $ twice the NMOS

* ---------------------------------------------------------------- wire loads
cw_sample_p   sample_p   vss 3f
cw_sample_n   sample_n   vss 3f
cw_ref_high   ref_high   vss 3f
cw_ref_low    ref_low    vss 3f
cw_sum_up_p   sum_up_p   vss 2f
cw_sum_up_n   sum_up_n   vss 2f
cw_sum_dn_p   sum_dn_p   vss 2f
cw_sum_dn_n   sum_dn_n   vss 2f
cw_strobe_n   strobe_n   vss 3f
cw_dec_up_i   dec_up_i   vss 2f
cw_dec_dn_i   dec_dn_i   vss 2f
cw_dec_up_n   dec_up_n   vss 2f
cw_dec_dn_n   dec_dn_n   vss 2f
.ends coarse_adc
