* ----------------------------------------------------------------------------
* comparator.sp
* Preamplifier, regenerative latch and SR latch
* ----------------------------------------------------------------------------

.subckt comparator inp inn outp outn strobe_n store store_n latch_bias vbn_cmp
+ avdd dvdd vss

* ---------------------------------------------------------------- bias
xbias_n     bias_p  vbn_cmp  vss     vss  sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ copy of the reference diode, 13 uA at its higher Vds
xbias_p     bias_p  bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ diode for the tail, low overdrive
xtail1      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ one of four tail units, about 50 uA in all
xtail2      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ second unit
xtail3      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ third unit
xtail4      tail    bias_p   avdd    avdd sg13_lv_pmos w=10u  l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ fourth unit

* ---------------------------------------------------------------- preamplifier
* The offset is stored at the output, so the devices are small and load
* the summing nodes and outputs lightly. The inputs sit near vrefn, which
* keeps the tail in saturation at 1.08 V.
xin_p       pre_n   inp      tail    tail sg13_lv_pmos w=8u   l=0.2u  ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ about 14 fF on the summing node
xin_n       pre_p   inn      tail    tail sg13_lv_pmos w=8u   l=0.2u  ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ matched to xin_p
xload_p     pre_n   pre_n    vss     vss  sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ diode load
xload_n     pre_p   pre_p    vss     vss  sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ matched to xload_p
xcross_p    pre_n   pre_p    vss     vss  sg13_lv_nmos w=1.6u l=0.3u  ng=1 as=0.544p ad=0.544p ps=3.88u  pd=3.88u   $ 0.8 of the diode, gain about 5
xcross_n    pre_p   pre_n    vss     vss  sg13_lv_nmos w=1.6u l=0.3u  ng=1 as=0.544p ad=0.544p ps=3.88u  pd=3.88u   $ matched to xcross_p

* ---------------------------------------------------------------- offset storage
* The latch inputs are held at latch_bias while store is high, so the
* coupling capacitors take up the preamplifier offset.
xcouple_p  pre_p  latch_p  cap_cmim w=7u l=7u  $ 75 fF, passes 0.75 of the swing to the latch
xcouple_n  pre_n  latch_n  cap_cmim w=7u l=7u  $ matched to xcouple_p
xstore_p   latch_p  latch_bias  store store_n dvdd vss tgate_small
xstore_n   latch_n  latch_bias  store store_n dvdd vss tgate_small

* ---------------------------------------------------------------- latch
* Evaluates while strobe_n is low. outp follows latch_a.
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
* Holds the decision while the latch is reset. The latch nodes drive equal
* inverters, not the SR gates, because the input capacitance of those
* gates depends on the state held, which biased each decision against the
* last one by about 1 mV at the latch input.
xbuf_a_n    set_n   latch_a  vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ equal light load on the latch node
xbuf_a_p    set_n   latch_a  dvdd    dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ twice the NMOS
xbuf_b_n    reset_n latch_b  vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ matched to xbuf_a_n
xbuf_b_p    reset_n latch_b  dvdd    dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ twice the NMOS
xsr_p_a_n   outp    set_n    sr_p    vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ NAND, two in series
xsr_p_b_n   sr_p    outn     vss     vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ as above
xsr_p_a_p   outp    set_n    dvdd    dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives the encoder gates
xsr_p_b_p   outp    outn     dvdd    dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ as above
xsr_n_a_n   outn    reset_n  sr_n    vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ NAND, two in series
xsr_n_b_n   sr_n    outp     vss     vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ as above
xsr_n_a_p   outn    reset_n  dvdd    dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives the encoder gates
xsr_n_b_p   outn    outp     dvdd    dvdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ as above

* ---------------------------------------------------------------- wire loads
cw_tail     tail     vss 2f
cw_pre_p    pre_p    vss 2f
cw_pre_n    pre_n    vss 2f
cw_latch_p  latch_p  vss 1f
cw_latch_n  latch_n  vss 1f
cw_ltail    ltail    vss 1f
cw_latch_a  latch_a  vss 1f
cw_latch_b  latch_b  vss 1f
cw_set_n    set_n    vss 1f
cw_reset_n  reset_n  vss 1f
cw_outp     outp     vss 2f
cw_outn     outn     vss 2f
.ends comparator
