* switch_r: feedback and VCM switch resistance and boost device stress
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
+     v(vddd)
+     v(xsw1.boot_fp) v(xsw1.top_fp) v(xsw1.bottom_fp) v(xsw1.ctl_fp) v(xsw1.pull_fp)
+     v(xsw1.boot_fn) v(xsw1.top_fn) v(xsw1.bottom_fn) v(xsw1.ctl_fn) v(xsw1.pull_fn)
+     v(xsw1.boot_vcm) v(xsw1.top_vcm) v(xsw1.bottom_vcm) v(xsw1.ctl_vcm) v(xsw1.pull_vcm)
+     v(xsw1.amp_t) v(xsw1.mid_t) v(xsw1.hold_amp) v(xsw1.hold_mid) v(xsw1.lift_amp) v(xsw1.lift_mid)
+     v(xsw2.boot_fp) v(xsw2.top_fp) v(xsw2.bottom_fp) v(xsw2.ctl_fp) v(xsw2.pull_fp)
+     v(xsw2.boot_fn) v(xsw2.top_fn) v(xsw2.bottom_fn) v(xsw2.ctl_fn) v(xsw2.pull_fn)
+     v(xsw2.boot_vcm) v(xsw2.top_vcm) v(xsw2.bottom_vcm) v(xsw2.ctl_vcm) v(xsw2.pull_vcm)
+     v(xsw2.amp_t) v(xsw2.mid_t) v(xsw2.hold_amp) v(xsw2.hold_mid) v(xsw2.lift_amp) v(xsw2.lift_mid)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Both cells amplify with MID set, clocked at 80 MHz so that the gate boosts
* recharge in every sample phase. Amplify phase 2 holds OUT at VCM, phase 3
* puts OUTP 0.23 V above VCM and OUTN 0.23 V below, and phase 4 swaps them.
* The Cf and Cs bottoms are held 5 mV above their switch's other side.
.param period = 12.5n
.param vcm    = {vdd/2}
.param vtop   = {vcm - 0.05}
.param vcmx   = {0.72*vdd}
.param swing  = 0.23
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

* controls: AMPLIFY and MID high 1 ns into each period, the rest low
vhigh  high_src 0 pulse(0 {vddd} 1n 100p 100p 5.95n {period})
rhigh  high_src high {rsrc}

* OUT levels, changed in the sample phases
vop    op_src 0 pwl(0 {vcm} 22n {vcm} 22.2n {vcm + swing} 35n {vcm + swing}
+                  35.2n {vcm - swing})
von    on_src 0 pwl(0 {vcm} 22n {vcm} 22.2n {vcm - swing} 35n {vcm - swing}
+                  35.2n {vcm + swing})
routp1 op_src outp1 {rsrc}
routn1 on_src outn1 {rsrc}
routp2 op_src outp2 {rsrc}
routn2 on_src outn2 {rsrc}

* Cf bottoms 5 mV above OUT, Cs bottoms 5 mV above VCM
efp    fp_src 0 op_src 0 1
vbp    bp_src fp_src {offset}
efn    fn_src 0 on_src 0 1
vbn    bn_src fn_src {offset}
vbs    bs_src 0 {vcm + offset}
vmfp1  bp_src cfp1 0
vmfn1  bn_src cfn1 0
vmsp1  bs_src csp1 0
vmsn1  bs_src csn1 0
vmfp2  bp_src cfp2 0
vmfn2  bn_src cfn2 0
vmsp2  bs_src csp2 0
vmsn2  bs_src csn2 0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xsw1  vddd 0 csp1 cfp1 vxp1 outp1 csn1 cfn1 vxn1 outn1 vrefp vcm vrefn vtop
+     0 high 0 high 0 0 mdac_switches1
xsw2  vddd 0 csp2 cfp2 vxp2 outp2 csn2 cfn2 vxn2 outn2 vrefp vcm vrefn vcmx
+     0 0 0 high 0 high 0 0 boot2 fire2 mdac_switches23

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
tran 10p 45n

