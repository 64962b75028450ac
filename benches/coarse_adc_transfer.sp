coarse ADC: thresholds, decision time, one-hot selects and power
* ----------------------------------------------------------------------------
* coarse_adc_transfer.sp
* Coarse ADC thresholds by successive approximation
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
* switch gates of the S/H and residue stage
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

* ---------------------------------------------------------------- input search
* Cycle k samples at the end of its phi1, near 100 ns + k 100 ns, and the
* input is moved 28 ns into the following phi2. Cycles 1 to 10 search the
* up threshold from 125 mV in halving steps of 16 mV down to 31 uV, then
* cycles 11 to 13 sit 1 mV below, above and below it. Cycles 14 to 23 and
* 24 to 26 do the same for the down threshold from -125 mV. These sources
* are ideal because they belong to the testbench, not to the macro.
vupdate update 0 pulse(0 1 128n 0.5n 0.5n 5n 100n)
bsearch_up 0 search_up i = (time > 225n && time < 1135n) ?
+ v(update)*(v(dec_up) > {vdd_digital/2} ? -1 : 1)*16m*pow(0.5, floor((time-225n)/100n))*1p/5.5n : 0
csearch_up search_up 0 1p
rsearch_up search_up 0 1e12
bsearch_dn 0 search_dn i = (time > 1525n && time < 2435n) ?
+ v(update)*(v(dec_dn) > {vdd_digital/2} ? 1 : -1)*16m*pow(0.5, floor((time-1525n)/100n))*1p/5.5n : 0
csearch_dn search_dn 0 1p
rsearch_dn search_dn 0 1e12
voverdrive overdrive 0 pwl(0 0 1140n 0 1140.5n -1m 1240n -1m 1240.5n 1m 1340n 1m 1340.5n -1m
+ 1440n -1m 1440.5n 0 2440n 0 2440.5n 1m 2540n 1m 2540.5n -1m 2640n -1m 2640.5n 1m)
bdiff diff 0 v = (time < 1440n ? 125m + v(search_up) : -125m + v(search_dn)) + v(overdrive)

* common mode 0.6 V, 500 Ohm per side as from the residue amplifier
bp in_p_src 0 v=0.6+0.5*v(diff)
bn in_n_src 0 v=0.6-0.5*v(diff)
rp in_p_src inp 500
rn in_n_src inn 500

xadc inp inn vrefp vrefn vcm vbn_cmp phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ up upb mid midb dn dnb dec_up dec_dn avdd dvdd 0 coarse_adc

* ---------------------------------------------------------------- loads
* reference switch gates of the residue stage, and the logic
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
* loop does not converge at slow_cold. The search starts at 225 ns.
tran 0.5n 2760n uic

let half = v(dvdd)[0]/2

* ---------------------------------------------------------------- thresholds
* The search leaves the input within 31 uV of each threshold.
meas tran up_level find v(diff) at=1139n
meas tran dn_level find v(diff) at=2439n
let threshold_up_mv = up_level*1e3
let threshold_dn_mv = dn_level*1e3
let threshold_error_mv = max(abs(threshold_up_mv - 125), abs(threshold_dn_mv + 125))

* ---------------------------------------------------------------- decision time
* From phi2 rising to the decision output, 1 mV past each threshold.
meas tran up_phi2  when v(phi2)=$&half rise=1 td=1295n
meas tran up_rise  when v(dec_up)=$&half rise=1 td=1295n
meas tran up_phi2f when v(phi2)=$&half rise=1 td=1395n
meas tran up_fall  when v(dec_up)=$&half fall=1 td=1395n
meas tran dn_phi2  when v(phi2)=$&half rise=1 td=2595n
meas tran dn_rise  when v(dec_dn)=$&half rise=1 td=2595n
meas tran dn_phi2f when v(phi2)=$&half rise=1 td=2695n
meas tran dn_fall  when v(dec_dn)=$&half fall=1 td=2695n
let times = vector(4)
let times[0] = up_rise - up_phi2
let times[1] = up_fall - up_phi2f
let times[2] = dn_rise - dn_phi2
let times[3] = dn_fall - dn_phi2f
let decision_time_ns = vecmax(times)*1e9
let decision_time_min_ns = vecmin(times)*1e9

