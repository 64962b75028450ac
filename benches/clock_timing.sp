clock phases: non-overlap, early lead, edges and power
* ----------------------------------------------------------------------------
* clock_timing.sp
* Clock phase timing into the switch loads
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and stimulus
vdvdd dvdd 0 {vdd_digital}
vclk  clk_src 0 pulse(0 {vdd_digital} 50n 0.2n 0.2n 49.8n 100n)
rclk  clk_src clk 200
* sel changes while clk is low, so phi1i runs in the phi1 that starts at 350 ns
vsel  sel_src 0 pwl(0 0 325n 0 325.2n {vdd_digital})
rsel  sel_src sel 200

xdut clk sel phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phi1r phi1rb phi1i phi1ib dvdd 0 clock_phases

* ---------------------------------------------------------------- loads
* Switch gates of the S/H and residue stage, plus the coarse ADC's own
* gates (phi1 15 fF, phi1b 30 fF, phi1e 10 fF, phi1eb 20 fF, phi2 and
* phi2b 15 fF each).
cphi1   phi1   0 0.165p
cphi1b  phi1b  0 0.28p
cphi1e  phi1e  0 0.09p
cphi1eb phi1eb 0 0.10p
cphi1r  phi1r  0 0.10p
cphi1rb phi1rb 0 0.20p
cphi1i  phi1i  0 0.10p
cphi1ib phi1ib 0 0.20p
cphi2   phi2   0 0.315p
cphi2b  phi2b  0 0.615p
cphi2e  phi2e  0 0.08p
cphi2eb phi2eb 0 0.08p

.control
* Started from rest (uic) because the operating point of the phase loop
* does not converge at slow_cold. Every figure comes from 195 ns on.
tran 50p 420n uic
rusage all

let half = v(dvdd)[0]/2
let low = v(dvdd)[0]/10
let high = v(dvdd)[0]*0.9

* ---------------------------------------------------------------- phase edges at 50 %
* phi1 family ends near 200 ns and starts near 250 ns (sel low)
meas tran phi1_end     when v(phi1)=$&half   fall=1 td=195n
meas tran phi1e_end    when v(phi1e)=$&half  fall=1 td=195n
meas tran phi1r_end    when v(phi1r)=$&half  fall=1 td=195n
meas tran phi1b_end    when v(phi1b)=$&half  rise=1 td=195n
meas tran phi1eb_end   when v(phi1eb)=$&half rise=1 td=195n
meas tran phi1rb_end   when v(phi1rb)=$&half rise=1 td=195n
meas tran phi1_start   when v(phi1)=$&half   rise=1 td=245n
meas tran phi1e_start  when v(phi1e)=$&half  rise=1 td=245n
meas tran phi1r_start  when v(phi1r)=$&half  rise=1 td=245n
meas tran phi1b_start  when v(phi1b)=$&half  fall=1 td=245n
meas tran phi1eb_start when v(phi1eb)=$&half fall=1 td=245n
meas tran phi1rb_start when v(phi1rb)=$&half fall=1 td=245n
meas tran phi2_start   when v(phi2)=$&half   rise=1 td=195n
meas tran phi2e_start  when v(phi2e)=$&half  rise=1 td=195n
meas tran phi2b_start  when v(phi2b)=$&half  fall=1 td=195n
meas tran phi2eb_start when v(phi2eb)=$&half fall=1 td=195n
meas tran phi2_end     when v(phi2)=$&half   fall=1 td=245n
meas tran phi2e_end    when v(phi2e)=$&half  fall=1 td=245n
meas tran phi2b_end    when v(phi2b)=$&half  rise=1 td=245n
meas tran phi2eb_end   when v(phi2eb)=$&half rise=1 td=245n

* phi1i runs from 350 ns to 400 ns (sel high)
meas tran phi1i_start   when v(phi1i)=$&half  rise=1 td=345n
meas tran phi1ib_start  when v(phi1ib)=$&half fall=1 td=345n
meas tran phi1i_end     when v(phi1i)=$&half  fall=1 td=395n
meas tran phi1ib_end    when v(phi1ib)=$&half rise=1 td=395n
meas tran phi2_end2     when v(phi2)=$&half   fall=1 td=345n
meas tran phi2e_end2    when v(phi2e)=$&half  fall=1 td=345n
meas tran phi2b_end2    when v(phi2b)=$&half  rise=1 td=345n
meas tran phi2eb_end2   when v(phi2eb)=$&half rise=1 td=345n
meas tran phi2_start2   when v(phi2)=$&half   rise=1 td=395n
meas tran phi2e_start2  when v(phi2e)=$&half  rise=1 td=395n
meas tran phi2b_start2  when v(phi2b)=$&half  fall=1 td=395n
meas tran phi2eb_start2 when v(phi2eb)=$&half fall=1 td=395n