* resistance of each switch
let rfp1_v = (v(cfp1) - v(outp1)) / i(vmfp1)
let rfn1_v = (v(cfn1) - v(outn1)) / i(vmfn1)
let rfp2_v = (v(cfp2) - v(outp2)) / i(vmfp2)
let rfn2_v = (v(cfn2) - v(outn2)) / i(vmfn2)
let rsp1_v = (v(csp1) - v(vcm)) / i(vmsp1)
let rsn1_v = (v(csn1) - v(vcm)) / i(vmsn1)
let rsp2_v = (v(csp2) - v(vcm)) / i(vmsp2)
let rsn2_v = (v(csn2) - v(vcm)) / i(vmsn2)

* mid-rail, end of amplify phase 2
meas tran rfp1 find rfp1_v at=19.3n
meas tran rfn1 find rfn1_v at=19.3n
meas tran rfp2 find rfp2_v at=19.3n
meas tran rfn2 find rfn2_v at=19.3n
meas tran rsp1 find rsp1_v at=19.3n
meas tran rsn1 find rsn1_v at=19.3n
meas tran rsp2 find rsp2_v at=19.3n
meas tran rsn2 find rsn2_v at=19.3n

* residue swing, end of amplify phases 3 and 4
meas tran rfp1_hi find rfp1_v at=31.8n
meas tran rfn1_lo find rfn1_v at=31.8n
meas tran rfp2_hi find rfp2_v at=31.8n
meas tran rfn2_lo find rfn2_v at=31.8n
meas tran rfp1_lo find rfp1_v at=44.3n
meas tran rfn1_hi find rfn1_v at=44.3n
meas tran rfp2_lo find rfp2_v at=44.3n
meas tran rfn2_hi find rfn2_v at=44.3n

* worst cases; spread is the largest change of one switch over the swing
compose rmid   values $&rfp1 $&rfn1 $&rfp2 $&rfn2
compose rvcms  values $&rsp1 $&rsn1 $&rsp2 $&rsn2
compose rmid1  values $&rfp1 $&rfn1
compose rvcms1 values $&rsp1 $&rsn1
compose rmid23 values $&rfp2 $&rfn2
compose rvcms23 values $&rsp2 $&rsn2
compose rall   values $&rfp1_hi $&rfn1_lo $&rfp2_hi $&rfn2_lo $&rfp1_lo $&rfn1_hi $&rfp2_lo $&rfn2_hi
compose sp1    values $&rfp1 $&rfp1_hi $&rfp1_lo
compose sn1    values $&rfn1 $&rfn1_hi $&rfn1_lo
compose sp2    values $&rfp2 $&rfp2_hi $&rfp2_lo
compose sn2    values $&rfn2 $&rfn2_hi $&rfn2_lo
compose spread values {vecmax(sp1) - vecmin(sp1)} {vecmax(sn1) - vecmin(sn1)} {vecmax(sp2) - vecmin(sp2)} {vecmax(sn2) - vecmin(sn2)}
let rf      = vecmax(rmid)
let rvcm    = vecmax(rvcms)
let rf1     = vecmax(rmid1)
let rvcm1   = vecmax(rvcms1)
let rf23    = vecmax(rmid23)
let rvcm23  = vecmax(rvcms23)
let rswing  = vecmax(rall)
let rspread = vecmax(spread)

echo "rf_ohm = $&rf"
echo "rvcm_ohm = $&rvcm"
echo "rf1_ohm = $&rf1"
echo "rvcm1_ohm = $&rvcm1"
echo "rf23_ohm = $&rf23"
echo "rvcm23_ohm = $&rvcm23"
echo "rf_swing_ohm = $&rswing"
echo "rf_spread_ohm = $&rspread"

