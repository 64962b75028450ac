coarse ADC: input capacitance while tracking and while holding
* ----------------------------------------------------------------------------
* coarse_adc_load.sp
* Coarse ADC load on the S/H input node
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies, references and bias
vavdd  avdd  0 {vdd}
vdvdd  dvdd  0 {vdd_digital}
vclock dvdd_clock 0 {vdd_digital}
vrp    vrefp_src 0 0.85
vrn    vrefn_src 0 0.35
vcm    vcm_src   0 0.60
rrp    vrefp_src vrefp 100
rrn    vrefn_src vrefn 100
rcm    vcm_src   vcm   100
ibias  avdd vbn_cmp 10u
xdiode vbn_cmp vbn_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- clock
vclk  clk_src 0 pulse(0 {vdd_digital} 50n 0.2n 0.2n 49.8n 100n)
rclk  clk_src clk 200
xclock clk 0 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phi1r phi1rb phi1i phi1ib
+ dvdd_clock 0 clock_phases
cphi1   phi1   0 0.15p
cphi1b  phi1b  0 0.25p
cphi1e  phi1e  0 0.08p
cphi1eb phi1eb 0 0.08p
cphi1r  phi1r  0 0.10p
cphi1rb phi1rb 0 0.20p
cphi1i  phi1i  0 0.10p
cphi1ib phi1ib 0 0.20p
cphi2   phi2   0 0.30p
cphi2b  phi2b  0 0.60p
cphi2e  phi2e  0 0.08p
cphi2eb phi2eb 0 0.08p

* ---------------------------------------------------------------- input
* Each side in turn ramps by 30 mV at 1 mV/ns, inside phi1 (250 to 300 ns
* for inp, 450 to 500 ns for inn) and inside phi2 (310 to 340 ns for inp,
* 510 to 540 ns for inn), so the mean current over the ramp gives the
* capacitance. The other side stays at 0.6 V.
vinp inp_src 0 pwl(0 0.6 260n 0.6 290n 0.63 310n 0.63 340n 0.6)
vinn inn_src 0 pwl(0 0.6 460n 0.6 490n 0.63 510n 0.63 540n 0.6)
rp inp_src inp 100
rn inn_src inn 100

xadc inp inn vrefp vrefn vcm vbn_cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ up upb mid midb dn dnb dec_up dec_dn avdd dvdd 0 coarse_adc

* ---------------------------------------------------------------- loads
cup   up   0 0.05p
cupb  upb  0 0.12p
cmid  mid  0 0.12p
cmidb midb 0 0.22p
cdn   dn   0 0.05p
cdnb  dnb  0 0.12p
cdecu dec_up 0 10f
cdecd dec_dn 0 10f

.control
* Started from rest (uic) because the operating point of the clock phase
* loop does not converge at slow_cold. The ramps start at 260 ns.
tran 0.5n 560n uic

* ---------------------------------------------------------------- capacitance
* The source current flows out of the positive node, so it is negated.
meas tran ip_track avg i(vinp) from=265n to=285n
meas tran ip_hold  avg i(vinp) from=315n to=335n
meas tran in_track avg i(vinn) from=465n to=485n
meas tran in_hold  avg i(vinn) from=515n to=535n
let inp_track_ff = -ip_track/1e6*1e15
let inp_hold_ff  =  ip_hold/1e6*1e15
let inn_track_ff = -in_track/1e6*1e15
let inn_hold_ff  =  in_hold/1e6*1e15
let input_load_ff = max(max(inp_track_ff, inn_track_ff), max(inp_hold_ff, inn_hold_ff))

echo "inp_track_ff = $&inp_track_ff"
echo "inp_hold_ff = $&inp_hold_ff"
echo "inn_track_ff = $&inn_track_ff"
echo "inn_hold_ff = $&inn_hold_ff"
echo "input_load_ff = $&input_load_ff"
.endc
.end
