* overrange: whole ADC with loaded trim codes, inputs beyond full scale and back
* ------------------------------------------------------------------------------
* overrange.sp   whole-ADC codes beyond full scale and on the return
* ------------------------------------------------------------------------------

.include $ROOT/bench/adc_fixture.spice
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/adc_logic.vvp" "+trim1=38" "+trim2=38" "+trim3=38"]

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Sample k is taken at the CLK fall at (k + 1) periods, and its input level is
* applied 2 ns after the previous sample, in stage 1's amplify phase. Twelve
* samples of power-up under reset come first. The trim codes are those at
* which the DAC adds no offset.
.param trim_load_level = {vddd}
.param rst_time        = 150n
.param full_scale      = 0.4            $ differential peak
.param level_high      = 0.15625        $ code 44 centre
.param level_low       = -0.14375       $ code 20 centre
.param level_mid       = 0.00625        $ code 32 centre
.param settle          = 2n             $ level change after the sampling instant
.param step_edge       = 500p           $ generator rise and fall time

.func level_time(k) {k*period + settle}

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------
* The table gives the differential level from each sample on. Samples 12 to 20
* give each in-range level its reference code before any overdrive.
*
*   sample   level
*   0        level_high
*   15       level_low
*   18       level_mid
*   21       +1.25 full scale
*   24       level_low
*   26       -1.25 full scale
*   29       level_high
*   31       +1.5 full scale
*   34       level_mid
*   36       -1.5 full scale
*   39       level_mid
*   41       +2 full scale
*   44       level_low
*   46       -2 full scale
*   49       level_high, to the end of the run
vdiff vin_diff 0 pwl(0 {level_high}
+ {level_time(15)} {level_high}        {level_time(15) + step_edge} {level_low}
+ {level_time(18)} {level_low}         {level_time(18) + step_edge} {level_mid}
+ {level_time(21)} {level_mid}         {level_time(21) + step_edge} {1.25*full_scale}
+ {level_time(24)} {1.25*full_scale}   {level_time(24) + step_edge} {level_low}
+ {level_time(26)} {level_low}         {level_time(26) + step_edge} {-1.25*full_scale}
+ {level_time(29)} {-1.25*full_scale}  {level_time(29) + step_edge} {level_high}
+ {level_time(31)} {level_high}        {level_time(31) + step_edge} {1.5*full_scale}
+ {level_time(34)} {1.5*full_scale}    {level_time(34) + step_edge} {level_mid}
+ {level_time(36)} {level_mid}         {level_time(36) + step_edge} {-1.5*full_scale}
+ {level_time(39)} {-1.5*full_scale}   {level_time(39) + step_edge} {level_mid}
+ {level_time(41)} {level_mid}         {level_time(41) + step_edge} {2*full_scale}
+ {level_time(44)} {2*full_scale}      {level_time(44) + step_edge} {level_low}
+ {level_time(46)} {level_low}         {level_time(46) + step_edge} {-2*full_scale}
+ {level_time(49)} {-2*full_scale}     {level_time(49) + step_edge} {level_high})

* Differential generator about the input common mode. Each side reaches
* -0.2 V at twice full scale.
vin_cm vin_cm 0 {vcm_in}
evinp  vinp_src vin_cm vin_diff 0 0.5
evinn  vinn_src vin_cm vin_diff 0 -0.5

* ------------------------------------------------------------------------------
* Saved nodes and run
* ------------------------------------------------------------------------------
.save v(clk_pad) v(vinp) v(vinn) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.phi1e) v(xcore.phi2e) v(xcore.done1) v(xcore.done2) v(xcore.done3)

.control
set xtrtol=7
tran 100p 675n uic
let clocks = floor(time[length(time) - 1]/12.5e-9 + 0.5)
print clocks
set wr_singlescale
set wr_vecnames
let phi1e = v(xcore.phi1e)
let phi2e = v(xcore.phi2e)
let done1 = v(xcore.done1)
let done2 = v(xcore.done2)
let done3 = v(xcore.done3)
wrdata overrange.dat clk_pad vinp vinn dout5 dout4 dout3 dout2 dout1 dout0 phi1e phi2e done1 done2 done3
rusage traniter trantime
.endc
.end
