* ----------------------------------------------------------------------------
* sample_hold.sp
* Flip-around sample-and-hold with input select
* ----------------------------------------------------------------------------

* phi1 samples the residue (phi1r) or the input pins (phi1i) on Ch, with the
* summing nodes at vcmi. phi1e opens the summing-node switches ahead of the
* input switches. In phi2, Ch flips around the OTA and the output holds the
* sampled value at unity gain. The Ch bottom plates (holdp, holdn) are the
* coarse ADC's input: they carry the sampled value in phi1 and the held one
* in phi2, so the decision always belongs to what the S/H holds.

.subckt sample_hold resp resn inp inn outp outn holdp holdn vcm vcmi
+ phi1r phi1rb phi1i phi1ib phi1e phi1 phi1b phi2 phi2b vbp vbp2 vbn1 vbn2 vbnc
+ avdd dvdd vss

* ---------------------------------------------------------------- amplifier
xota sumn sump outp outn vcm phi1 phi1b phi2 phi2b vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss
+ ota_sample_hold

* ---------------------------------------------------------------- hold capacitors
* 0.4 pF per side: four 8 x 8 um units, about the residue stage's own load
* size, and beta near 0.8 with the OTA input.
xch_p1 sump holdp cap_cmim w=8u l=8u
xch_p2 sump holdp cap_cmim w=8u l=8u
xch_p3 sump holdp cap_cmim w=8u l=8u
xch_p4 sump holdp cap_cmim w=8u l=8u
xch_n1 sumn holdn cap_cmim w=8u l=8u
xch_n2 sumn holdn cap_cmim w=8u l=8u
xch_n3 sumn holdn cap_cmim w=8u l=8u
xch_n4 sumn holdn cap_cmim w=8u l=8u

* ---------------------------------------------------------------- summing nodes
xsum_p sump vcmi phi1e vss nswitch
xsum_n sumn vcmi phi1e vss nswitch

* ---------------------------------------------------------------- input select
xres_p resp holdp phi1r phi1rb dvdd vss tgate
xres_n resn holdn phi1r phi1rb dvdd vss tgate
xpin_p inp  holdp phi1i phi1ib dvdd vss tgate
xpin_n inn  holdn phi1i phi1ib dvdd vss tgate

* ---------------------------------------------------------------- flip
xflip_p holdp outp phi2 phi2b dvdd vss tgate
xflip_n holdn outn phi2 phi2b dvdd vss tgate

* ---------------------------------------------------------------- output reset
* Open loop in phi1, so the outputs are shorted to keep them off the rails.
xrst outp outn phi1 phi1b dvdd vss tgate

* ---------------------------------------------------------------- wire loads
cw_sump  sump  vss 15f
cw_sumn  sumn  vss 15f
cw_holdp holdp vss 25f
cw_holdn holdn vss 25f
cw_outp  outp  vss 40f
cw_outn  outn  vss 40f

.ends sample_hold
