* trim_step: trim DAC step and range, referred to the stage output
* ------------------------------------------------------------------------------
* trim_step.sp   trim DAC step, ends and half step
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vxp1) v(vxn1) v(vxp2) v(vxn2)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Clock k holds one code: 0 warm-up at 64, 1 code 0, 2 code 127, 3 code 64,
* 4 code 64 with HALF, 5 code 63, 6 code 64 with the Cf bottoms stepped by
* +-delta at AMPLIFY rise, which calibrates VX against the output.
.param period = 12.5n
.param vcm    = {vdd/2}
.param vtop   = {vcm - 0.05}
.param vcmx   = {0.72*vdd}
.param delta  = 0.05
.param rtap   = 500
.param rsrc   = 100

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* supplies
vddd  vddd_src 0 {vddd}
rddd  vddd_src vddd 10

* ladder taps through an estimated tap impedance
vtap1   tap1_src  0 {vcm - 0.2 + 1*0.0125}
vtap2   tap2_src  0 {vcm - 0.2 + 2*0.0125}
vtap4   tap4_src  0 {vcm - 0.2 + 4*0.0125}
vtap8   tap8_src  0 {vcm - 0.2 + 8*0.0125}
vtap15  tap15_src 0 {vcm - 0.2 + 15*0.0125}
vtap29  tap29_src 0 {vcm - 0.2 + 29*0.0125}
vtap31  tap31_src 0 {vcm - 0.2 + 31*0.0125}
rtap1   tap1_src  tap1  {rtap}
rtap2   tap2_src  tap2  {rtap}
rtap4   tap4_src  tap4  {rtap}
rtap8   tap8_src  tap8  {rtap}
rtap15  tap15_src tap15 {rtap}
rtap29  tap29_src tap29 {rtap}
rtap31  tap31_src tap31 {rtap}

* top-plate levels
vvtop  vtop_src 0 {vtop}
rvtop  vtop_src vtop {rsrc}
vvcmx  vcmx_src 0 {vcmx}
rvcmx  vcmx_src vcmx {rsrc}

* clocks: TOP opens 0.45 ns before AMPLIFY rises
vtop_clk  top_src 0 pulse({vddd} 0 5.8n 80p 80p 6.67n {period})
rtop_clk  top_src top {rsrc}
vtop_b    topb_src 0 pulse(0 {vddd} 5.8n 80p 80p 6.67n {period})
rtop_b    topb_src top_b {rsrc}
vamp      amp_src 0 pulse(0 {vddd} 6.25n 100p 100p 5.95n {period})
ramp      amp_src amplify {rsrc}

* trim code, changed 1 ns into each sample phase
vt6    t6_src 0 pwl(0 {vddd} 13.5n {vddd} 13.6n 0 26n 0 26.1n {vddd}
+                  63.5n {vddd} 63.6n 0 76n 0 76.1n {vddd})
vt50   t50_src 0 pwl(0 0 26n 0 26.1n {vddd} 38.5n {vddd} 38.6n 0
+                  63.5n 0 63.6n {vddd} 76n {vddd} 76.1n 0)
vhalf  half_src 0 pwl(0 0 51n 0 51.1n {vddd} 63.5n {vddd} 63.6n 0)
rt6    t6_src t6 {rsrc}
rt50   t50_src t50 {rsrc}
rhalf  half_src half {rsrc}

* bottom plates of Cs and Cf, held except for the calibration step
vcs1   cs1 0 0.2
vcfp1  cfp1_src 0 pwl(0 0.2 81.25n 0.2 81.35n {0.2 + delta} 88.5n {0.2 + delta})
vcfn1  cfn1_src 0 pwl(0 0.2 81.25n 0.2 81.35n {0.2 - delta} 88.5n {0.2 - delta})
vcs2   cs2 0 {vcm}
vcfp2  cfp2_src 0 pwl(0 {vcm} 81.25n {vcm} 81.35n {vcm + delta} 88.5n {vcm + delta})
vcfn2  cfn2_src 0 pwl(0 {vcm} 81.25n {vcm} 81.35n {vcm - delta} 88.5n {vcm - delta})
rcsp1  cs1 csp1 {rsrc}
rcsn1  cs1 csn1 {rsrc}
rcfp1  cfp1_src cfp1 {rsrc}
rcfn1  cfn1_src cfn1 {rsrc}
rcsp2  cs2 csp2 {rsrc}
rcsn2  cs2 csn2 {rsrc}
rcfp2  cfp2_src cfp2 {rsrc}
rcfn2  cfn2_src cfn2 {rsrc}

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* stage 1
xcap1   csp1 cfp1 csn1 cfn1 vxp1 vxn1 cap_array1
xtrim1  vddd 0 vxp1 vxn1 t50 t50 t50 t50 t50 t50 t6 half amplify
+       tap1 tap2 tap4 tap8 tap15 tap29 tap31 trim_dac1

