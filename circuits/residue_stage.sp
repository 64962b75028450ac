* ----------------------------------------------------------------------------
* residue_stage.sp
* Flip-around 1.5-bit MDAC with trimmed feedback
* ----------------------------------------------------------------------------

* phi2 samples the S/H output on Cs, Cf and the enabled trim units, with the
* summing nodes held at vcmi. phi2e opens the summing-node switches first,
* so their charge does not depend on the signal. In phi1, Cf and the trim
* units flip around the OTA and each Cs plate goes to vrefp, vcm or vrefn as
* up, mid or dn selects:
*   x(n+1) = G x(n) - (G - 1) d(n) (vrefp - vrefn)
* The OTA's inverting input faces the positive side's summing node.

.subckt residue_stage shp shn outp outn vrefp vrefn vcm vcmi
+ up upb mid midb dn dnb phi1 phi1b phi2 phi2b phi2e
+ trim0 trim1 trim2 trim3 vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss

* ---------------------------------------------------------------- amplifier
xota sumn sump outp outn vcm phi1 phi1b phi2 phi2b vbp vbp2 vbn1 vbn2 vbnc avdd dvdd vss
+ ota_residue

* ---------------------------------------------------------------- capacitors
xcap_p sump csp cfp vcm trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ dvdd vss cap_array
xcap_n sumn csn cfn vcm trim0 trim0b trim1 trim1b trim2 trim2b trim3 trim3b
+ dvdd vss cap_array

* ---------------------------------------------------------------- summing nodes
xsum_p sump vcmi phi2e vss nswitch
xsum_n sumn vcmi phi2e vss nswitch

* ---------------------------------------------------------------- sampling
xsmp_cs_p shp csp phi2 phi2b dvdd vss tgate
xsmp_cf_p shp cfp phi2 phi2b dvdd vss tgate
xsmp_cs_n shn csn phi2 phi2b dvdd vss tgate
xsmp_cf_n shn cfn phi2 phi2b dvdd vss tgate

* ---------------------------------------------------------------- flip
xflip_p cfp outp phi1 phi1b dvdd vss tgate
xflip_n cfn outn phi1 phi1b dvdd vss tgate

* ---------------------------------------------------------------- output reset
* The OTA runs open loop in phi2 with its inputs on vcmi. Shorting the
* outputs keeps its offset from driving them to a rail, so every amplify
* phase starts from zero instead of recovering from saturation.
xrst outp outn phi2 phi2b dvdd vss tgate

* ---------------------------------------------------------------- references
* up: +Vref on the positive side; dn: the mirror image; mid: both on vcm
xref_up_p csp vrefp upb dvdd pswitch
xref_up_n csn vrefn up vss nswitch
xref_dn_p csp vrefn dn vss nswitch
xref_dn_n csn vrefp dnb dvdd pswitch
xref_mid_p csp vcm mid midb dvdd vss tgate
xref_mid_n csn vcm mid midb dvdd vss tgate

* ---------------------------------------------------------------- trim select
* Static code, inverted locally for the trim switches.
xinv0n trim0b trim0 vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv0p trim0b trim0 dvdd dvdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1n trim1b trim1 vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p trim1b trim1 dvdd dvdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n trim2b trim2 vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2p trim2b trim2 dvdd dvdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv3n trim3b trim3 vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv3p trim3b trim3 dvdd dvdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends residue_stage
