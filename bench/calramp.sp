* calramp: calibration from reset, then a half-LSB ramp across full scale
* ------------------------------------------------------------------------------
* calramp.sp   whole ADC, calibrated, half-LSB ramp
* ------------------------------------------------------------------------------

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp"]

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param trim_load_level = 0
.param rst_time        = 20n            $ RST_N rises
.param ramp_start      = 1.5u           $ after the 105-clock search
.param ramp_low        = -0.425         $ 2 LSB below full scale
.param ramp_high       = 0.425          $ 2 LSB above
.param samples         = 136            $ half an LSB a sample
.param ramp_stop       = {ramp_start + samples*period}
.param stop_time       = {ramp_stop + 8*period}

* ------------------------------------------------------------------------------
* Input: shorted through calibration, then the ramp
* ------------------------------------------------------------------------------
vvinp vinp_src 0 pwl(0 {vcm_in} {ramp_start} {vcm_in + ramp_low/2}
+ {ramp_stop} {vcm_in + ramp_high/2})
vvinn vinn_src 0 pwl(0 {vcm_in} {ramp_start} {vcm_in - ramp_low/2}
+ {ramp_stop} {vcm_in - ramp_high/2})

* ------------------------------------------------------------------------------
* Saved nodes and run
* ------------------------------------------------------------------------------
.save v(clk_pad) v(rst_n) v(vinp) v(vinn) v(cal_done) v(cal_range)
+ v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13)
+ v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20)

.control
tran 20p 3.3u
set wr_singlescale
set wr_vecnames
wrdata calramp.dat clk_pad rst_n vinp vinn cal_done cal_range dout5 dout4 dout3 dout2 dout1 dout0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
meas tran cal_done_v find v(cal_done) at=1.45u
meas tran cal_range_v find v(cal_range) at=1.45u
let cal_done_flag = cal_done_v > 0.5
let cal_range_flag = cal_range_v > 0.5
echo "cal_done = $&cal_done_flag"
echo "cal_range = $&cal_range_flag"
rusage totiter cputime
.endc
.end
