* calibrate: calibration from reset with the input shorted, then conversions
* ------------------------------------------------------------------------------
* calibrate.sp   whole ADC, trim search and settling of the codes
* ------------------------------------------------------------------------------

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp"]

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param trim_load_level = 0
.param rst_time        = 20n            $ RST_N rises

* ------------------------------------------------------------------------------
* Input shorted at its common mode
* ------------------------------------------------------------------------------
vvinp vinp_src 0 {vcm_in}
vvinn vinn_src 0 {vcm_in}

* ------------------------------------------------------------------------------
* Saved nodes and run
* ------------------------------------------------------------------------------
* Stage 1's held residue is read 20 ps after its DONE rises in four amplify
* phases after the search, where stage 2 samples it. Later in the phase
* stage 2's comparators kick OUT1, which stage 2's sample no longer sees.
.save v(vddd) v(clk_pad) v(rst_n) v(cal_done) v(cal_range) v(xcore.out1p) v(xcore.out1n)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
+ v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13)
+ v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20)
+ v(xcore.phi1e) v(xcore.phi2e) v(xcore.done1) v(xcore.done2) v(xcore.done3)

.tran 20p 1.65u uic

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
wrdata calibrate.dat clk_pad rst_n cal_done cal_range trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 phi1e phi2e done1 done2 done3
let residue1 = v(xcore.out1p) - v(xcore.out1n)
meas tran vddd_end find v(vddd) at=1.64u
let done_level = vddd_end / 2
set done_levels = "$&done_level"
meas tran da when v(xcore.done1)=$done_levels rise=last from=1.5875u to=1.59445u
meas tran db when v(xcore.done1)=$done_levels rise=last from=1.6000u to=1.60695u
meas tran dc when v(xcore.done1)=$done_levels rise=last from=1.6125u to=1.61945u
meas tran dd when v(xcore.done1)=$done_levels rise=last from=1.6250u to=1.63195u
let ra = da + 20p
let rb = db + 20p
let rc = dc + 20p
let rd = dd + 20p
set ras = "$&ra"
set rbs = "$&rb"
set rcs = "$&rc"
set rds = "$&rd"
meas tran r1a find residue1 at=$ras
meas tran r1b find residue1 at=$rbs
meas tran r1c find residue1 at=$rcs
meas tran r1d find residue1 at=$rds
meas tran range_v find v(cal_range) at=1.64u
meas tran done_v find v(cal_done) at=1.64u
let offset1 = 250*(r1a + r1b + r1c + r1d)
let offset1_error = abs(offset1)
let range_flag = range_v gt 0.5
let done_flag = done_v gt 0.5
echo "offset1_mv = $&offset1"
echo "offset1_error_mv = $&offset1_error"
echo "cal_range = $&range_flag"
echo "cal_done = $&done_flag"
rusage traniter trantime
.endc
.end
