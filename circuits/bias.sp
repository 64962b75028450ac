* ----------------------------------------------------------------------------
* bias.sp
* Bias mirror from iref with OTA references and vcmi
* ----------------------------------------------------------------------------

* Every branch carries 10 uA mirrored from iref, which the macro sinks, so
* nothing here is self-biased. Each replica copies the finger width, length,
* current density and Vds of the OTA device that its voltage biases or
* refreshes, because the SC CMFB output level is only as good as that match.
.subckt bias iref vcmi vbp vbp2 vbn1 vbn2 vbnc vbn_cmp avdd vss

* ---------------------------------------------------------------- reference
xmn0  iref    iref    vss  vss  sg13_lv_nmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1  vbp     iref    vss  vss  sg13_lv_nmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- pmos mirrors
* xmp0 copies the OTA tail (80/2 at 80 uA)
xmp0  vbp     vbp     avdd avdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
xmp1  vbn1    vbp     avdd avdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
xmp2  vbn2    vbp     avdd avdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
xmp3  vbnc    vbp     avdd avdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
xmp4  vcmi    vbp     avdd avdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
xmp5  vbn_cmp vbp     avdd avdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.4u pd=10.8u

* ---------------------------------------------------------------- cascode gate
* cascode density plus 0.18 V on the resistor, the Vds of every cascoded
* NMOS in the OTA
xmn5  vbnc    vbnc    sc   vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xr5   sc      vss     vss  rppd w=0.5u l=34u b=0

* ---------------------------------------------------------------- stage-1 load
* cascoded copy of one OTA stage-1 load finger, the ctrl1 refresh level
xmn3c vbn1    vbnc    s3   vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn3  s3      vbn1    vss  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---------------------------------------------------------------- stage-2 driver
* diode copy of one stage-2 driver finger, the stage-1 output level
xmn4  vbn2    vbn2    vss  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---------------------------------------------------------------- stage-2 load
* vbp2 is the ctrl2 refresh level: one stage-2 load finger carrying what a
* cascoded driver finger draws with its gate at vbn2
xmp6  vbp2    vbp2    avdd avdd sg13_lv_pmos w=4u   l=1u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn6c vbp2    vbnc    s6   vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn6  s6      vbn2    vss  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---------------------------------------------------------------- comparator reference
xmn7  vbn_cmp vbn_cmp vss  vss  sg13_lv_nmos w=2u   l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- vcmi
* About 0.2 V. This leaves the OTA tail 50 mV of saturation margin at 1.03 V
* and -40 C, and keeps the NMOS summing-node switches well on.
xr4   vcmi    vss     vss  rppd w=0.5u l=38u b=0

* ---------------------------------------------------------------- decoupling
* Gates are decoupled to their own rail. vcmi takes the charge of every
* summing-node switch, so it gets the largest cap.
xc0   iref    vss     cap_cmim w=15u l=15u
xc1   vbp     avdd    cap_cmim w=20u l=20u
xc2   vbp2    avdd    cap_cmim w=20u l=20u
xc3   vbn1    vss     cap_cmim w=20u l=20u
xc4   vbn2    vss     cap_cmim w=20u l=20u
xc5   vbnc    vss     cap_cmim w=20u l=20u
xc6   vbn_cmp vss     cap_cmim w=20u l=20u
xc7   vcmi    vss     cap_cmim w=40u l=40u

* ---------------------------------------------------------------- wiring
cw1   vbp     vss     20f
cw2   vbnc    vss     20f
cw3   vcmi    vss     20f
.ends bias
