* ----------------------------------------------------------------------------
* output_buffer.sp
* Two-inverter buffer for logic outputs
* ----------------------------------------------------------------------------

* Every logic output that reaches the analog blocks passes through one of
* these, so the net that they see is driven by transistors on dvdd.

* ---------------------------------------------------------------- buffer
.subckt output_buffer a y dvdd vss

* first stage, a light load on the logic or its bridge
xn1 mid a   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 mid a   dvdd dvdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, fanout 4: 50 fF in under 0.5 ns at ss, 1.08 V, -40 C
xn2 y   mid vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 y   mid dvdd dvdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- wire loads
cw_mid mid vss 1f

.ends output_buffer
