* switch_r: feedback and VCM switch resistance at mid-rail
* ------------------------------------------------------------------------------
* switch_r.sp   Cf-to-OUT and Cs-to-VCM switch resistance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vcm) v(cfp1) v(cfn1) v(outp1) v(outn1) v(csp1) v(csn1)
+     v(cfp2) v(cfn2) v(outp2) v(outn2) v(csp2) v(csn2)
+     i(vmfp1) i(vmfn1) i(vmsp1) i(vmsn1) i(vmfp2) i(vmfn2) i(vmsp2) i(vmsn2)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Both cells amplify with MID set. OUT and VCM sit at mid-rail, and the Cf and
* Cs bottoms are held 5 mV above them, so each switch carries a small current.
.param vcm    = {vdd/2}
.param vtop   = {vcm - 0.05}
.param vcmx   = {0.72*vdd}
.param rsrc   = 50
.param offset = 5m

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vddd  vddd_src 0 {vddd}
rddd  vddd_src vddd 10

vrefp  refp_src 0 {vcm + 0.2}
vvcm   vcm_src  0 {vcm}
vrefn  refn_src 0 {vcm - 0.2}
vvtop  vtop_src 0 {vtop}
vvcmx  vcmx_src 0 {vcmx}
rrefp  refp_src vrefp {rsrc}
rvcm   vcm_src  vcm   {rsrc}
rrefn  refn_src vrefn {rsrc}
rvtop  vtop_src vtop  {rsrc}
rvcmx  vcmx_src vcmx  {rsrc}

* controls: AMPLIFY and MID rise at 1 ns, the rest stay low
vhigh  high_src 0 pwl(0 0 1n 0 1.1n {vddd})
rhigh  high_src high {rsrc}

* OUT held at VCM, bottoms 5 mV above
vout   out_src 0 {vcm}
routp1 out_src outp1 {rsrc}
routn1 out_src outn1 {rsrc}
routp2 out_src outp2 {rsrc}
routn2 out_src outn2 {rsrc}
vbot   bot_src 0 {vcm + offset}
vmfp1  bot_src cfp1 0
vmfn1  bot_src cfn1 0
vmsp1  bot_src csp1 0
vmsn1  bot_src csn1 0
vmfp2  bot_src cfp2 0
vmfn2  bot_src cfn2 0
vmsp2  bot_src csp2 0
vmsn2  bot_src csn2 0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xsw1  vddd 0 csp1 cfp1 vxp1 outp1 csn1 cfn1 vxn1 outn1 vrefp vcm vrefn vtop
+     0 high 0 high 0 0 mdac_switches1
xsw2  vddd 0 csp2 cfp2 vxp2 outp2 csn2 cfn2 vxn2 outn2 vrefp vcm vrefn vcmx
+     0 0 0 high 0 high 0 0 boot2 mdac_switches23

* top plates through the detector's input pair as load
xzp1  0 vxp1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xzn1  0 vxn1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xzp2  0 vxp2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xzn2  0 vxn2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 10n

let rfp1_v = (v(cfp1) - v(outp1)) / i(vmfp1)
meas tran rfp1 find rfp1_v at=9n
let rfn1_v = (v(cfn1) - v(outn1)) / i(vmfn1)
meas tran rfn1 find rfn1_v at=9n
let rsp1_v = (v(csp1) - v(vcm)) / i(vmsp1)
meas tran rsp1 find rsp1_v at=9n
let rsn1_v = (v(csn1) - v(vcm)) / i(vmsn1)
meas tran rsn1 find rsn1_v at=9n
let rfp2_v = (v(cfp2) - v(outp2)) / i(vmfp2)
meas tran rfp2 find rfp2_v at=9n
let rfn2_v = (v(cfn2) - v(outn2)) / i(vmfn2)
meas tran rfn2 find rfn2_v at=9n
let rsp2_v = (v(csp2) - v(vcm)) / i(vmsp2)
meas tran rsp2 find rsp2_v at=9n
let rsn2_v = (v(csn2) - v(vcm)) / i(vmsn2)
meas tran rsn2 find rsn2_v at=9n

let rf1   = rfp1 * (rfp1 ge rfn1) + rfn1 * (rfp1 lt rfn1)
let rf23  = rfp2 * (rfp2 ge rfn2) + rfn2 * (rfp2 lt rfn2)
let rvcm1 = rsp1 * (rsp1 ge rsn1) + rsn1 * (rsp1 lt rsn1)
let rvcm23 = rsp2 * (rsp2 ge rsn2) + rsn2 * (rsp2 lt rsn2)
let rf    = rf1 * (rf1 ge rf23) + rf23 * (rf1 lt rf23)
let rvcm  = rvcm1 * (rvcm1 ge rvcm23) + rvcm23 * (rvcm1 lt rvcm23)

echo "rf_ohm = $&rf"
echo "rvcm_ohm = $&rvcm"
echo "rf1_ohm = $&rf1"
echo "rvcm1_ohm = $&rvcm1"
echo "rf23_ohm = $&rf23"
echo "rvcm23_ohm = $&rvcm23"
.endc

.end
