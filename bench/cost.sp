* cost: whole ADC with loaded trim codes, simulation cost per clock
* ------------------------------------------------------------------------------
* cost.sp   whole-ADC iterations and CPU time per clock
* ------------------------------------------------------------------------------

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp" "+trim1=38" "+trim2=38" "+trim3=38"]

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Twelve clocks of power-up under reset, then twelve conversions of a slow
* ramp over a few codes around mid-scale. The trim codes are those at which
* the DAC adds no offset.
.param trim_load_level = {vddd}
.param rst_time        = 150n
.param ramp_start      = 150n
.param ramp_stop       = 300n

vvinp vinp_src 0 pwl(0 {vcm_in - 0.025} {ramp_start} {vcm_in - 0.025} {ramp_stop} {vcm_in + 0.025})
vvinn vinn_src 0 pwl(0 {vcm_in + 0.025} {ramp_start} {vcm_in + 0.025} {ramp_stop} {vcm_in - 0.025})

* ------------------------------------------------------------------------------
* Saved nodes and run
* ------------------------------------------------------------------------------
.save v(clk_pad) v(vinp) v(vinn) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.phi1e) v(xcore.phi2e) v(xcore.done1) v(xcore.done2) v(xcore.done3)

.control
set xtrtol=7
tran 100p 300n uic
set wr_singlescale
set wr_vecnames
let phi1e = v(xcore.phi1e)
let phi2e = v(xcore.phi2e)
let done1 = v(xcore.done1)
let done2 = v(xcore.done2)
let done3 = v(xcore.done3)
wrdata cost.dat clk_pad vinp vinn dout5 dout4 dout3 dout2 dout1 dout0 phi1e phi2e done1 done2 done3
rusage traniter trantime
.endc
.end
