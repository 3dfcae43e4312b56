* lag: stage 1 output at the stop against the level stage 2 holds
* ------------------------------------------------------------------------------
* lag.sp   inter-stage lag over the residue range
* ------------------------------------------------------------------------------

.include $ROOT/bench/stage_fixture.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The inputs give residues of 0, +-0.18 V (D = 0 near the thresholds) and
* +-0.2 V (D = +-1). Residues of +-0.4 V need a comparator offset of 0.1 V
* and are not reached with nominal thresholds.
.param vid   = 0
.param trim1 = 64

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The last of eight conversions is judged. Stage 2's top plates open a
* moment after DONE1, so the lag is read 0.2 ns after DONE1 rises.
.save v(out1p) v(out1n) v(done1) v(xstage2.csp) v(xstage2.csn) v(d1up) v(d1dn)

.control
set inputs = ( 0 0.09 -0.09 0.3 -0.3 )
set lags = ( )
let worst_low = 1
let worst_high = -1
foreach input $inputs
  alterparam vid = $input
  reset
  tran 100p 100n
  meas tran tdone when v(done1)=0.6 rise=8
  let tread = tdone + 0.2e-9
  meas tran outp find v(out1p) at=tread
  meas tran outn find v(out1n) at=tread
  meas tran heldp find v(xstage2.csp) at=tread
  meas tran heldn find v(xstage2.csn) at=tread
  let residue = outp - outn
  let lag = 1000*((outp - outn) - (heldp - heldn))
  echo "residue_v_$input = $&residue"
  echo "lag_mv_$input = $&lag"
  if lag < worst_low
    let worst_low = lag
  end
  if lag > worst_high
    let worst_high = lag
  end
end
let spread = worst_high - worst_low
echo "spread_mv = $&spread"
.endc
.end
