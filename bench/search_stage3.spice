* ------------------------------------------------------------------------------
* search_stage3.spice   stage 3 under search, loaded as in the core
* ------------------------------------------------------------------------------
* ZERO samples VCM on both sides, so the input is tied to the residue common
* mode. DONEIN stands in for stage 2's DONE at its shorted-input timing.

.param done_delay = 6.1n                $ stage-2 DONE after the CLK rise, from its search at tt
.param done_width = 7.4n                $ it falls at stage 2's next preset

vvin    vin_src 0 {vcm_ref}
rvinp   vin_src vinp {rsignal}
rvinn   vin_src vinn {rsignal}
vdonein donein 0 pulse(0 {vddd} {period/2 + done_delay} {edge} {edge} {done_width} {period})

xstage3 vdda 0 vddd 0 vinp vinn out3p out3n vrefp vcm vrefn vcmx tap12 tap20
+ phi1 phi2 phi2e donein half biasp biaspc biasn biasnc
+ t0 t1 t2 t3 t4 t5 t6 half tap1 tap2 tap4 tap8 tap15 tap29 tap31
+ d3up d3dn done_dut mdac_stage23

xflash  vddd 0 out3p out3n done_dut tap4 tap8 tap12 tap16 tap20 tap24 tap28
+ f0 f1 f2 f3 f4 f5 f6 flash

* the core's load on stage 3's output beside the flash
xload3  out3p out3p out3n out3n vcmx vcmx cap_array23

* the flash fires on DONE3, so the residue is read at the stage output
bheld   held 0 v=v(out3p) - v(out3n)
