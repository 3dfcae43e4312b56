* ------------------------------------------------------------------------------
* search_stage2.spice   stage 2 under search, loaded by stage 3
* ------------------------------------------------------------------------------
* ZERO samples VCM on both sides, so the input is tied to the residue common
* mode. DONEIN stands in for stage 1's DONE at its shorted-input timing.

.param done_delay = 6.1n                $ stage-1 DONE after the CLK fall, from its search at tt
.param done_width = 7.4n                $ it falls at stage 1's next preset

vvin    vin_src 0 {vcm_ref}
rvinp   vin_src vinp {rsignal}
rvinn   vin_src vinn {rsignal}
vdonein donein 0 pulse(0 {vddd} {period + done_delay} {edge} {edge} {done_width} {period})

xstage2 vdda 0 vddd 0 vinp vinn out2p out2n vrefp vcm vrefn vcmx tap12 tap20
+ phi2 phi1 phi1e donein half biasp biaspc biasn biasnc
+ t0 t1 t2 t3 t4 t5 t6 half tap1 tap2 tap4 tap8 tap15 tap29 tap31
+ d2up d2dn done_dut mdac_stage23

xstage3 vdda 0 vddd 0 out2p out2n out3p out3n vrefp vcm vrefn vcmx tap12 tap20
+ phi1 phi2 phi2e done_dut low biasp biaspc biasn biasnc
+ low low low low low low high low tap1 tap2 tap4 tap8 tap15 tap29 tap31
+ d3up d3dn done3 mdac_stage23

* residue held on stage 3's sampling capacitors
bheld   held 0 v=v(xstage3.csp) - v(xstage3.csn)