* ---------------------------------------------------------------- strobe
* Cycle 12, 1 mV above the up threshold. The strobe falls after its RC
* ramp from phi2. The up preamplifier's signal is its output's move since
* the offset was stored (phi1e falling); it is printed at the strobe and
* as its change over the last 0.5 ns before it, which shows how far the
* preamplifier still was from settling when the latch fired. Both latch
* nodes must be back below a tenth of dvdd before the next phi1 starts.
meas tran store_end   when v(phi1e)=$&half fall=1 td=1290n
meas tran strobe_fall when v(xadc.strobe_n)=$&half fall=1 td=1295n
let strobe_delay_ns = (strobe_fall - up_phi2)*1e9
let preamp = v(xadc.xcmp_up.pre_p) - v(xadc.xcmp_up.pre_n)
let preamp_from = strobe_fall - 0.5n
meas tran preamp_stored find preamp at=$&store_end
meas tran preamp_strobe find preamp at=$&strobe_fall
meas tran preamp_before find preamp at=$&preamp_from
let preamp_strobe_mv = (preamp_strobe - preamp_stored)*1e3
let preamp_change_mv = (preamp_strobe - preamp_before)*1e3
let tenth = v(dvdd)[0]/10
let latch_sum = v(xadc.xcmp_up.latch_a) + v(xadc.xcmp_up.latch_b)
meas tran latch_reset when latch_sum=$&tenth fall=1 td=1340n
meas tran phi1_next   when v(phi1)=$&half rise=1 td=1340n
let latch_reset_margin_ns = (phi1_next - latch_reset)*1e9

* ---------------------------------------------------------------- selects
* Mid-phi1 samples of cycles 12, 13, 25 and 26 expect mid, up, mid and dn,
* and every select must be low in phi2.
meas tran s1_up  find v(up)  at=1275n
meas tran s1_mid find v(mid) at=1275n
meas tran s1_dn  find v(dn)  at=1275n
meas tran s2_up  find v(up)  at=1375n
meas tran s2_mid find v(mid) at=1375n
meas tran s2_dn  find v(dn)  at=1375n
meas tran s3_up  find v(up)  at=2575n
meas tran s3_mid find v(mid) at=2575n
meas tran s3_dn  find v(dn)  at=2575n
meas tran s4_up  find v(up)  at=2675n
meas tran s4_mid find v(mid) at=2675n
meas tran s4_dn  find v(dn)  at=2675n
meas tran s5_up  find v(up)  at=2625n
meas tran s5_mid find v(mid) at=2625n
meas tran s5_dn  find v(dn)  at=2625n
let select_errors = (s1_up gt half) + (s1_mid lt half) + (s1_dn gt half)
let select_errors = select_errors + (s2_up lt half) + (s2_mid gt half) + (s2_dn gt half)
let select_errors = select_errors + (s3_up gt half) + (s3_mid lt half) + (s3_dn gt half)
let select_errors = select_errors + (s4_up gt half) + (s4_mid gt half) + (s4_dn lt half)
let select_errors = select_errors + (s5_up gt half) + (s5_mid gt half) + (s5_dn gt half)

* The selects must be off before phi2 starts.
meas tran up_off   when v(up)=$&half fall=1 td=1395n
meas tran up_next  when v(phi2)=$&half rise=1 td=1395n
meas tran dn_off   when v(dn)=$&half fall=1 td=2695n
meas tran dn_next  when v(phi2)=$&half rise=1 td=2695n
let select_margin_ns = min(up_next - up_off, dn_next - dn_off)*1e9

* ---------------------------------------------------------------- power
meas tran iavdd avg i(vavdd) from=300n to=1100n
meas tran idvdd avg i(vdvdd) from=300n to=1100n
let power_uw = (-iavdd*v(avdd)[0] - idvdd*v(dvdd)[0])*1e6

echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_dn_mv = $&threshold_dn_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "decision_time_ns = $&decision_time_ns"
echo "decision_time_min_ns = $&decision_time_min_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "preamp_strobe_mv = $&preamp_strobe_mv"
echo "preamp_change_mv = $&preamp_change_mv"
echo "latch_reset_margin_ns = $&latch_reset_margin_ns"
echo "select_errors = $&select_errors"
echo "select_margin_ns = $&select_margin_ns"
echo "power_uw = $&power_uw"
.endc
.end
