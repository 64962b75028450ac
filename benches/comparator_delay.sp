comparator: decision time at 1 mV overdrive, offset and power
* ----------------------------------------------------------------------------
* comparator_delay.sp
* Comparator decision time, offset and supply current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_digital}
vbias latch_bias 0 0.35
ibias avdd vbn_cmp 10u
xdiode vbn_cmp vbn_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- clocks
* As in the coarse ADC: the offset is stored while store is high, the input
* then moves, and the latch fires 8 ns later.
vstore  store_src 0 pulse(0 {vdd_digital} 0 0.2n 0.2n 40n 100n)
vstoren store_n_src 0 pulse({vdd_digital} 0 0 0.2n 0.2n 40n 100n)
rstore  store_src store 100
rstoren store_n_src store_n 100
vstrobe strobe_src 0 pulse({vdd_digital} 0 50n 0.2n 0.2n 48n 100n)
rstrobe strobe_src strobe_n 100

* ---------------------------------------------------------------- input
* The input is 0.35 V on both sides while the offset is stored and steps
* by the differential level 42 ns into each period. Cycles 1 to 10 search
* the offset from 0 in halving steps of 8 mV, and cycles 11 to 13 then sit
* 1 mV below, above and below it. The search sources belong to the
* testbench.
vwindow window 0 pulse(0 1 42n 0.2n 0.2n 55n 100n)
vupdate update 0 pulse(0 1 20n 0.5n 0.5n 5n 100n)
bsearch 0 search i = (time > 215n && time < 1125n) ?
+ v(update)*(v(outp) > {vdd_digital/2} ? -1 : 1)*8m*pow(0.5, floor((time-215n)/100n))*1p/5.5n : 0
csearch search 0 1p
rsearch search 0 1e12
voverdrive overdrive 0 pwl(0 0 1130n 0 1130.5n -1m 1230n -1m 1230.5n 1m 1330n 1m 1330.5n -1m)
bdiff diff 0 v = (v(search) + v(overdrive))*v(window)
bp in_p_src 0 v=0.35+0.5*v(diff)
bn in_n_src 0 v=0.35-0.5*v(diff)
rp in_p_src inp 10k
rn in_n_src inn 10k
cp inp 0 40f
cn inn 0 40f

xdut inp inn outp outn strobe_n store store_n latch_bias vbn_cmp avdd dvdd 0 comparator
coutp outp 0 10f
coutn outn 0 10f

.control
* Started from rest (uic). The search starts at 215 ns.
tran 0.5n 1450n uic

let half = v(dvdd)[0]/2

* ---------------------------------------------------------------- offset
* The search leaves the level within 16 uV of the offset.
meas tran offset find v(search) at=1129n
let offset_mv = offset*1e3

* ---------------------------------------------------------------- decision time
meas tran strobe_up when v(strobe_n)=$&half fall=1 td=1240n
meas tran rise_up   when v(outp)=$&half rise=1 td=1240n
meas tran strobe_dn when v(strobe_n)=$&half fall=1 td=1340n
meas tran rise_dn   when v(outn)=$&half rise=1 td=1340n
let decision_time_ns = max(rise_up - strobe_up, rise_dn - strobe_dn)*1e9

* ---------------------------------------------------------------- supply current
meas tran iavdd avg i(vavdd) from=200n to=1000n
meas tran idvdd avg i(vdvdd) from=200n to=1000n
let preamp_ua = -iavdd*1e6
let power_uw = (-iavdd*v(avdd)[0] - idvdd*v(dvdd)[0])*1e6

echo "decision_time_ns = $&decision_time_ns"
echo "offset_mv = $&offset_mv"
echo "preamp_ua = $&preamp_ua"
echo "power_uw = $&power_uw"
.endc
.end
