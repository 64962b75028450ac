* ----------------------------------------------------------------------------
* comparator.sp
* Preamplifier, regenerative latch and SR latch
* ----------------------------------------------------------------------------

* outp is high after a decision with inp above inn. The preamplifier output
* is coupled to the latch through capacitors that are reset to latch_bias
* while store is high, which stores the preamplifier offset. The latch
* evaluates while strobe_n is low and is reset while it is high, when the
* SR latch holds the last decision. The input pair is meant to sit near
* 0.35 V, which keeps its tail in saturation at 1.08 V.

.subckt comparator inp inn outp outn strobe_n store store_n latch_bias vbn_cmp
+ avdd dvdd vss

* ---------------------------------------------------------------- bias
xbias_n     bias_p  vbn_cmp  vss     vss  sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ copy of the 10 uA reference diode
xbias_p     bias_p  bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ diode for the tail, low overdrive
xtail1      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ 10 uA unit of the 40 uA tail
xtail2      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ second unit
xtail3      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ third unit
xtail4      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ fourth unit

* ---------------------------------------------------------------- preamplifier
* Its offset is stored, so the devices are small to load the summing
* nodes and the outputs lightly.
xin_p       pre_n   inp      tail    tail sg13_lv_pmos w=8u   l=0.2u  ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ 12 fF of gate on the summing node
xin_n       pre_p   inn      tail    tail sg13_lv_pmos w=8u   l=0.2u  ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ matched to xin_p
xload_p     pre_n   pre_n    vss     vss  sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ diode load
xload_n     pre_p   pre_p    vss     vss  sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ matched to xload_p
xcross_p    pre_n   pre_p    vss     vss  sg13_lv_nmos w=1.6u l=0.3u  ng=1 as=0.544p ad=0.544p ps=3.88u  pd=3.88u   $ 0.8 of the diode, gain about 5
xcross_n    pre_p   pre_n    vss     vss  sg13_lv_nmos w=1.6u l=0.3u  ng=1 as=0.544p ad=0.544p ps=3.88u  pd=3.88u   $ matched to xcross_p

* ---------------------------------------------------------------- offset storage
xcouple_p  pre_p  latch_p  cap_cmim w=7u l=7u  $ 75 fF, 0.7 of the signal reaches the latch
xcouple_n  pre_n  latch_n  cap_cmim w=7u l=7u  $ matched to xcouple_p
xstore_p   latch_p  latch_bias  store store_n dvdd vss tgate_small
xstore_n   latch_n  latch_bias  store store_n dvdd vss tgate_small

* ---------------------------------------------------------------- latch
xlatch_tail ltail   strobe_n dvdd    dvdd sg13_lv_pmos w=12u  l=0.13u ng=2 as=4.08p  ad=2.28p  ps=25.36u pd=12.76u  $ tail switch, regeneration current
xlatch_in_p drain_a latch_n  ltail   dvdd sg13_lv_pmos w=12u  l=0.4u  ng=2 as=4.08p  ad=2.28p  ps=25.36u pd=12.76u  $ 4.8 um2 input pair for low offset
xlatch_in_n drain_b latch_p  ltail   dvdd sg13_lv_pmos w=12u  l=0.4u  ng=2 as=4.08p  ad=2.28p  ps=25.36u pd=12.76u  $ matched to xlatch_in_p
xregen_pa   latch_a latch_b  drain_a dvdd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ cross-coupled PMOS
xregen_pb   latch_b latch_a  drain_b dvdd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ matched to xregen_pa
xregen_na   latch_a latch_b  vss     vss  sg13_lv_nmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ cross-coupled NMOS
xregen_nb   latch_b latch_a  vss     vss  sg13_lv_nmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ matched to xregen_na
xreset_a    latch_a strobe_n vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ resets to low, minimum size
xreset_b    latch_b strobe_n vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ as above
xreset_da   drain_a strobe_n vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ clears the inner node, minimum size
xreset_db   drain_b strobe_n vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ as above

* ---------------------------------------------------------------- SR latch
* NOR pair; both inputs low during reset holds the decision.
xsr_p_a_n   outp    latch_b  vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the encoder gates
xsr_p_b_n   outp    outn     vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xsr_p_a_p   sr_p    latch_b  dvdd    dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ two in series, 4x the NMOS
xsr_p_b_p   outp    outn     sr_p    dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ as above
xsr_n_a_n   outn    latch_a  vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives the encoder gates
xsr_n_b_n   outn    outp     vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ as above
xsr_n_a_p   sr_n    latch_a  dvdd    dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ two in series, 4x the NMOS
xsr_n_b_p   outn    outp     sr_n    dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ as above

* ---------------------------------------------------------------- wire loads
cw_tail     tail     vss 2f
cw_pre_p    pre_p    vss 2f
cw_pre_n    pre_n    vss 2f
cw_latch_p  latch_p  vss 1f
cw_latch_n  latch_n  vss 1f
cw_ltail    ltail    vss 1f
cw_latch_a  latch_a  vss 1f
cw_latch_b  latch_b  vss 1f
cw_outp     outp     vss 2f
cw_outn     outn     vss 2f
.ends comparator
