* cost: whole ADC with loaded trim codes, simulation cost per clock
* ------------------------------------------------------------------------------
* cost.sp   whole-ADC iterations and CPU time per clock
* ------------------------------------------------------------------------------

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=10p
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

.control
tran 100p 300n uic
set wr_singlescale
set wr_vecnames
wrdata cost.dat clk_pad vinp vinn dout5 dout4 dout3 dout2 dout1 dout0
rusage traniter trantime
.endc
.end
