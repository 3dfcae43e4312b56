* ------------------------------------------------------------------------------
* search_stage1.spice   stage 1 under search, loaded by stage 2
* ------------------------------------------------------------------------------
* The input is shorted at the stage-1 input common mode. Stage 2 samples the
* residue as in the core, with its trim at 64 and ZERO low.

vvin    vin_src 0 {vcm_in}
rvinp   vin_src vinp {rsignal}
rvinn   vin_src vinn {rsignal}

xstage1 vdda 0 vddd 0 vinp vinn out1p out1n vrefp vcm vrefn tap12 ref1p ref1n
+ phi1 phi1_b phi1e phi1e_b phi2 phi2e biasp biaspc biasn biasnc
+ t0 t1 t2 t3 t4 t5 t6 half tap1 tap2 tap4 tap8 tap15 tap29 tap31
+ d1up d1dn done_dut mdac_stage1

xstage2 vdda 0 vddd 0 out1p out1n out2p out2n vrefp vcm vrefn vcmx tap12 tap20
+ phi2 phi1 phi1e done_dut low biasp biaspc biasn biasnc
+ low low low low low low high low tap1 tap2 tap4 tap8 tap15 tap29 tap31
+ d2up d2dn done2 mdac_stage23

* residue held on stage 2's sampling capacitors
bheld   held 0 v=v(xstage2.csp) - v(xstage2.csn)
