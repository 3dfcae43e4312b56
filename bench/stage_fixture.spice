* ------------------------------------------------------------------------------
* stage_fixture.spice   stage 1 loaded by stage 2, with shared blocks
* ------------------------------------------------------------------------------
* A deck that includes this file sets trim1 (the stage-1 trim code), half1
* (its half step, 0 or 1) and hold (time for which CLK is held low before its
* first period), drives vinp_src and vinn_src, and runs its own transient
* with uic. Stage 2 runs as in the core, with its trim at 64 and ZERO low.

.include $ROOT/spice/mdac_stage1.spice
.include $ROOT/spice/mdac_stage23.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* The stages have no practical operating point, so the decks start from zero
* with uic while supplies, references and bias ramp up. Top plates and held
* outputs have no DC path while their switches are open, so every node gets
* 1 Tohm to ground.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Fixture parameters
* ------------------------------------------------------------------------------
.param period  = 12.5n                  $ 80 MS/s
.param edge    = 50p                    $ clock edges
.param vcm_ref = {vdd/2}
.param vcm_in  = 0.2                    $ input common mode
.param rsupply = 0.5                    $ supply source impedance
.param rref    = 5                      $ reference source impedance
.param cref    = 200p                   $ reference decoupling on the board
.param rsignal = 25                     $ input and clock source impedance
.param power_up = 10n                   $ supply and reference ramp
.param settle  = 150n                   $ bias settling after power-up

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
iibias  vdda ibias pwl(0 0 {power_up} 20u)
ribias  vdda ibias 1meg

* ------------------------------------------------------------------------------
* Clock, input and trim codes
* ------------------------------------------------------------------------------
vclk    clk_src 0 pulse(0 {vddd} {hold + period/2} {edge} {edge} {period/2 - edge} {period})
rclk    clk_src clk {rsignal}
rvinp   vinp_src vinp {rsignal}
rvinn   vinn_src vinn {rsignal}
vt10    t10 0 {vddd*(floor(trim1/1)-2*floor(trim1/2))}
vt11    t11 0 {vddd*(floor(trim1/2)-2*floor(trim1/4))}
vt12    t12 0 {vddd*(floor(trim1/4)-2*floor(trim1/8))}
vt13    t13 0 {vddd*(floor(trim1/8)-2*floor(trim1/16))}
vt14    t14 0 {vddd*(floor(trim1/16)-2*floor(trim1/32))}
vt15    t15 0 {vddd*(floor(trim1/32)-2*floor(trim1/64))}
vt16    t16 0 {vddd*(floor(trim1/64)-2*floor(trim1/128))}
vhalf1  half1 0 {vddd*half1}
vt26    t26 0 {vddd}
vlow    low 0 0

* ------------------------------------------------------------------------------
* Shared blocks and the two stages
* ------------------------------------------------------------------------------
xclock  vddd 0 clk phi1 phi1e phi2 phi2e phi1e_b phi1_b clock_gen
xbias   vdda 0 ibias biasp biaspc biasn biasnc vcmx bias
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 ref1p ref1n ladder

xstage1 vdda 0 vddd 0 vinp vinn out1p out1n vrefp vcm vrefn tap12 ref1p ref1n
+ phi1 phi1_b phi1e phi1e_b phi2 phi2e biasp biaspc biasn biasnc
+ t10 t11 t12 t13 t14 t15 t16 half1 tap1 tap2 tap4 tap8 tap15 tap29 tap31
+ d1up d1dn done1 mdac_stage1

xstage2 vdda 0 vddd 0 out1p out1n out2p out2n vrefp vcm vrefn vcmx tap12 tap20
+ phi2 phi1 phi1e done1 low biasp biaspc biasn biasnc
+ low low low low low low t26 low tap1 tap2 tap4 tap8 tap15 tap29 tap31
+ d2up d2dn done2 mdac_stage23