* largest gate-source, gate-drain or drain-source voltage of any boost device,
* main switch, hold or lift device of the six boosted gates
let stress = 0
foreach k 1 2
  let boot = v(xsw{$k}.boot_fp)
  let top  = v(xsw{$k}.top_fp)
  let bot  = v(xsw{$k}.bottom_fp)
  let ctl  = v(xsw{$k}.ctl_fp)
  let pull = v(xsw{$k}.pull_fp)
  let gate = v(xsw{$k}.amp_t)
  let hold = v(xsw{$k}.hold_amp)
  let lift = v(xsw{$k}.lift_amp)
  let node = v(outp{$k})
  let swa  = v(cfp{$k})
  let swb  = v(cfp{$k})
  compose pairs values {vecmax(abs(boot - top))} {vecmax(abs(v(vddd) - top))} {vecmax(abs(ctl - top))}
+ {vecmax(abs(boot - bot))} {vecmax(abs(boot - ctl))} {vecmax(abs(gate - bot))} {vecmax(abs(gate - ctl))}
+ {vecmax(abs(v(vddd) - ctl))} {vecmax(abs(v(vddd) - boot))} {vecmax(abs(boot - pull))} {vecmax(abs(boot - node))}
+ {vecmax(abs(boot - swa))} {vecmax(abs(boot - swb))} {vecmax(abs(hold - bot))} {vecmax(abs(lift - bot))}
+ {vecmax(abs(lift - node))}
  if vecmax(pairs) > stress
    let stress = vecmax(pairs)
  end
end
foreach k 1 2
  let boot = v(xsw{$k}.boot_fn)
  let top  = v(xsw{$k}.top_fn)
  let bot  = v(xsw{$k}.bottom_fn)
  let ctl  = v(xsw{$k}.ctl_fn)
  let pull = v(xsw{$k}.pull_fn)
  let gate = v(xsw{$k}.amp_t)
  let hold = v(xsw{$k}.hold_amp)
  let lift = v(xsw{$k}.lift_amp)
  let node = v(outn{$k})
  let swa  = v(cfn{$k})
  let swb  = v(cfn{$k})
  compose pairs values {vecmax(abs(boot - top))} {vecmax(abs(v(vddd) - top))} {vecmax(abs(ctl - top))}
+ {vecmax(abs(boot - bot))} {vecmax(abs(boot - ctl))} {vecmax(abs(gate - bot))} {vecmax(abs(gate - ctl))}
+ {vecmax(abs(v(vddd) - ctl))} {vecmax(abs(v(vddd) - boot))} {vecmax(abs(boot - pull))} {vecmax(abs(boot - node))}
+ {vecmax(abs(boot - swa))} {vecmax(abs(boot - swb))} {vecmax(abs(hold - bot))} {vecmax(abs(lift - bot))}
+ {vecmax(abs(lift - node))}
  if vecmax(pairs) > stress
    let stress = vecmax(pairs)
  end
end
foreach k 1 2
  let boot = v(xsw{$k}.boot_vcm)
  let top  = v(xsw{$k}.top_vcm)
  let bot  = v(xsw{$k}.bottom_vcm)
  let ctl  = v(xsw{$k}.ctl_vcm)
  let pull = v(xsw{$k}.pull_vcm)
  let gate = v(xsw{$k}.mid_t)
  let hold = v(xsw{$k}.hold_mid)
  let lift = v(xsw{$k}.lift_mid)
  let node = v(vcm)
  let swa  = v(csp{$k})
  let swb  = v(csn{$k})
  compose pairs values {vecmax(abs(boot - top))} {vecmax(abs(v(vddd) - top))} {vecmax(abs(ctl - top))}
+ {vecmax(abs(boot - bot))} {vecmax(abs(boot - ctl))} {vecmax(abs(gate - bot))} {vecmax(abs(gate - ctl))}
+ {vecmax(abs(v(vddd) - ctl))} {vecmax(abs(v(vddd) - boot))} {vecmax(abs(boot - pull))} {vecmax(abs(boot - node))}
+ {vecmax(abs(boot - swa))} {vecmax(abs(boot - swb))} {vecmax(abs(hold - bot))} {vecmax(abs(lift - bot))}
+ {vecmax(abs(lift - node))}
  if vecmax(pairs) > stress
    let stress = vecmax(pairs)
  end
end
echo "boost_stress_v = $&stress"
.endc

.end
