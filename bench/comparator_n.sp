* comparator_n: strongarm_n decision time and energy at mid-rail inputs
* ------------------------------------------------------------------------------
* comparator_n.sp   StrongARM decision time at 0.1 mV overdrive
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vcmp) v(clock) v(highp) v(highn) v(lowp) v(lown) v(valid) i(vcmp_src)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* clock period
.param period    = 12.5n
* clock edge
.param edge      = 50p
* input overdrive, differential
.param overdrive = 0.1m
.param vcm       = {vdd/2}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* comparators and decision logic on separate supply sources, so the
* comparators' own energy can be read
vcmp_src  vcmp_in 0 {vddd}
rcmp      vcmp_in vcmp 10
vdec_src  vdec_in 0 {vddd}
rdec      vdec_in vdec 10
vdda_src  vdda_in 0 {vdd}
rdda      vdda_in vdda 10

* references
vrefp_src vrefp_in 0 {vcm + 0.2}
rrefp     vrefp_in vrefp 50
vrefn_src vrefn_in 0 {vcm - 0.2}
rrefn     vrefn_in vrefn 50

* held residue: 50 ohm from the source, 250 fF of stage load
vinp_src  inp_in 0 {vcm + overdrive/2}
rinp      inp_in inp 50
xcinp     inp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
vinn_src  inn_in 0 {vcm - overdrive/2}
rinn      inn_in inn 50
xcinn     inn 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1

* sub-ADC clock, as the previous stage's DONE
vclock    clock_in 0 pulse(0 {vddd} 1n {edge} {edge} {period/2 - edge} {period})
rclock    clock_in clock 50

vzero     zero 0 0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xladder vrefp vrefn 0
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ ref1p ref1n ladder

* Both comparators see the same 0.1 mV, one with OUTP winning and one with
* OUTN winning, on the mid-scale tap as reference.
xhigh  vcmp 0 inp inn tap16 tap16 clock highp highn strongarm_n
xlow   vcmp 0 inn inp tap16 tap16 clock lowp  lown  strongarm_n

xdecision vdec 0 highp highn lowp lown zero up mid down valid decision

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Decisions are read in the third clock, and VALID in the precharge after it,
* where it must have fallen from VDDD to near zero before the next clock.
.control
tran 2p 40n
let half = v(vcmp)[0]/2
meas tran t_high  trig v(clock) val=$&half rise=3 targ v(highp) val=$&half rise=3
meas tran t_low   trig v(clock) val=$&half rise=3 targ v(lown)  val=$&half rise=3
meas tran t_valid trig v(clock) val=$&half rise=3 targ v(valid) val=$&half rise=3
meas tran glitch_high max v(highn) from=26n to=31n
meas tran glitch_low  max v(lowp)  from=26n to=31n
meas tran charge  integ i(vcmp_src) from=25.5n to=38n
meas tran valid_precharge find v(valid) at=38.2n

let decide = 1e9*((t_high gt t_low)*t_high + (t_high le t_low)*t_low)
let valid_delay = 1e9*t_valid
let glitch = (glitch_high gt glitch_low)*glitch_high + (glitch_high le glitch_low)*glitch_low
let energy = -1e15*charge*2*half/2
echo "decide_ns = $&decide"
echo "valid_ns = $&valid_delay"
echo "glitch_v = $&glitch"
echo "energy_fj = $&energy"
let valid_drop = 2*half - valid_precharge
echo "valid_drop_v = $&valid_drop"
.endc

.end