* ---------------------------------------------------------------- non-overlap
let gaps = vector(16)
let gaps[0]  = phi2_start  - phi1_end
let gaps[1]  = phi2e_start - phi1_end
let gaps[2]  = phi2_start  - phi1e_end
let gaps[3]  = phi2e_start - phi1e_end
let gaps[4]  = phi2_start  - phi1r_end
let gaps[5]  = phi2e_start - phi1r_end
let gaps[6]  = phi1_start  - phi2_end
let gaps[7]  = phi1_start  - phi2e_end
let gaps[8]  = phi1e_start - phi2_end
let gaps[9]  = phi1e_start - phi2e_end
let gaps[10] = phi1r_start - phi2_end
let gaps[11] = phi1r_start - phi2e_end
let gaps[12] = phi2_start2 - phi1i_end
let gaps[13] = phi2e_start2 - phi1i_end
let gaps[14] = phi1i_start - phi2_end2
let gaps[15] = phi1i_start - phi2e_end2
let nonoverlap_min_ns = vecmin(gaps)*1e9
let nonoverlap_max_ns = vecmax(gaps)*1e9

* A gate stays on while either of its controls is active, so each switch
* pair is timed from the later end of its two controls to the earlier start.
let pairs = vector(16)
let pairs[0]  = min(phi2_start, phi2b_start)   - max(phi1_end, phi1b_end)
let pairs[1]  = min(phi2e_start, phi2eb_start) - max(phi1_end, phi1b_end)
let pairs[2]  = min(phi2_start, phi2b_start)   - max(phi1e_end, phi1eb_end)
let pairs[3]  = min(phi2e_start, phi2eb_start) - max(phi1e_end, phi1eb_end)
let pairs[4]  = min(phi2_start, phi2b_start)   - max(phi1r_end, phi1rb_end)
let pairs[5]  = min(phi2e_start, phi2eb_start) - max(phi1r_end, phi1rb_end)
let pairs[6]  = min(phi1_start, phi1b_start)   - max(phi2_end, phi2b_end)
let pairs[7]  = min(phi1_start, phi1b_start)   - max(phi2e_end, phi2eb_end)
let pairs[8]  = min(phi1e_start, phi1eb_start) - max(phi2_end, phi2b_end)
let pairs[9]  = min(phi1e_start, phi1eb_start) - max(phi2e_end, phi2eb_end)
let pairs[10] = min(phi1r_start, phi1rb_start) - max(phi2_end, phi2b_end)
let pairs[11] = min(phi1r_start, phi1rb_start) - max(phi2e_end, phi2eb_end)
let pairs[12] = min(phi2_start2, phi2b_start2)   - max(phi1i_end, phi1ib_end)
let pairs[13] = min(phi2e_start2, phi2eb_start2) - max(phi1i_end, phi1ib_end)
let pairs[14] = min(phi1i_start, phi1ib_start) - max(phi2_end2, phi2b_end2)
let pairs[15] = min(phi1i_start, phi1ib_start) - max(phi2e_end2, phi2eb_end2)
let nonoverlap_pair_min_ns = vecmin(pairs)*1e9

* ---------------------------------------------------------------- early lead
let leads = vector(4)
let leads[0] = phi1_end  - phi1e_end
let leads[1] = phi2_end  - phi2e_end
let leads[2] = phi1b_end - phi1eb_end
let leads[3] = phi2b_end - phi2eb_end
let lead_min_ns = vecmin(leads)*1e9
let lead_max_ns = vecmax(leads)*1e9

