* flash_levels: flash thresholds on the reference ladder, held residue input
* ------------------------------------------------------------------------------
* flash_levels.sp   flash comparator thresholds by bisection
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include $ROOT/spice/flash.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vddd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* clock period and edge, repeated in the control block
.param period = 12.5n
.param edge   = 50p
.param vcm    = {vdd/2}
* The residue is held this long before the flash clock rises.
.param lead   = 0.3n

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

* input level of each clock in a pass, set by the search
vlevel0   level0 0 0
vlevel1   level1 0 0
vlevel2   level2 0 0
vlevel3   level3 0 0
vlevel4   level4 0 0
vlevel5   level5 0 0
vlevel6   level6 0 0
vlevel7   level7 0 0

* clock count, stepping just after each fall of the flash clock
vcount    count 0 pwl(0 0
+ {1*period + 0.1n} 0 {1*period + 0.15n} 1
+ {2*period + 0.1n} 1 {2*period + 0.15n} 2
+ {3*period + 0.1n} 2 {3*period + 0.15n} 3
+ {4*period + 0.1n} 3 {4*period + 0.15n} 4
+ {5*period + 0.1n} 4 {5*period + 0.15n} 5
+ {6*period + 0.1n} 5 {6*period + 0.15n} 6
+ {7*period + 0.1n} 6 {7*period + 0.15n} 7)
bvid      vid 0 v = 'v(level0)*max(0, 1 - abs(v(count)))
+ + v(level1)*max(0, 1 - abs(v(count) - 1)) + v(level2)*max(0, 1 - abs(v(count) - 2))
+ + v(level3)*max(0, 1 - abs(v(count) - 3)) + v(level4)*max(0, 1 - abs(v(count) - 4))
+ + v(level5)*max(0, 1 - abs(v(count) - 5)) + v(level6)*max(0, 1 - abs(v(count) - 6))
+ + v(level7)*max(0, 1 - abs(v(count) - 7))'

* Stage 3's output follows the source through 50 ohm while its ramp runs and
* floats on 250 fF once the ramp stops, so the comparators' kickback stays on
* it through the whole decision.
einp      inp_src 0 vol='vcm + v(vid)/2'
einn      inn_src 0 vol='vcm - v(vid)/2'
vtrack    track 0 pulse(0 1 0.2n {edge} {edge} {period/2 - lead - 0.2n - 2*edge} {period})
sinp      inp_src inp track 0 hold
sinn      inn_src inn track 0 hold
.model hold sw vt=0.5 vh=0.2 ron=50 roff=1e12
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
* Each pass runs eight clocks. The first warms the flash up, and clock k + 1
* tries comparator k at the middle of its bracket, read 0.3 ns before the
* clock falls. Seven passes halve a bracket of +-64 mV around each nominal
* level to 1 mV. A threshold beyond the bracket ends at its edge, 63.5 mV off.
.control
let period  = 12.5n
let tstep   = 10p
let nominal = (vector(7) - 3)*0.1
let lo      = nominal - 64m
let hi      = nominal + 64m
let mid     = nominal
let up      = vector(7)*0
let read    = floor(((vector(7) + 2)*period - 0.3n)/tstep + 0.5)
let index   = 0
let level   = 0
let half    = 0

repeat 7
  let mid = (lo + hi)/2
  let level = mid[0]
  alter vlevel1 dc = $&level
  let level = mid[1]
  alter vlevel2 dc = $&level
  let level = mid[2]
  alter vlevel3 dc = $&level
  let level = mid[3]
  alter vlevel4 dc = $&level
  let level = mid[4]
  alter vlevel5 dc = $&level
  let level = mid[5]
  alter vlevel6 dc = $&level
  let level = mid[6]
  alter vlevel7 dc = $&level

  tran 10p 100n 0 0.5n
  let half = v(vddd)[0]/2
  linearize t0 t1 t2 t3 t4 t5 t6

  let index = read[0]
  let up[0] = v(t0)[index] gt half
  let index = read[1]
  let up[1] = v(t1)[index] gt half
  let index = read[2]
  let up[2] = v(t2)[index] gt half
  let index = read[3]
  let up[3] = v(t3)[index] gt half
  let index = read[4]
  let up[4] = v(t4)[index] gt half
  let index = read[5]
  let up[5] = v(t5)[index] gt half
  let index = read[6]
  let up[6] = v(t6)[index] gt half
  let hi = up*mid + (1 - up)*hi
  let lo = up*lo + (1 - up)*mid
end

let thr   = 1000*(lo + hi)/2
let error = vecmax(abs(thr - 1000*nominal))
let value = thr[0]
echo "thr0_mv = $&value"
let value = thr[1]
echo "thr1_mv = $&value"
let value = thr[2]
echo "thr2_mv = $&value"
let value = thr[3]
echo "thr3_mv = $&value"
let value = thr[4]
echo "thr4_mv = $&value"
let value = thr[5]
echo "thr5_mv = $&value"
let value = thr[6]
echo "thr6_mv = $&value"
echo "thr_error_mv = $&error"
.endc

.end
