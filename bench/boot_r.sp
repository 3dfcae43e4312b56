* boot_r: bootstrapped switch on-resistance over the residue range
* ------------------------------------------------------------------------------
* boot_r.sp   bootstrap switch resistance, 0.31 to 0.77 V
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(in) v(cs) i(vmeas)

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* IN steps by 46 mV in each off phase from 0.31 V to 0.77 V, and CS is held
* 5 mV above IN so that the Cs switch carries a small current while on.
.param period = 12.5n
.param vcm    = {vdd/2}
.param vcmx   = {0.72*vdd}
.param rsrc   = 50

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vddd  vddd_src 0 {vddd}
rddd  vddd_src vddd 10

vphi  phi_src 0 pulse(0 {vddd} 6.25n 80p 80p 6.09n {period})
rphi  phi_src phi {rsrc}

vin   in_src 0 pwl(0 0.31
+  12.5n 0.31  12.6n 0.356  25n 0.356  25.1n 0.402  37.5n 0.402  37.6n 0.448
+  50n 0.448   50.1n 0.494  62.5n 0.494 62.6n 0.540  75n 0.540   75.1n 0.586
+  87.5n 0.586 87.6n 0.632 100n 0.632 100.1n 0.678 112.5n 0.678 112.6n 0.724
+  125n 0.724 125.1n 0.770)
rin   in_src in {rsrc}
voff  cs_src in_src 5m
vmeas cs_src cs 0

vvcm   vcm_src 0 {vcm}
rvcm   vcm_src vcm {rsrc}
vvcmx  vcmx_src 0 {vcmx}
rvcmx  vcmx_src vcmx {rsrc}

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xboot  vddd 0 in cs cf phi bootstrap_switch

* stage 2 capacitors, top plates held at VCMX
xcap   cs cf vcm vcm vxp vxn cap_array23
rvxp   vcmx vxp 1k
rvxn   vcmx vxn 1k

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 137.5n
let r = (v(cs) - v(in)) / i(vmeas)

let rmax = 0
let rmin = 1e9
let k = 0
while k < 11
  let tm = 11.5e-9 + k*12.5e-9
  meas tran rk find r at=$&tm
  if rk > rmax
    let rmax = rk
  end
  if rk < rmin
    let rmin = rk
  end
  let k = k + 1
end
let spread = rmax - rmin

echo "r_spread_ohm = $&spread"
echo "r_max_ohm = $&rmax"
echo "r_min_ohm = $&rmin"
.endc

.end
