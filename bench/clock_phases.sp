* clock_phases: clock_gen non-overlap, early fall and delay at 80 MHz
* ------------------------------------------------------------------------------
* clock_phases.sp   clock phase gaps, early fall and delay
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vddd) v(clk) v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi1e_b) i(vddd_src)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* clock period
.param period = 12.5n
* clock edge
.param edge   = 100p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vddd_src  vddd_in 0 {vddd}
rddd      vddd_in vddd 10

vclk  clk_src 0 pulse(0 {vddd} 1n {edge} {edge} {period/2 - edge} {period})
rclk  clk_src clk 50

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xclock  vddd 0 clk phi1 phi1e phi2 phi2e phi1e_b phi1_b clock_gen

* switch drivers of the three stages, as cap_cmim
xload1   phi1    0 cap_cmim w=14e-6   l=14e-6   m=1
xload2   phi2    0 cap_cmim w=14e-6   l=14e-6   m=1
xload1e  phi1e   0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xload2e  phi2e   0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xload1eb phi1e_b 0 cap_cmim w=8e-6    l=8e-6    m=1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Edges are taken in the third clock, after the start-up state has cleared.
.control
tran 5p 55n
let half = v(vddd)[0]/2
meas tran gap12    trig v(phi1)  val=$&half fall=3 targ v(phi2)    val=$&half rise=3
meas tran gap21    trig v(phi2)  val=$&half fall=3 targ v(phi1)    val=$&half rise=3
meas tran early1   trig v(phi1e) val=$&half fall=3 targ v(phi1)    val=$&half fall=3
meas tran early2   trig v(phi2e) val=$&half fall=3 targ v(phi2)    val=$&half fall=3
meas tran lead1    trig v(phi1e) val=$&half rise=3 targ v(phi1)    val=$&half rise=3
meas tran lead2    trig v(phi2e) val=$&half rise=3 targ v(phi2)    val=$&half rise=3
meas tran rise_dly trig v(clk)   val=$&half rise=3 targ v(phi1)    val=$&half rise=3
meas tran fall_dly trig v(clk)   val=$&half fall=3 targ v(phi2)    val=$&half rise=3
meas tran samp_dly trig v(clk)   val=$&half fall=3 targ v(phi1e)   val=$&half fall=3
meas tran eb_skew  trig v(phi1e) val=$&half fall=3 targ v(phi1e_b) val=$&half rise=3
meas tran supply   avg i(vddd_src) from=26n to=51n

let nonoverlap = 1e9*((gap12 lt gap21)*gap12 + (gap12 ge gap21)*gap21)
let early      = 1e9*((early1 lt early2)*early1 + (early1 ge early2)*early2)
let delay      = 1e9*((rise_dly gt fall_dly)*rise_dly + (rise_dly le fall_dly)*fall_dly)
let lead       = 1e9*(abs(lead1) + abs(lead2))/2
let sample     = 1e9*samp_dly
let skew       = 1e9*eb_skew
let power      = -1e6*supply*2*half
echo "nonoverlap_ns = $&nonoverlap"
echo "early_ns = $&early"
echo "delay_ns = $&delay"
echo "sample_delay_ns = $&sample"
echo "rise_mismatch_ns = $&lead"
echo "phi1e_b_skew_ns = $&skew"
echo "power_uw = $&power"
.endc

.end
