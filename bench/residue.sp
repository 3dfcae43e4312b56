* residue: stage 1 residue error after its trim search, 16 inputs at 80 MS/s
* ------------------------------------------------------------------------------
* residue.sp   stage-1 trim search and residue error
* ------------------------------------------------------------------------------

.include $ROOT/bench/stage_fixture.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* CLK is held low for hold while supplies and bias settle, since a settle
* with the clock running costs as much as the conversions themselves. Bias
* and VCMX then move on to their clocked values, so the offset drifts for
* some ten conversions after the clock starts, and the figure includes that
* drift (0.8 mV from conversion 3 to 10 in a run at tt without mismatch and
* with the trim at 64). Conversion n ends when PHI2 falls, about
* hold + n*period + 6.8 ns. Every search trial is judged at conversion
* judged, and the 16 inputs take conversions judged to judged + 15. Each
* level arrives 1 ns after CLK rises, early in the sampling phase of its
* own conversion.
.param trim1   = 64
.param half1   = 1
.param hold    = {20*period}
.param judged  = 3
.param first   = {hold + (judged - 1)*period + 7.25n}
.param inputs  = 0                      $ 0 shorts the input for the search
.param spacing = 0.05                   $ levels at +-25 mV from the thresholds

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* levels from -0.375 to +0.375 V, one a clock
vvid  vid 0 pwl(0 0 {first} 0
+ {first + 0*period + edge}  {inputs*(0 - 7.5)*spacing}  {first + 1*period}  {inputs*(0 - 7.5)*spacing}
+ {first + 1*period + edge}  {inputs*(1 - 7.5)*spacing}  {first + 2*period}  {inputs*(1 - 7.5)*spacing}
+ {first + 2*period + edge}  {inputs*(2 - 7.5)*spacing}  {first + 3*period}  {inputs*(2 - 7.5)*spacing}
+ {first + 3*period + edge}  {inputs*(3 - 7.5)*spacing}  {first + 4*period}  {inputs*(3 - 7.5)*spacing}
+ {first + 4*period + edge}  {inputs*(4 - 7.5)*spacing}  {first + 5*period}  {inputs*(4 - 7.5)*spacing}
+ {first + 5*period + edge}  {inputs*(5 - 7.5)*spacing}  {first + 6*period}  {inputs*(5 - 7.5)*spacing}
+ {first + 6*period + edge}  {inputs*(6 - 7.5)*spacing}  {first + 7*period}  {inputs*(6 - 7.5)*spacing}
+ {first + 7*period + edge}  {inputs*(7 - 7.5)*spacing}  {first + 8*period}  {inputs*(7 - 7.5)*spacing}
+ {first + 8*period + edge}  {inputs*(8 - 7.5)*spacing}  {first + 9*period}  {inputs*(8 - 7.5)*spacing}
+ {first + 9*period + edge}  {inputs*(9 - 7.5)*spacing}  {first + 10*period} {inputs*(9 - 7.5)*spacing}
+ {first + 10*period + edge} {inputs*(10 - 7.5)*spacing} {first + 11*period} {inputs*(10 - 7.5)*spacing}
+ {first + 11*period + edge} {inputs*(11 - 7.5)*spacing} {first + 12*period} {inputs*(11 - 7.5)*spacing}
+ {first + 12*period + edge} {inputs*(12 - 7.5)*spacing} {first + 13*period} {inputs*(12 - 7.5)*spacing}
+ {first + 13*period + edge} {inputs*(13 - 7.5)*spacing} {first + 14*period} {inputs*(13 - 7.5)*spacing}
+ {first + 14*period + edge} {inputs*(14 - 7.5)*spacing} {first + 15*period} {inputs*(14 - 7.5)*spacing}
+ {first + 15*period + edge} {inputs*(15 - 7.5)*spacing})

vcmin  cmin 0 {vcm_in}
evinp  vinp_src cmin vid 0 0.5
evinn  vinn_src cmin vid 0 -0.5

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The search follows the calibration logic: each bit's trial is one code
* below the bit's weight, with HALF high, and a negative residue keeps the
* bit. The residue is read 20 ps after DONE1 rises, when stage 2's top
* plates open and its sample is taken. Stage 2's comparators fire later, on
* FIRE, so their kickback on OUT1 is left out of the reading. If DONE1 comes
* later than 0.1 ns before PHI2 falls, the residue is read at that point
* instead. The times below follow hold = 250 ns and judged = 3.
.save v(out1p) v(out1n) v(done1) v(d1up) v(d1dn) v(phi1e) v(phi2)
+ v(vinp_src) v(vinn_src) v(vrefp) v(vrefn) v(vddd)

.control
let code = 0
let step = 0

* trim search
foreach weight 64 32 16 8 4 2 1
  let trial = code + $weight - 1
  set trials = "$&trial"
  alterparam trim1 = $trials
  reset
  tran 100p 295.5n uic
  meas tran supply find v(vddd) at=250n
  let threshold = supply / 2
  set thresholds = "$&threshold"
  meas tran topen when v(phi2)=$thresholds rise=last
  meas tran tclose when v(phi2)=$thresholds fall=last
  meas tran tdone when v(done1)=$thresholds rise=1 td=$&topen
  let tread = tdone + 20e-12
  if tread gt tclose - 1e-10
    let tread = tclose - 1e-10
  end
  meas tran outp find v(out1p) at=$&tread
  meas tran outn find v(out1n) at=$&tread
  meas tran up find v(d1up) at=$&tread
  meas tran down find v(d1dn) at=$&tread
  let residue = 1000 * (outp - outn)
  let decision = (up gt threshold) - (down gt threshold)
  let step = step + 1
  set index = "$&step"
  echo "trial_code_$index = $trials"
  echo "trial_residue_mv_$index = $&residue"
  echo "trial_d_$index = $&decision"
  if residue lt 0
    let code = code + $weight
  end
end
echo "trim1 = $&code"

* 16 inputs
set codes = "$&code"
alterparam trim1 = $codes
alterparam half1 = 0
alterparam inputs = 1
reset
tran 100p 483n uic
set wr_singlescale
set wr_vecnames
wrdata residue.dat phi1e phi2 done1 d1up d1dn out1p out1n vinp_src vinn_src vrefp vrefn
.endc
.end
