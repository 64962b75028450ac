* ----------------------------------------------------------------------------
* ota.sp
* Fully differential two-stage Miller OTA with SC CMFB
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- core
* PMOS input pair into cascoded NMOS loads, then a cascoded NMOS common
* source stage. Both NMOS gain devices are cascoded because the lv NMOS
* intrinsic gain is only about 20 at these lengths. Node x1p drives outp.
* The compensation and both CMFB networks are separate cells, so that each
* instance sets its own compensation and a testbench can break every loop.
.subckt ota_core inp inn outp outn x1p x1n ctrl1 ctrl2 vbp vbnc avdd vss

* Tail, 80 uA. L = 2 um keeps its conductance low, which weakens a positive
* common-mode path through the floating summing nodes and the input pair.
xm0  tail vbp   avdd avdd sg13_lv_pmos w=80u l=2u   ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u

* input pair, 40 uA each near weak inversion
xm1  x1p  inp   tail tail sg13_lv_pmos w=40u l=1u   ng=4  as=10.6p ad=7.6p  ps=62.1u pd=41.5u
xm2  x1n  inn   tail tail sg13_lv_pmos w=40u l=1u   ng=4  as=10.6p ad=7.6p  ps=62.1u pd=41.5u

* stage-1 cascodes, at the density of the vbnc diode
xm3c x1p  vbnc  s1p  vss  sg13_lv_nmos w=10u l=0.5u ng=4  as=2.65p ad=1.9p  ps=17.1u pd=11.5u
xm4c x1n  vbnc  s1n  vss  sg13_lv_nmos w=10u l=0.5u ng=4  as=2.65p ad=1.9p  ps=17.1u pd=11.5u

* Stage-1 loads. They are kept short so that their gate load on ctrl1 stays
* below the sense caps, which holds the stage-1 CMFB firm while its refresh
* caps are away.
xm3  s1p  ctrl1 vss  vss  sg13_lv_nmos w=10u l=0.5u ng=4  as=2.65p ad=1.9p  ps=17.1u pd=11.5u
xm4  s1n  ctrl1 vss  vss  sg13_lv_nmos w=10u l=0.5u ng=4  as=2.65p ad=1.9p  ps=17.1u pd=11.5u

* stage-2 drivers, 200 uA each, in 2.5 um fingers like their replicas
xm5  s2p  x1p   vss  vss  sg13_lv_nmos w=50u l=0.5u ng=20 as=10.2p ad=9.5p  ps=63.2u pd=57.6u
xm6  s2n  x1n   vss  vss  sg13_lv_nmos w=50u l=0.5u ng=20 as=10.2p ad=9.5p  ps=63.2u pd=57.6u

* stage-2 cascodes
xm5c outp vbnc  s2p  vss  sg13_lv_nmos w=50u l=0.5u ng=20 as=10.2p ad=9.5p  ps=63.2u pd=57.6u
xm6c outn vbnc  s2n  vss  sg13_lv_nmos w=50u l=0.5u ng=20 as=10.2p ad=9.5p  ps=63.2u pd=57.6u

* Stage-2 loads, L = 1 um for gain. Half of each load follows the drivers'
* common-mode current through the copy below and half is steered by ctrl2,
* so a stage-1 common-mode error moves the output half as far, and ctrl2
* drives a gate small enough for a fast refresh.
xm7  outp z     avdd avdd sg13_lv_pmos w=40u l=1u   ng=10 as=8.8p  ad=7.6p  ps=52.4u pd=43.8u
xm8  outn z     avdd avdd sg13_lv_pmos w=40u l=1u   ng=10 as=8.8p  ad=7.6p  ps=52.4u pd=43.8u
xm7c outp ctrl2 avdd avdd sg13_lv_pmos w=40u l=1u   ng=10 as=8.8p  ad=7.6p  ps=52.4u pd=43.8u
xm8c outn ctrl2 avdd avdd sg13_lv_pmos w=40u l=1u   ng=10 as=8.8p  ad=7.6p  ps=52.4u pd=43.8u

* driver copy, one tenth per side; the differential signal cancels at z,
* and xmz (4 fingers) sets xm7 (10 fingers) to half the driver current
xm5r sz   x1p   vss  vss  sg13_lv_nmos w=5u  l=0.5u ng=2  as=1.7p  ad=0.95p ps=11.4u pd=5.76u
xm6r sz   x1n   vss  vss  sg13_lv_nmos w=5u  l=0.5u ng=2  as=1.7p  ad=0.95p ps=11.4u pd=5.76u
xmzc z    vbnc  sz   vss  sg13_lv_nmos w=10u l=0.5u ng=4  as=2.65p ad=1.9p  ps=17.1u pd=11.5u
xmz  z    z     avdd avdd sg13_lv_pmos w=16u l=1u   ng=4  as=4.24p ad=3.04p ps=26.1u pd=17.5u
.ends ota_core

* ---------------------------------------------------------------- cmfb
* The sense caps hold ctrl at the outputs' common mode less a stored offset.
* A refresh pair takes ref_out - ref_ctrl in one phase and joins the sense
* caps in the other. The two ctrl-side plates of a pair always switch
* together, so they share a node and one switch.

* Stage 1. Every node sits near 0.4 V, where a single NMOS passes the level.
* Two pairs alternate, so that the loop never runs on the sense caps alone,
* because a few mV of stage-1 drift grows several times at the output.
.subckt ota_cmfb_low outp outn ctrl ref_out ref_ctrl phi1 phi2 vss

