ota_headroom: OTA saturation margin at full swing on a low supply
* ----------------------------------------------------------------------------
* ota_headroom.sp
* Saturation margins at +-0.15 V swing, supply 50 mV low
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* The supply sits 50 mV under the corner value, where the supply-rejection
* square takes it.
vavdd avdd 0 {vdd-0.05}
vdvdd dvdd 0 {vdd_digital}
vvcm  vcm_src 0 0.6
rvcm  vcm_src vcm 100

* ---------------------------------------------------------------- bias
iiref 0 iref 10u
riref iref 0 100meg
xbias iref vcmi vbp vbp2 vbn1 vbn2 vbnc vbn_cmp avdd 0 bias

* ---------------------------------------------------------------- ota
vinp inp_src vcmi dc 0
vinn inn_src vcmi dc 0
rinp inp_src inp 100
rinn inn_src inn 100
xcore inp inn outp outn x1p x1n ctrl1 ctrl2 vbp vbnc avdd 0 ota_core
xcm1  x1p x1n ctrl1 vbn2 vbn1 dvdd 0 0 ota_cmfb_low
xcm2  outp outn ctrl2 vcm vbp2 dvdd 0 0 dvdd dvdd 0 ota_cmfb
xcc   outp outn x1p x1n 0 ota_miller_residue
clp outp 0 1p
cln outn 0 1p

* ---------------------------------------------------------------- refresh average
* The sense nodes float in DC. The refresh caps, 100 fF per side, are
* replaced by their cycle average, 1/(2 fclk Cr) with Cr of 50 fF, in series
* with the voltage that they store, which is read from the bias block before
* the final operating point.
.param req = {1/(2*10meg*50f)}
rr1p x1p  b1p {req}
rr1n x1n  b1n {req}
vb1p b1p  ctrl1 0.07
vb1n b1n  ctrl1 0.07
rr2p outp b2p {req}
rr2n outn b2n {req}
vb2p b2p  ctrl2 0
vb2n b2n  ctrl2 0

.control
set num_threads=1
op
let s1 = v(vbn2) - v(vbn1)
let s2 = v(vcm) - v(vbp2)
alter vb1p dc = s1
alter vb1n dc = s1
alter vb2p dc = s2
alter vb2n dc = s2

* ---------------------------------------------------------------- swing
* Bisect the differential input for outp - outn = target, both signs.
let least = 1000
set least = 1000
foreach target 0.3 -0.3
  set lo = -0.01
  set hi = 0.01
  repeat 40
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    let half = mid/2
    alter vinp dc = half
    alter vinn dc = -half
    op
    let d = v(outp) - v(outn) - $target
    if d < 0
      set lo = "$mid"
    else
      set hi = "$mid"
    end
  end
  echo "swing $target: outp $&v(outp) outn $&v(outn) vcmi $&v(vcmi) tail $&v(xcore.tail)"
  let worst = 1
  let m = @n.xcore.xm0.nsg13_lv_pmos[vds] - @n.xcore.xm0.nsg13_lv_pmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm0"
  end
  let m = @n.xcore.xm1.nsg13_lv_pmos[vds] - @n.xcore.xm1.nsg13_lv_pmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm1"
  end
  let m = @n.xcore.xm2.nsg13_lv_pmos[vds] - @n.xcore.xm2.nsg13_lv_pmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm2"
  end
  let m = @n.xcore.xm3c.nsg13_lv_nmos[vds] - @n.xcore.xm3c.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm3c"
  end
  let m = @n.xcore.xm4c.nsg13_lv_nmos[vds] - @n.xcore.xm4c.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm4c"
  end
  let m = @n.xcore.xm3.nsg13_lv_nmos[vds] - @n.xcore.xm3.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm3"
  end
  let m = @n.xcore.xm4.nsg13_lv_nmos[vds] - @n.xcore.xm4.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm4"
  end
  let m = @n.xcore.xm5.nsg13_lv_nmos[vds] - @n.xcore.xm5.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm5"
  end
  let m = @n.xcore.xm6.nsg13_lv_nmos[vds] - @n.xcore.xm6.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm6"
  end
  let m = @n.xcore.xm5c.nsg13_lv_nmos[vds] - @n.xcore.xm5c.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm5c"
  end
  let m = @n.xcore.xm6c.nsg13_lv_nmos[vds] - @n.xcore.xm6c.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm6c"
  end
  let m = @n.xcore.xm7.nsg13_lv_pmos[vds] - @n.xcore.xm7.nsg13_lv_pmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm7"
  end
  let m = @n.xcore.xm8.nsg13_lv_pmos[vds] - @n.xcore.xm8.nsg13_lv_pmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm8"
  end
  let m = @n.xcore.xm7c.nsg13_lv_pmos[vds] - @n.xcore.xm7c.nsg13_lv_pmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm7c"
  end
  let m = @n.xcore.xm8c.nsg13_lv_pmos[vds] - @n.xcore.xm8c.nsg13_lv_pmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm8c"
  end
  let m = @n.xcore.xm5r.nsg13_lv_nmos[vds] - @n.xcore.xm5r.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm5r"
  end
  let m = @n.xcore.xm6r.nsg13_lv_nmos[vds] - @n.xcore.xm6r.nsg13_lv_nmos[vdss]
  if m < worst
    let worst = m
    set weakest = "xm6r"
  end
  let worst = 1000*worst
  echo "margin at $target: $&worst mV, $weakest"
  let w = $&worst
  if w < $least
    set least = "$&w"
  end
end
echo "headroom_mv = $least"
.endc
.end