* ---------------------------------------------------------------- edges, 10 to 90 %
meas tran phi1_rise    trig v(phi1) val=$&low rise=1 td=245n targ v(phi1) val=$&high rise=1 td=245n
meas tran phi1_fall    trig v(phi1) val=$&high fall=1 td=195n targ v(phi1) val=$&low fall=1 td=195n
meas tran phi1b_rise   trig v(phi1b) val=$&low rise=1 td=195n targ v(phi1b) val=$&high rise=1 td=195n
meas tran phi1b_fall   trig v(phi1b) val=$&high fall=1 td=245n targ v(phi1b) val=$&low fall=1 td=245n
meas tran phi1e_rise   trig v(phi1e) val=$&low rise=1 td=245n targ v(phi1e) val=$&high rise=1 td=245n
meas tran phi1e_fall   trig v(phi1e) val=$&high fall=1 td=195n targ v(phi1e) val=$&low fall=1 td=195n
meas tran phi1eb_rise  trig v(phi1eb) val=$&low rise=1 td=195n targ v(phi1eb) val=$&high rise=1 td=195n
meas tran phi1eb_fall  trig v(phi1eb) val=$&high fall=1 td=245n targ v(phi1eb) val=$&low fall=1 td=245n
meas tran phi1r_rise   trig v(phi1r) val=$&low rise=1 td=245n targ v(phi1r) val=$&high rise=1 td=245n
meas tran phi1r_fall   trig v(phi1r) val=$&high fall=1 td=195n targ v(phi1r) val=$&low fall=1 td=195n
meas tran phi1rb_rise  trig v(phi1rb) val=$&low rise=1 td=195n targ v(phi1rb) val=$&high rise=1 td=195n
meas tran phi1rb_fall  trig v(phi1rb) val=$&high fall=1 td=245n targ v(phi1rb) val=$&low fall=1 td=245n
meas tran phi1i_rise   trig v(phi1i) val=$&low rise=1 td=345n targ v(phi1i) val=$&high rise=1 td=345n
meas tran phi1i_fall   trig v(phi1i) val=$&high fall=1 td=395n targ v(phi1i) val=$&low fall=1 td=395n
meas tran phi1ib_rise  trig v(phi1ib) val=$&low rise=1 td=395n targ v(phi1ib) val=$&high rise=1 td=395n
meas tran phi1ib_fall  trig v(phi1ib) val=$&high fall=1 td=345n targ v(phi1ib) val=$&low fall=1 td=345n
meas tran phi2_rise    trig v(phi2) val=$&low rise=1 td=195n targ v(phi2) val=$&high rise=1 td=195n
meas tran phi2_fall    trig v(phi2) val=$&high fall=1 td=245n targ v(phi2) val=$&low fall=1 td=245n
meas tran phi2b_rise   trig v(phi2b) val=$&low rise=1 td=245n targ v(phi2b) val=$&high rise=1 td=245n
meas tran phi2b_fall   trig v(phi2b) val=$&high fall=1 td=195n targ v(phi2b) val=$&low fall=1 td=195n
meas tran phi2e_rise   trig v(phi2e) val=$&low rise=1 td=195n targ v(phi2e) val=$&high rise=1 td=195n
meas tran phi2e_fall   trig v(phi2e) val=$&high fall=1 td=245n targ v(phi2e) val=$&low fall=1 td=245n
meas tran phi2eb_rise  trig v(phi2eb) val=$&low rise=1 td=245n targ v(phi2eb) val=$&high rise=1 td=245n
meas tran phi2eb_fall  trig v(phi2eb) val=$&high fall=1 td=195n targ v(phi2eb) val=$&low fall=1 td=195n
let edges = vector(24)
let edges[0]  = phi1_rise
let edges[1]  = phi1_fall
let edges[2]  = phi1b_rise
let edges[3]  = phi1b_fall
let edges[4]  = phi1e_rise
let edges[5]  = phi1e_fall
let edges[6]  = phi1eb_rise
let edges[7]  = phi1eb_fall
let edges[8]  = phi1r_rise
let edges[9]  = phi1r_fall
let edges[10] = phi1rb_rise
let edges[11] = phi1rb_fall
let edges[12] = phi1i_rise
let edges[13] = phi1i_fall
let edges[14] = phi1ib_rise
let edges[15] = phi1ib_fall
let edges[16] = phi2_rise
let edges[17] = phi2_fall
let edges[18] = phi2b_rise
let edges[19] = phi2b_fall
let edges[20] = phi2e_rise
let edges[21] = phi2e_fall
let edges[22] = phi2eb_rise
let edges[23] = phi2eb_fall
let edge_max_ns = vecmax(edges)*1e9

* ---------------------------------------------------------------- power
meas tran idvdd avg i(vdvdd) from=200n to=300n
let power_uw = -idvdd*v(dvdd)[0]*1e6

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "nonoverlap_pair_min_ns = $&nonoverlap_pair_min_ns"
echo "lead_min_ns = $&lead_min_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "power_uw = $&power_uw"
.endc
.end
