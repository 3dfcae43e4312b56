* transfer: whole ADC with loaded trim codes on a one-LSB ramp
* ------------------------------------------------------------------------------
* transfer.sp   whole-ADC transfer curve at one LSB a sample
* ------------------------------------------------------------------------------

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp" "+trim1=38" "+trim2=38" "+trim3=38"]

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Twelve clocks of power-up under reset, then a ramp of one LSB a sample from
* 2 LSB below to 2 LSB above full scale. The trim codes are those at which
* the DAC adds no offset.
.param trim_load_level = {vddd}
.param rst_time        = 150n
.param ramp_start      = 150n
.param ramp_stop       = {ramp_start + 68*period}

vvinp vinp_src 0 pwl(0 {vcm_in - 0.2125} {ramp_start} {vcm_in - 0.2125} {ramp_stop} {vcm_in + 0.2125})
vvinn vinn_src 0 pwl(0 {vcm_in + 0.2125} {ramp_start} {vcm_in + 0.2125} {ramp_stop} {vcm_in - 0.2125})

* ------------------------------------------------------------------------------
* Saved nodes and run
* ------------------------------------------------------------------------------
.save v(clk_pad) v(vinp) v(vinn) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
set xtrtol=7
tran 100p 1.05u uic
set wr_singlescale
set wr_vecnames
wrdata transfer.dat clk_pad vinp vinn dout5 dout4 dout3 dout2 dout1 dout0
rusage traniter trantime
.endc
.end
