* ----------------------------------------------------------------------------
* cap_array.sp
* Residue stage capacitors of one side, with gain trim
* ----------------------------------------------------------------------------

* G = 1 + Cs/(Cf + Ct). Cs and Cf are three 10 x 10 um units each
* (151.6 fF, area above 100 um2 for about 0.1 % ratio matching). The trim
* units are 1.2 x 1.2 um (2.35 fF, near the smallest MIM), one instance each,
* binary weighted, and switched in parallel with Cf. One trim step moves G by
* about -0.0049. Cx (2.6 x 2.6 um) puts code 8 at G = 1.9826.
*
* Top plates (PLUS) all sit on the summing node, so the plate with the lower
* parasitic faces the OTA input. A disabled trim unit has its bottom plate on
* vcm: it holds the same charge in both phases and only adds to the summing
* node capacitance.

.subckt cap_array sum cs cf vcm trim0 trim0b trim1 trim1b trim2 trim2b
+ trim3 trim3b dvdd vss

* ---------------------------------------------------------------- Cs
xcs1  sum cs  cap_cmim w=10u  l=10u
xcs2  sum cs  cap_cmim w=10u  l=10u
xcs3  sum cs  cap_cmim w=10u  l=10u
xcsx  sum cs  cap_cmim w=2.6u l=2.6u

* ---------------------------------------------------------------- Cf
xcf1  sum cf  cap_cmim w=10u  l=10u
xcf2  sum cf  cap_cmim w=10u  l=10u
xcf3  sum cf  cap_cmim w=10u  l=10u

* ---------------------------------------------------------------- trim units
xt0a  sum t0  cap_cmim w=1.2u l=1.2u

xt1a  sum t1  cap_cmim w=1.2u l=1.2u
xt1b  sum t1  cap_cmim w=1.2u l=1.2u

xt2a  sum t2  cap_cmim w=1.2u l=1.2u
xt2b  sum t2  cap_cmim w=1.2u l=1.2u
xt2c  sum t2  cap_cmim w=1.2u l=1.2u
xt2d  sum t2  cap_cmim w=1.2u l=1.2u

xt3a  sum t3  cap_cmim w=1.2u l=1.2u
xt3b  sum t3  cap_cmim w=1.2u l=1.2u
xt3c  sum t3  cap_cmim w=1.2u l=1.2u
xt3d  sum t3  cap_cmim w=1.2u l=1.2u
xt3e  sum t3  cap_cmim w=1.2u l=1.2u
xt3f  sum t3  cap_cmim w=1.2u l=1.2u
xt3g  sum t3  cap_cmim w=1.2u l=1.2u
xt3h  sum t3  cap_cmim w=1.2u l=1.2u

* ---------------------------------------------------------------- trim switches
* Static selects. 18 kOhm into at most 19 fF adds 0.34 ns, well inside the
* 4 ns settling time constant of the stage.
xs0on  t0 cf  trim0  trim0b dvdd vss tgate_small
xs0off t0 vcm trim0b trim0  dvdd vss tgate_small
xs1on  t1 cf  trim1  trim1b dvdd vss tgate_small
xs1off t1 vcm trim1b trim1  dvdd vss tgate_small
xs2on  t2 cf  trim2  trim2b dvdd vss tgate_small
xs2off t2 vcm trim2b trim2  dvdd vss tgate_small
xs3on  t3 cf  trim3  trim3b dvdd vss tgate_small
xs3off t3 vcm trim3b trim3  dvdd vss tgate_small

.ends cap_array
