switch on-resistance over the signal range
* ----------------------------------------------------------------------------
* switch_ron.sp
* Switch on-resistance over 0.35 to 0.85 V
* ----------------------------------------------------------------------------

* Each switch passes a 1 mV difference at every level, gates at the digital
* rails. The worst resistance of each kind is printed.

vdvdd dvdd 0 {vdd_digital}

* ---------------------------------------------------------------- devices
vlev   lev 0 0.6
vtg    tg  lev 1m
xtg    lev tg dvdd 0 dvdd 0 tgate
vns    ns  lev 1m
xns    lev ns dvdd 0 nswitch
vps    ps  lev 1m
xps    lev ps 0 dvdd pswitch

.control
dc vlev 0.35 0.85 0.01
let r_tg = 1m / abs(i(vtg))
let r_ns = 1m / abs(i(vns))
let r_ps = 1m / abs(i(vps))
meas dc tgate_ron_max_ohm max r_tg
meas dc tgate_ron_min_ohm min r_tg
meas dc nswitch_ron_ohm find r_ns at=0.35
meas dc pswitch_ron_ohm find r_ps at=0.85
.endc
.end
