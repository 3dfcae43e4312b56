* lag: stage 1 output at the stop against the level stage 2 holds
* ------------------------------------------------------------------------------
* lag.sp   inter-stage lag over the residue range
* ------------------------------------------------------------------------------

.include $ROOT/bench/stage_fixture.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* After the bias settles the input steps through seven levels, six clocks
* each. They give residues of 0, +-0.18 V (D = 0 near the thresholds),
* +-0.2 V (D = +-1) and +-0.4 V (D = +-1 at full scale).
.param trim1   = 64
.param half1   = 0
.param hold    = 0
.param segment = {6*period}
.param t1      = {settle}
.param t2      = {settle + segment}
.param t3      = {settle + 2*segment}
.param t4      = {settle + 3*segment}
.param t5      = {settle + 4*segment}
.param t6      = {settle + 5*segment}
.param t7      = {settle + 6*segment}

vvinp vinp_src 0 pwl(0 {vcm_in} {t2} {vcm_in} {t2 + edge} {vcm_in + 0.045}
+ {t3} {vcm_in + 0.045} {t3 + edge} {vcm_in - 0.045} {t4} {vcm_in - 0.045}
+ {t4 + edge} {vcm_in + 0.15} {t5} {vcm_in + 0.15} {t5 + edge} {vcm_in - 0.15}
+ {t6} {vcm_in - 0.15} {t6 + edge} {vcm_in + 0.2} {t7} {vcm_in + 0.2} {t7 + edge} {vcm_in - 0.2})
vvinn vinn_src 0 pwl(0 {vcm_in} {t2} {vcm_in} {t2 + edge} {vcm_in - 0.045}
+ {t3} {vcm_in - 0.045} {t3 + edge} {vcm_in + 0.045} {t4} {vcm_in + 0.045}
+ {t4 + edge} {vcm_in - 0.15} {t5} {vcm_in - 0.15} {t5 + edge} {vcm_in + 0.15}
+ {t6} {vcm_in + 0.15} {t6 + edge} {vcm_in - 0.2} {t7} {vcm_in - 0.2} {t7 + edge} {vcm_in + 0.2})

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The last conversion of each segment is judged: DONE1 is found in the last
* clock of the segment, and stage 2's top plates open a moment after it, so
* the lag is read 0.2 ns after DONE1 rises.
.save v(out1p) v(out1n) v(done1) v(xstage2.csp) v(xstage2.csn) v(biasp)

.control
tran 100p 680n uic
let worst_low = 1e3
let worst_high = -1e3
meas tran tdone when v(done1)=0.6 rise=1 td=212.5n
let tread = tdone + 0.2e-9
meas tran outp find v(out1p) at=$&tread
meas tran outn find v(out1n) at=$&tread
meas tran heldp find v(xstage2.csp) at=$&tread
meas tran heldn find v(xstage2.csn) at=$&tread
let residue = outp - outn
let lag = 1000*((outp - outn) - (heldp - heldn))
echo "residue_v_0 = $&residue"
echo "lag_mv_0 = $&lag"
if lag lt worst_low
  let worst_low = lag
end
if lag gt worst_high
  let worst_high = lag
end

meas tran tdone when v(done1)=0.6 rise=1 td=287.5n
let tread = tdone + 0.2e-9
meas tran outp find v(out1p) at=$&tread
meas tran outn find v(out1n) at=$&tread
meas tran heldp find v(xstage2.csp) at=$&tread
meas tran heldn find v(xstage2.csn) at=$&tread
let residue = outp - outn
let lag = 1000*((outp - outn) - (heldp - heldn))
echo "residue_v_p018 = $&residue"
echo "lag_mv_p018 = $&lag"
if lag lt worst_low
  let worst_low = lag
end
if lag gt worst_high
  let worst_high = lag
end

meas tran tdone when v(done1)=0.6 rise=1 td=362.5n
let tread = tdone + 0.2e-9
meas tran outp find v(out1p) at=$&tread
meas tran outn find v(out1n) at=$&tread
meas tran heldp find v(xstage2.csp) at=$&tread
meas tran heldn find v(xstage2.csn) at=$&tread
let residue = outp - outn
let lag = 1000*((outp - outn) - (heldp - heldn))
echo "residue_v_m018 = $&residue"
echo "lag_mv_m018 = $&lag"
if lag lt worst_low
  let worst_low = lag
end
if lag gt worst_high
  let worst_high = lag
end

meas tran tdone when v(done1)=0.6 rise=1 td=437.5n
let tread = tdone + 0.2e-9
meas tran outp find v(out1p) at=$&tread
meas tran outn find v(out1n) at=$&tread
meas tran heldp find v(xstage2.csp) at=$&tread
meas tran heldn find v(xstage2.csn) at=$&tread
let residue = outp - outn
let lag = 1000*((outp - outn) - (heldp - heldn))
echo "residue_v_p020 = $&residue"
echo "lag_mv_p020 = $&lag"
if lag lt worst_low
  let worst_low = lag
end
if lag gt worst_high
  let worst_high = lag
end

meas tran tdone when v(done1)=0.6 rise=1 td=512.5n
let tread = tdone + 0.2e-9
meas tran outp find v(out1p) at=$&tread
meas tran outn find v(out1n) at=$&tread
meas tran heldp find v(xstage2.csp) at=$&tread
meas tran heldn find v(xstage2.csn) at=$&tread
let residue = outp - outn
let lag = 1000*((outp - outn) - (heldp - heldn))
echo "residue_v_m020 = $&residue"
echo "lag_mv_m020 = $&lag"
if lag lt worst_low
  let worst_low = lag
end
if lag gt worst_high
  let worst_high = lag
end

meas tran tdone when v(done1)=0.6 rise=1 td=587.5n
let tread = tdone + 0.2e-9
meas tran outp find v(out1p) at=$&tread
meas tran outn find v(out1n) at=$&tread
meas tran heldp find v(xstage2.csp) at=$&tread
meas tran heldn find v(xstage2.csn) at=$&tread
let residue = outp - outn
let lag = 1000*((outp - outn) - (heldp - heldn))
echo "residue_v_p040 = $&residue"
echo "lag_mv_p040 = $&lag"
if lag lt worst_low
  let worst_low = lag
end
if lag gt worst_high
  let worst_high = lag
end

meas tran tdone when v(done1)=0.6 rise=1 td=662.5n
let tread = tdone + 0.2e-9
meas tran outp find v(out1p) at=$&tread
meas tran outn find v(out1n) at=$&tread
meas tran heldp find v(xstage2.csp) at=$&tread
meas tran heldn find v(xstage2.csn) at=$&tread
let residue = outp - outn
let lag = 1000*((outp - outn) - (heldp - heldn))
echo "residue_v_m040 = $&residue"
echo "lag_mv_m040 = $&lag"
if lag lt worst_low
  let worst_low = lag
end
if lag gt worst_high
  let worst_high = lag
end

let spread = worst_high - worst_low
echo "spread_mv = $&spread"
meas tran bias_start find v(biasp) at=140n
meas tran bias_end find v(biasp) at=675n
let bias_drift = 1000*(bias_end - bias_start)
echo "biasp_drift_mv = $&bias_drift"
.endc
.end
