* ----------------------------------------------------------------------------
* tgate.sp
* Analog switches: transmission gates and single devices
* ----------------------------------------------------------------------------

* All switches use L = 0.3 um. At L = 0.13 um a gate passing 0.6 V at ss,
* -40 C and 1.08 V is near 15 kOhm, because both devices sit close to
* threshold. Fingers stay at 10 um or less. Wells go to dvdd with the drivers.

* ---------------------------------------------------------------- signal gate
* Signal path from 0.35 to 0.85 V. 16/32 um gives about 0.82 kOhm at 0.6 V,
* ss, -40 C, 1.08 V (budget 1 kOhm); gate load about 0.08 pF per control.
.subckt tgate a b en enb dvdd vss
xn a en  b vss  sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xp a enb b dvdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
.ends tgate

* ---------------------------------------------------------------- small gate
* Common-mode feedback and comparator threshold caps of tens of fF.
* About 18 kOhm at 0.6 V, slow and cold (3 to 4 kOhm at the rails), which
* settles 50 fF in about 1 ns.
.subckt tgate_small a b en enb dvdd vss
xn a en  b vss  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp a enb b dvdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tgate_small

* ---------------------------------------------------------------- low-side switch
* NMOS alone, for nodes at or below 0.35 V (vcmi, vrefn). About 0.5 kOhm at
* 0.35 V, slow and cold. One finger keeps the injected charge small.
.subckt nswitch a b en vss
xn a en b vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
.ends nswitch

* ---------------------------------------------------------------- high-side switch
* PMOS alone, for vrefp (0.85 V). About 0.55 kOhm at 0.85 V, slow and cold.
.subckt pswitch a b enb dvdd
xp a enb b dvdd sg13_lv_pmos w=16u l=0.3u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
.ends pswitch
