zcd_headroom: detector tail headroom, tail current and ramp trip delay
* ------------------------------------------------------------------------------
* zcd_headroom.sp   detector headroom and trip delay over VX CM
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The CM range follows the supply: 0.75 V at 1.08 V, 0.85 V at 1.2 V and
* 0.95 V at 1.32 V, each 50 mV wide. VXP - VXN falls through zero at the
* fine-ramp slope seen at VX (0.125 V/ns at OUT times a feedback factor of
* 0.4, so 50 mV/ns), then rises through zero at the coarse slope (0.8 V/ns
* times 0.4).
.param cmlow  = {0.75 + (vdd - 1.08) * 0.8333}
.param vcm    = {cmlow}
.param sfine  = 50e6
.param scoarse = 320e6
.param tfine  = 4n
.param tcoarse = 8n
.param span   = 0.15
.param tf0    = {tfine - span/sfine}
.param tf1    = {tfine + span/sfine}
.param tc0    = {tcoarse - span/scoarse}
.param tc1    = {tcoarse + span/scoarse}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   VDDA   10
ibias  vsup   IBIAS  20u
ribias vsup   IBIAS  10Meg
venb   enbs   0      {vdd}
renb   enbs   ENABLE 50
vxps   xps    0      dc {vcm} pwl(0 {vcm+span/2} {tf0} {vcm+span/2} {tf1} {vcm-span/2}
+                             {tc0} {vcm-span/2} {tc1} {vcm+span/2})
rxp    xps    VXP    50
vxns   xns    0      dc {vcm} pwl(0 {vcm-span/2} {tf0} {vcm-span/2} {tf1} {vcm+span/2}
+                             {tc0} {vcm+span/2} {tc1} {vcm-span/2})
rxn    xns    VXN    50

* ------------------------------------------------------------------------------
* DUT and load
* ------------------------------------------------------------------------------
xbias VDDA 0 IBIAS BIASP BIASPC BIASN BIASNC VCMX bias
xzcd  VDDA 0 VXP VXN ENABLE BIASN TRIP zcd
xlp   tripb TRIP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln   tripb TRIP 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each CM point: operating point for the tail, a DC sweep of VXP (60 mV
* either side) for the switching point, then the two ramps. The trip delay
* runs from the zero crossing of VXP - VXN to TRIP at half supply, so it
* includes the built-in offset. The fine (falling) crossing is the one that
* sets the held residue. The dynamic delay runs from the detector's own
* switching point instead.
.save v(vsup) v(TRIP) v(VXP) v(VXN) v(xzcd.ts) @n.xzcd.xmt.nsg13_lv_nmos[vdss] @n.xzcd.xmt.nsg13_lv_nmos[ids]

.control
op
let supply    = v(vsup)
let threshold = supply / 2
let cmlow     = 0.75 + (supply - 1.08) * 0.8333
set thresholds = "$&threshold"
set cmlows     = "$&cmlow"
set margins    = 1
set currents   = 1
set delays     = -10
set coarses    = 0
set dynamics   = 0
set slope_fine = 50e6
set offsets    = 0

foreach fraction 0 0.5 1
  let cm = $cmlows + 0.05 * $fraction
  let low = cm - 0.06
  let high = cm + 0.06
  set cms = "$&cm"
  set lows = "$&low"
  set highs = "$&high"
  alterparam vcm = $cms
  reset
  op
  let margin = v(xzcd.ts) - @n.xzcd.xmt.nsg13_lv_nmos[vdss]
  let current = @n.xzcd.xmt.nsg13_lv_nmos[ids]
  set margin_here = "$&margin"
  set current_here = "$&current"
  if margin < $margins
    set margins = "$&margin"
  end
  if current < $currents
    set currents = "$&current"
  end

  dc vxps $lows $highs 0.1m
  meas dc switching when v(TRIP)=$thresholds
  let offset = switching - $cms
  set offset_here = "$&offset"
  if abs(offset) > abs($offsets)
    set offsets = "$&offset"
  end

  tran 2p 10n
  let vx = v(VXP) - v(VXN)
  meas tran txfine when vx=0 fall=1
  meas tran ttfine when v(TRIP)=$thresholds fall=1 from=2n
  meas tran txcoarse when vx=0 rise=1 from=6n
  meas tran ttcoarse when v(TRIP)=$thresholds rise=1 from=6n
  let delay_fine = ttfine - txfine
  let delay_coarse = ttcoarse - txcoarse
  let delay_dynamic = delay_fine + $offset_here / $slope_fine
  if delay_fine > $delays
    set delays = "$&delay_fine"
  end
  if delay_coarse > $coarses
    set coarses = "$&delay_coarse"
  end
  if delay_dynamic > $dynamics
    set dynamics = "$&delay_dynamic"
  end
  echo "cm $cms: margin $margin_here current $current_here offset $offset_here fine $&delay_fine dynamic $&delay_dynamic coarse $&delay_coarse"
end

let tail_margin_mv      = $margins * 1000
let tail_current_ua     = $currents * 1e6
let trip_delay_ns       = $delays * 1e9
let trip_delay_coarse_ns = $coarses * 1e9
let trip_delay_dynamic_ns = $dynamics * 1e9
let offset_mv           = $offsets * 1000
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_current_ua = $&tail_current_ua"
echo "trip_delay_ns = $&trip_delay_ns"
echo "trip_delay_coarse_ns = $&trip_delay_coarse_ns"
echo "trip_delay_dynamic_ns = $&trip_delay_dynamic_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