* stage 2 and 3
xcap2   csp2 cfp2 csn2 cfn2 vxp2 vxn2 cap_array23
xtrim2  vddd 0 vxp2 vxn2 t50 t50 t50 t50 t50 t50 t6 half amplify
+       tap1 tap2 tap4 tap8 tap15 tap29 tap31 trim_dac23

* top-plate switches, CMOS at VTOP for stage 1 and PMOS at VCMX for stages 2, 3
xtn1p  vxp1 top   vtop 0    sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xtp1p  vxp1 top_b vtop vddd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xtn1n  vxn1 top   vtop 0    sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xtp1n  vxn1 top_b vtop vddd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xtp2p  vxp2 top_b vcmx vddd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xtp2n  vxn2 top_b vcmx vddd sg13_lv_pmos w=10u l=0.13u ng=2 m=1

* detector input pair as VX load
xzp1  0 vxp1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xzn1  0 vxn1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xzp2  0 vxp2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xzn2  0 vxn2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 88n
let vd1 = v(vxp1) - v(vxn1)
let vd2 = v(vxp2) - v(vxn2)

* VX change over each amplify phase
meas tran b1_0   find vd1 at=18.7n
meas tran e1_0   find vd1 at=24.75n
meas tran b1_127 find vd1 at=31.2n
meas tran e1_127 find vd1 at=37.25n
meas tran b1_64  find vd1 at=43.7n
meas tran e1_64  find vd1 at=49.75n
meas tran b1_h   find vd1 at=56.2n
meas tran e1_h   find vd1 at=62.25n
meas tran b1_63  find vd1 at=68.7n
meas tran e1_63  find vd1 at=74.75n
meas tran b1_c   find vd1 at=81.2n
meas tran e1_c   find vd1 at=87.25n
meas tran b2_0   find vd2 at=18.7n
meas tran e2_0   find vd2 at=24.75n
meas tran b2_127 find vd2 at=31.2n
meas tran e2_127 find vd2 at=37.25n
meas tran b2_64  find vd2 at=43.7n
meas tran e2_64  find vd2 at=49.75n
meas tran b2_h   find vd2 at=56.2n
meas tran e2_h   find vd2 at=62.25n
meas tran b2_63  find vd2 at=68.7n
meas tran e2_63  find vd2 at=74.75n
meas tran b2_c   find vd2 at=81.2n
meas tran e2_c   find vd2 at=87.25n

* output-referred trim: -dVX * (2 delta) / dVX(calibration step)
let gain1 = 2*0.05 / ((e1_c - b1_c) - (e1_64 - b1_64))
let gain2 = 2*0.05 / ((e2_c - b2_c) - (e2_64 - b2_64))
let low1   = -1000 * gain1 * (e1_0 - b1_0)
let high1  = -1000 * gain1 * (e1_127 - b1_127)
let mid1   = -1000 * gain1 * (e1_64 - b1_64)
let half1  = -1000 * gain1 * (e1_h - b1_h) - mid1
let below1 = -1000 * gain1 * (e1_63 - b1_63)
let low23  = -1000 * gain2 * (e2_0 - b2_0)
let high23 = -1000 * gain2 * (e2_127 - b2_127)
let mid23  = -1000 * gain2 * (e2_64 - b2_64)
let half23 = -1000 * gain2 * (e2_h - b2_h) - mid23
let below23 = -1000 * gain2 * (e2_63 - b2_63)
let step1  = (high1 - low1) / 127
let step23 = (high23 - low23) / 127
let low    = low1 * (low1 ge low23) + low23 * (low1 lt low23)
let high   = high1 * (high1 le high23) + high23 * (high1 gt high23)
let midstep1  = mid1 - below1
let midstep23 = mid23 - below23

echo "step1_mv = $&step1"
echo "step23_mv = $&step23"
echo "low_mv = $&low"
echo "high_mv = $&high"
echo "half1_mv = $&half1"
echo "half23_mv = $&half23"
echo "low1_mv = $&low1"
echo "high1_mv = $&high1"
echo "mid1_mv = $&mid1"
echo "midstep1_mv = $&midstep1"
echo "low23_mv = $&low23"
echo "high23_mv = $&high23"
echo "mid23_mv = $&mid23"
echo "midstep23_mv = $&midstep23"
.endc

.end
