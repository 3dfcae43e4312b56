* flash_levels: flash thresholds on the reference ladder
* ------------------------------------------------------------------------------
* flash_levels.sp   flash comparator thresholds by a slow input ramp
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include $ROOT/spice/flash.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vddd) v(vid) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* clock period
.param period = 12.5n
* clock edge
.param edge   = 50p
.param vcm    = {vdd/2}
* The ramp rises 2 mV a clock from -0.45 V to +0.45 V, and a threshold is
* taken half a step below the first decision with OUTP high.
.param step   = 2m
.param clocks = 450
* tstop must match the tran line of the control block
.param tstop  = {2n + clocks*period}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vddd_src  vddd_in 0 {vddd}
rddd      vddd_in vddd 10

* references
vrefp_src vrefp_in 0 {vcm + 0.2}
rrefp     vrefp_in vrefp 20
vrefn_src vrefn_in 0 {vcm - 0.2}
rrefn     vrefn_in vrefn 20

* stage-3 residue, 250 fF of stage load on each side
vid       vid 0 pwl(0 {-step*clocks/2} 2n {-step*clocks/2} {tstop} {step*clocks/2})
einp      inp_in 0 vol='vcm + v(vid)/2'
einn      inn_in 0 vol='vcm - v(vid)/2'
rinp      inp_in inp 50
rinn      inn_in inn 50
xcinp     inp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
xcinn     inn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1

* flash clock, as stage 3's DONE
vclock    clock_in 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2 - edge} {period})
rclock    clock_in clock 50

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xladder vrefp vrefn 0
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ ref1p ref1n ladder

xflash vddd 0 inp inn clock tap4 tap8 tap12 tap16 tap20 tap24 tap28
+ t0 t1 t2 t3 t4 t5 t6 flash

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 20p 5627n
let half = v(vddd)[0]/2

* A comparator that never trips keeps the ramp end as its threshold, since a
* failed measure leaves the old value.
let vt0 = 0.451
let vt1 = 0.451
let vt2 = 0.451
let vt3 = 0.451
let vt4 = 0.451
let vt5 = 0.451
let vt6 = 0.451
meas tran vt0 find v(vid) when v(t0)=$&half rise=1
meas tran vt1 find v(vid) when v(t1)=$&half rise=1
meas tran vt2 find v(vid) when v(t2)=$&half rise=1
meas tran vt3 find v(vid) when v(t3)=$&half rise=1
meas tran vt4 find v(vid) when v(t4)=$&half rise=1
meas tran vt5 find v(vid) when v(t5)=$&half rise=1
meas tran vt6 find v(vid) when v(t6)=$&half rise=1

let thr0 = 1000*vt0 - 1
let thr1 = 1000*vt1 - 1
let thr2 = 1000*vt2 - 1
let thr3 = 1000*vt3 - 1
let thr4 = 1000*vt4 - 1
let thr5 = 1000*vt5 - 1
let thr6 = 1000*vt6 - 1
let error = abs(thr0 + 300)
let next = abs(thr1 + 200)
let error = (error gt next)*error + (error le next)*next
let next = abs(thr2 + 100)
let error = (error gt next)*error + (error le next)*next
let next = abs(thr3)
let error = (error gt next)*error + (error le next)*next
let next = abs(thr4 - 100)
let error = (error gt next)*error + (error le next)*next
let next = abs(thr5 - 200)
let error = (error gt next)*error + (error le next)*next
let next = abs(thr6 - 300)
let error = (error gt next)*error + (error le next)*next
echo "thr0_mv = $&thr0"
echo "thr1_mv = $&thr1"
echo "thr2_mv = $&thr2"
echo "thr3_mv = $&thr3"
echo "thr4_mv = $&thr4"
echo "thr5_mv = $&thr5"
echo "thr6_mv = $&thr6"
echo "thr_error_mv = $&error"
.endc

.end
