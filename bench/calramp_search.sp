calramp_search: calibration from reset with the input held
* ------------------------------------------------------------------------------
* calramp_search.sp   whole-ADC trim search, first part of calramp
* ------------------------------------------------------------------------------
* bench/calramp.py runs this deck and reads TRIM_OUT at its end.

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp"]

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param trim_load_level = 0
.param rst_time        = 20n            $ RST_N rises
.param stop_time       = 1.5u           $ the search ends within 110 clocks
.param input_offset    = 0              $ differential input during the search

* ------------------------------------------------------------------------------
* Input held at its common mode, shorted unless an offset is set
* ------------------------------------------------------------------------------
vvinp vinp_src 0 {vcm_in + input_offset/2}
vvinn vinn_src 0 {vcm_in - input_offset/2}

* ------------------------------------------------------------------------------
* Saved nodes and run
* ------------------------------------------------------------------------------
.save v(clk_pad) v(rst_n) v(cal_done) v(cal_range)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13)
+ v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20)
+ v(xcore.phi1e) v(xcore.phi2e) v(xcore.done1) v(xcore.done2) v(xcore.done3)

.tran 20p {stop_time} uic

.control
set xtrtol=7
run
let phi1e = v(xcore.phi1e)
let phi2e = v(xcore.phi2e)
let done1 = v(xcore.done1)
let done2 = v(xcore.done2)
let done3 = v(xcore.done3)
set wr_singlescale
set wr_vecnames
wrdata search.dat clk_pad rst_n cal_done cal_range trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 phi1e phi2e done1 done2 done3
rusage totiter cputime
.endc
.end