* sense, 50 fF
xcsp ctrl outp cap_cmim w=5.8u l=5.8u
xcsn ctrl outn cap_cmim w=5.8u l=5.8u

* Refresh pair a, 50 fF, charged in phi1. The switches are 1/0.3 um, about
* 4 kOhm at 0.4 V, ss, -40 C and 1.08 V, with one finger for low injection.
xcap rap  rca  cap_cmim w=5.8u l=5.8u
xcan ran  rca  cap_cmim w=5.8u l=5.8u
xs1  rap  phi1 ref_out  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2  ran  phi1 ref_out  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3  rca  phi1 ref_ctrl vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4  rap  phi2 outp     vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5  ran  phi2 outn     vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6  rca  phi2 ctrl     vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* refresh pair b, 50 fF, charged in phi2
xcbp rbp  rcb  cap_cmim w=5.8u l=5.8u
xcbn rbn  rcb  cap_cmim w=5.8u l=5.8u
xs7  rbp  phi2 ref_out  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8  rbn  phi2 ref_out  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs9  rcb  phi2 ref_ctrl vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs10 rbp  phi1 outp     vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs11 rbn  phi1 outn     vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs12 rcb  phi1 ctrl     vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota_cmfb_low

* Stage 2. The outputs swing from 0.35 to 0.85 V and need full gates. One
* pair is enough here, refreshed in phi1 and shared in phi2, because the
* output drifts by only a few mV while the pair is away. At 100 fF it moves
* the same charge per clock as the two 50 fF pairs of stage 1.
.subckt ota_cmfb outp outn ctrl ref_out ref_ctrl phi1 phi1b phi2 phi2b dvdd vss

* sense, 50 fF
xcsp ctrl outp cap_cmim w=5.8u l=5.8u
xcsn ctrl outn cap_cmim w=5.8u l=5.8u

* refresh pair, 100 fF
xcrp rp   rc   cap_cmim w=8.2u l=8.2u
xcrn rn   rc   cap_cmim w=8.2u l=8.2u
xs1  rp   ref_out  phi1 phi1b dvdd vss tgate_small
xs2  rn   ref_out  phi1 phi1b dvdd vss tgate_small
xs3  rc   ref_ctrl phi1 phi1b dvdd vss tgate_small
xs4  rp   outp     phi2 phi2b dvdd vss tgate_small
xs5  rn   outn     phi2 phi2b dvdd vss tgate_small
xs6  rc   ctrl     phi2 phi2b dvdd vss tgate_small
.ends ota_cmfb

* ---------------------------------------------------------------- compensation
* Rz puts the zero in the left half plane, near the second pole.

* residue stage, beta about 0.45: 0.43 pF and about 2.1 kOhm
.subckt ota_miller_residue outp outn x1p x1n vss
xrp x1p rzp vss  rppd     w=1u  l=8u b=0
xrn x1n rzn vss  rppd     w=1u  l=8u b=0
xcp rzp outp     cap_cmim w=17u l=17u
xcn rzn outn     cap_cmim w=17u l=17u
.ends ota_miller_residue

* S/H, beta about 0.8: 0.7 pF and about 1.6 kOhm
.subckt ota_miller_sample_hold outp outn x1p x1n vss
xrp x1p rzp vss  rppd     w=1u    l=6u b=0
xrn x1n rzn vss  rppd     w=1u    l=6u b=0
xcp rzp outp     cap_cmim w=21.6u l=21.6u
xcn rzn outn     cap_cmim w=21.6u l=21.6u
.ends ota_miller_sample_hold

* ---------------------------------------------------------------- residue
* In the idle phase the stage-1 outputs are shorted as well as the outputs.
* Left open, they kept 1 to 2 % of the last output through the Miller caps,
* and the summing nodes sampled it through the input pair's capacitance.
.subckt ota_residue inp inn outp outn vcm phi1 phi1b phi2 phi2b vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss
xcore inp  inn  outp  outn x1p x1n ctrl1 ctrl2 vbp vbnc avdd vss ota_core
xcm1  x1p  x1n  ctrl1 vbn2 vbn1 phi1 phi2 vss ota_cmfb_low
xcm2  outp outn ctrl2 vcm  vbp2 phi1 phi1b phi2 phi2b dvdd vss ota_cmfb
xcc   outp outn x1p   x1n  vss ota_miller_residue
xrst1 x1p  x1n  phi2  phi2b dvdd vss tgate_small
.ends ota_residue

* ---------------------------------------------------------------- sample and hold
.subckt ota_sample_hold inp inn outp outn vcm phi1 phi1b phi2 phi2b vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss
xcore inp  inn  outp  outn x1p x1n ctrl1 ctrl2 vbp vbnc avdd vss ota_core
xcm1  x1p  x1n  ctrl1 vbn2 vbn1 phi1 phi2 vss ota_cmfb_low
xcm2  outp outn ctrl2 vcm  vbp2 phi1 phi1b phi2 phi2b dvdd vss ota_cmfb
xcc   outp outn x1p   x1n  vss ota_miller_sample_hold
xrst1 x1p  x1n  phi1  phi1b dvdd vss tgate_small

* ---------------------------------------------------------------- wire loads
* Estimates until the S/H is drawn. The tail node is internal to ota_core
* and its 10 fF is left out, beside the tail device's own junctions.
cw_x1p  x1p  vss 10f
cw_x1n  x1n  vss 10f
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends ota_sample_hold
