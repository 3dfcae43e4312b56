* comparator_p: stage-1 sub-ADC trip points on the ladder references
* ------------------------------------------------------------------------------
* comparator_p.sp   strongarm_p trip points at 0.2 V input CM
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vddd) v(highp) v(lowp) v(vid_high) v(vid_low) v(ref1p) v(ref1n)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* clock period
.param period = 12.5n
* clock edge
.param edge   = 50p
* input common mode
.param vin_cm = 0.2
.param vcm    = {vdd/2}
* Each ramp spans the nominal trip point +-70 mV at 1 mV a clock, so an
* error past the 60 mV limit is still found and printed.
.param span   = 0.07
.param clocks = 140
* tstop must match the tran line of the control block
.param tstop  = {2n + clocks*period}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vddd_src  vddd_in 0 {vddd}
rddd      vddd_in vddd 10

* references
vrefp_src vrefp_in 0 {vcm + 0.2}
rrefp     vrefp_in vrefp 50
vrefn_src vrefn_in 0 {vcm - 0.2}
rrefn     vrefn_in vrefn 50

* differential ramps, one for each comparator
vid_high  vid_high 0 pwl(0 {0.1 - span} 2n {0.1 - span} {tstop} {0.1 + span})
vid_low   vid_low  0 pwl(0 {-0.1 - span} 2n {-0.1 - span} {tstop} {-0.1 + span})
ehighp    highp_in 0 vol='vin_cm + v(vid_high)/2'
ehighn    highn_in 0 vol='vin_cm - v(vid_high)/2'
elowp     lowp_in  0 vol='vin_cm + v(vid_low)/2'
elown     lown_in  0 vol='vin_cm - v(vid_low)/2'
rhighp    highp_in inp_high 50
rhighn    highn_in inn_high 50
rlowp     lowp_in  inp_low  50
rlown     lown_in  inn_low  50

* sub-ADC clock, as PHI1E_B
vclock    clock_in 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2 - edge} {period})
rclock    clock_in clock 50

vzero     zero 0 0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xladder vrefp vrefn 0
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ ref1p ref1n ladder

xhigh  vddd 0 inp_high inn_high ref1p ref1n clock highp highn strongarm_p
xlow   vddd 0 inp_low  inn_low  ref1n ref1p clock lowp  lown  strongarm_p

xdecision vddd 0 highp highn lowp lown zero up mid down valid decision

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* A trip point is the ramp value at the first decision with OUTP high.
.control
tran 10p 1752n
let half = v(vddd)[0]/2
meas tran vth_high find v(vid_high) when v(highp)=$&half rise=1
meas tran vth_low  find v(vid_low)  when v(lowp)=$&half  rise=1
meas tran vref1p   find v(ref1p) at=2n
meas tran vref1n   find v(ref1n) at=2n

let thr_high = 1000*vth_high
let thr_low  = 1000*vth_low
let err_high = abs(thr_high - 100)
let err_low  = abs(thr_low + 100)
let thr_error = (err_high gt err_low)*err_high + (err_high le err_low)*err_low
let ref_diff = 1000*(vref1p - vref1n)
echo "thr_high_mv = $&thr_high"
echo "thr_low_mv = $&thr_low"
echo "thr_error_mv = $&thr_error"
echo "ref_diff_mv = $&ref_diff"
.endc

.end
