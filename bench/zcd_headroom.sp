zcd_headroom: detector tail headroom, tail current and trip delay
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
* 0.95 V at 1.32 V, each 50 mV wide.
.param cmlow = {0.75 + (vdd - 1.08) * 0.8333}
.param vcm   = {cmlow}
.param vos   = 0
.param tstep = 3n
.param tback = 8n
.param edge  = 50p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   VDDA   10
ibias  vsup   IBIAS  20u
ribias vsup   IBIAS  10Meg
venb   enbs   0      {vdd}
renb   enbs   ENABLE 50
vxps   xps    0      dc {vcm} pwl(0 {vcm+vos-1m} {tstep} {vcm+vos-1m} {tstep+edge} {vcm+vos+1m}
+                             {tback} {vcm+vos+1m} {tback+edge} {vcm+vos-1m})
rxp    xps    VXP    50
vxns   xns    0      {vcm}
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
* Each CM point: operating point for the tail, a DC sweep of VXP for the
* switching point, then a 2 mV step from 1 mV below to 1 mV above it.
.save v(vsup) v(TRIP) v(xzcd.ts) @n.xzcd.xmt.nsg13_lv_nmos[vdss] @n.xzcd.xmt.nsg13_lv_nmos[ids]

.control
op
let supply    = v(vsup)
let threshold = supply / 2
let cmlow     = 0.75 + (supply - 1.08) * 0.8333
set thresholds = "$&threshold"
set cmlows     = "$&cmlow"
set margins    = 1
set currents   = 1
set delays     = 0
set offsets    = 0

foreach fraction 0 0.5 1
  let cm = $cmlows + 0.05 * $fraction
  let low = cm - 0.03
  let high = cm + 0.03
  set cms = "$&cm"
  set lows = "$&low"
  set highs = "$&high"
  alterparam vcm = $cms
  alterparam vos = 0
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

  alterparam vos = $offset_here
  reset
  tran 2p 13n
  meas tran trise when v(TRIP)=$thresholds rise=1 from=2n
  meas tran tfall when v(TRIP)=$thresholds fall=1 from=7n
  let delay_rise = trise - 3.025n
  let delay_fall = tfall - 8.025n
  if delay_rise > $delays
    set delays = "$&delay_rise"
  end
  if delay_fall > $delays
    set delays = "$&delay_fall"
  end
  echo "cm $cms: margin $margin_here current $current_here offset $offset_here rise $&delay_rise fall $&delay_fall"
end

let tail_margin_mv  = $margins * 1000
let tail_current_ua = $currents * 1e6
let trip_delay_ns   = $delays * 1e9
let offset_mv       = $offsets * 1000
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_current_ua = $&tail_current_ua"
echo "trip_delay_ns = $&trip_delay_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
