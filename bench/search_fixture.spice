* ------------------------------------------------------------------------------
* search_fixture.spice   one stage's trim search, shared sources
* ------------------------------------------------------------------------------
* A deck that includes this file adds the stage under search and its load,
* with the stage's trim on t0 to t6, HALF and ZERO on half, and the held
* residue on node held. The deck's .control block sets trim by alterparam.

.include $ROOT/spice/mdac_stage1.spice
.include $ROOT/spice/mdac_stage23.spice
.include $ROOT/spice/flash.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* The stages have no practical operating point, so every trial starts from
* zero with uic while supplies, references and bias ramp up, and every node
* gets 1 Tohm to ground.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Fixture parameters
* ------------------------------------------------------------------------------
.param trim     = 64
.param period   = 12.5n                 $ 80 MS/s
.param edge     = 50p
.param vcm_ref  = {vdd/2}
.param vcm_in   = 0.2                   $ stage-1 input common mode
.param rsupply  = 0.5
.param rref     = 5
.param cref     = 200p
.param rsignal  = 25
.param ibias    = 20u
.param power_up = 10n

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vvdda   vdda_src 0 pwl(0 0 {power_up} {vdd})
rvdda   vdda_src vdda {rsupply}
vvddd   vddd_src 0 pwl(0 0 {power_up} {vddd})
rvddd   vddd_src vddd {rsupply}
vvrefp  vrefp_src 0 pwl(0 0 {power_up} {vcm_ref + 0.2})
rvrefp  vrefp_src vrefp {rref}
cvrefp  vrefp 0 {cref}
vvrefn  vrefn_src 0 pwl(0 0 {power_up} {vcm_ref - 0.2})
rvrefn  vrefn_src vrefn {rref}
cvrefn  vrefn 0 {cref}
vvcm    vcm_src 0 pwl(0 0 {power_up} {vcm_ref})
rvcm    vcm_src vcm {rref}
cvcm    vcm 0 {cref}
iibias  vdda ibias pwl(0 0 {power_up} {ibias})
ribias  vdda ibias 1meg

* ------------------------------------------------------------------------------
* Clock and trim code
* ------------------------------------------------------------------------------
vclk    clk_src 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2 - edge} {period})
rclk    clk_src clk {rsignal}
vt0     t0 0 {vddd*(floor(trim/1)-2*floor(trim/2))}
vt1     t1 0 {vddd*(floor(trim/2)-2*floor(trim/4))}
vt2     t2 0 {vddd*(floor(trim/4)-2*floor(trim/8))}
vt3     t3 0 {vddd*(floor(trim/8)-2*floor(trim/16))}
vt4     t4 0 {vddd*(floor(trim/16)-2*floor(trim/32))}
vt5     t5 0 {vddd*(floor(trim/32)-2*floor(trim/64))}
vt6     t6 0 {vddd*(floor(trim/64)-2*floor(trim/128))}
vhalf   half 0 {vddd}
vhigh   high 0 {vddd}
vlow    low 0 0

* ------------------------------------------------------------------------------
* Shared blocks
* ------------------------------------------------------------------------------
xclock  vddd 0 clk phi1 phi1e phi2 phi2e phi1e_b phi1_b clock_gen
xbias   vdda 0 ibias biasp biaspc biasn biasnc vcmx bias
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 ref1p ref1n ladder

* ------------------------------------------------------------------------------
* Search probes
* ------------------------------------------------------------------------------
bdone   done_level 0 v=v(done_dut) - v(vddd)/2
