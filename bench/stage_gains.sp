stage_gains: whole ADC on a two-LSB ramp with every stage's output saved
* ------------------------------------------------------------------------------
* stage_gains.sp   residue gain and offset of each stage in the whole core
* ------------------------------------------------------------------------------
* The ramp segment deck over the whole input range, 16 samples about four
* LSB apart, with the stage outputs and sub-ADC decisions saved, so that
* scripts/stage_gains.py can fit each stage's held residue against its input
* and count the forced DONEs. The trims stay at their reset code, 64: the fit
* reads the offset, not the calibration.

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp" "+trim1=64" "+trim2=64" "+trim3=64"]

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The input holds its first level through the power-up and two warm-up
* conversions, ramps, and then holds its last level while the
* pipeline empties.
.param trim_load_level = {vddd}
.param rst_time        = 50n
.param segment_low     = -0.41          $ differential, V
.param segment_high    = 0.41
.param samples         = 16
.param warm_up         = 2
.param ramp_start      = {150n + warm_up*period}
.param ramp_stop       = {ramp_start + samples*period}
.param stop_time       = {ramp_stop + 7*period}

vvinp vinp_src 0 pwl(0 {vcm_in + segment_low/2} {ramp_start} {vcm_in + segment_low/2}
+ {ramp_stop} {vcm_in + segment_high/2})
vvinn vinn_src 0 pwl(0 {vcm_in - segment_low/2} {ramp_start} {vcm_in - segment_low/2}
+ {ramp_stop} {vcm_in - segment_high/2})

* ------------------------------------------------------------------------------
* Saved nodes and run
* ------------------------------------------------------------------------------
.save v(clk_pad) v(vinp) v(vinn) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.phi1e) v(xcore.phi2e) v(xcore.done1) v(xcore.done2) v(xcore.done3)
+ v(d1up) v(d1dn) v(d2up) v(d2dn) v(d3up) v(d3dn) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
+ v(vdda_src) v(vddd_src) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vdda) v(ibias)
+ i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm) @iibias[current]
+ v(xcore.out1p) v(xcore.out1n) v(xcore.out2p) v(xcore.out2n) v(xcore.out3p) v(xcore.out3n)

.tran 20p {stop_time} uic

.control
set xtrtol=7
run
let phi1e = v(xcore.phi1e)
let phi2e = v(xcore.phi2e)
let done1 = v(xcore.done1)
let done2 = v(xcore.done2)
let done3 = v(xcore.done3)

* power delivered by the supplies, references and bias source
let supply_power = -v(vdda_src)*i(vvdda) - v(vddd_src)*i(vvddd)
let supply_power = supply_power - v(vrefp_src)*i(vvrefp) - v(vrefn_src)*i(vvrefn) - v(vcm_src)*i(vvcm)
let supply_power = supply_power + @iibias[current]*(v(ibias) - v(vdda))
set wr_singlescale
set wr_vecnames
wrdata stage_gains.dat clk_pad vinp vinn dout5 dout4 dout3 dout2 dout1 dout0 phi1e phi2e done1 done2 done3 d1up d1dn d2up d2dn d3up d3dn f0 f1 f2 f3 f4 f5 f6 supply_power xcore.out1p xcore.out1n xcore.out2p xcore.out2n xcore.out3p xcore.out3n
rusage traniter trantime
.endc
.end
