stage_timing: first-stage ramp loop, DONE timing and overshoot
* ------------------------------------------------------------------------------
* stage_timing.sp   stage-1 ramp loop timing over the residue range
* ------------------------------------------------------------------------------
* This bench stands in for the stage's neighbours: plain transistor switches
* in place of mdac_switches1 and input_switch, ideal phases in place of
* clock_gen, a bias cell of its own that feeds this stage alone, and a 150 fF
* capacitor on each OUT in place of the next stage's input network and
* sub-ADC. Its margins and held errors are therefore not the core's. The
* whole-ADC benches are the check: in the calramp search at tt every DONE
* after the search comes from the crossing, while at ss_cold the core forces
* stages 1 and 2 in every conversion although this bench does not.

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* D is MID, so the residue is 2 VID. The sample phase ends at tsample, the
* amplify phase lasts 6.1 ns (6.25 ns half period less 0.15 ns non-overlap),
* EARLY falls 0.25 ns before AMPLIFY and VALID rises 0.4 ns after it.
.param vid     = 0.23
.param vcm     = {vdd/2}
.param vtop    = {vdd/2 - 0.05}
.param vinp    = {0.2 + vid/2}
.param vinn    = {0.2 - vid/2}
.param tsample = 3n
.param tamp    = {tsample + 0.15n}
.param tampf   = {tamp + 6.1n}
.param tearly  = {tampf - 0.25n}
.param tvalid  = {tamp + 0.4n}
.param edge    = 50p

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   VDDA   10
vsupd  vsupd  0      {vddd}
rsupd  vsupd  VDDD   10
vcms   vcms   0      {vcm}
rcm    vcms   VCM    20
vtops  vtops  0      {vtop}
rtop   vtops  VTOP   20
vinps  vinps  0      {vinp}
rinp   vinps  INP    20
vinns  vinns  0      {vinn}
rinn   vinns  INN    20
ibias  vsup   IBIAS  20u
ribias vsup   IBIAS  10Meg
vphi1  phi1s  0      pwl(0 {vddd} {tsample} {vddd} {tsample+edge} 0)
rphi1  phi1s  PHI1   50
vamp   amps   0      pwl(0 0 {tamp} 0 {tamp+edge} {vddd} {tampf} {vddd} {tampf+edge} 0)
ramp   amps   AMPLIFY 50
vear   ears   0      pwl(0 0 {tamp} 0 {tamp+edge} {vddd} {tearly} {vddd} {tearly+edge} 0)
rear   ears   EARLY  50
vval   vals   0      pwl(0 0 {tvalid} 0 {tvalid+edge} {vddd})
rval   vals   VALID  50

* ------------------------------------------------------------------------------
* Switches standing in for mdac_switches1 and input_switch
* ------------------------------------------------------------------------------
* Sample: VX to VTOP, Cf bottom (OUT) and Cs bottom to the input.
xs1p  phi1b PHI1  VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xs1n  phi1b PHI1  0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xtpn  VXP   PHI1  VTOP 0    sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtpp  VXP   phi1b VTOP VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xtnn  VXN   PHI1  VTOP 0    sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtnp  VXN   phi1b VTOP VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xopn  OUTP  PHI1  INP  0    sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xonn  OUTN  PHI1  INN  0    sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xspn  CSP   PHI1  INP  0    sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xsnn  CSN   PHI1  INN  0    sg13_lv_nmos w=8u l=0.13u ng=1 m=1

* Amplify: Cs bottom to VCM (MID).
xa1p  ampb  AMPLIFY VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xa1n  ampb  AMPLIFY 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xa2p  ampd  ampb    VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xa2n  ampd  ampb    0    0    sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrpn  CSP   ampd    VCM  0    sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xrpp  CSP   ampb    VCM  VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xrnn  CSN   ampd    VCM  0    sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xrnp  CSN   ampb    VCM  VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1

* Preset: OUTP to ground, OUTN to the supply.
xp1p  presb PRESET VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xp1n  presb PRESET 0    0    sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xp2p  presd presb  VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xp2n  presd presb  0    0    sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xprp  OUTP  presd  0    0    sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xprn  OUTN  presb  VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Capacitors and loads
* ------------------------------------------------------------------------------
* Cs and Cf 150 fF, a 36 fF trim DAC stand-in on each VX, and stage 2's
* 150 fF on each OUT. An inverter loads DONE as the next stage would.
xcsp  CSP   VXP  cap_cmim w=9.95u l=9.95u m=1
xcfp  OUTP  VXP  cap_cmim w=9.95u l=9.95u m=1
xcsn  CSN   VXN  cap_cmim w=9.95u l=9.95u m=1
xcfn  OUTN  VXN  cap_cmim w=9.95u l=9.95u m=1
xctp  VXP   0    cap_cmim w=4.85u l=4.85u m=1
xctn  VXN   0    cap_cmim w=4.85u l=4.85u m=1
xl2p  OUTP  0    cap_cmim w=9.95u l=9.95u m=1
xl2n  OUTN  0    cap_cmim w=9.95u l=9.95u m=1
xwxp  VXP   0    cparasitic C=10f
xwxn  VXN   0    cparasitic C=10f
xdlp  donel DONE VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xdln  donel DONE 0    0    sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xbias VDDA 0 IBIAS BIASP BIASPC BIASN BIASNC VCMX bias
xzcd  VDDA 0 VXP VXN AMPLIFY BIASN TRIP zcd
xrs   VDDA 0 OUTP OUTN COARSE FINE BIASP BIASPC BIASN BIASNC ramp_source
xrc   VDDD 0 AMPLIFY EARLY VALID TRIP PRESET COARSE FINE DONE ramp_control

.save v(vsupd) v(OUTP) v(OUTN) v(DONE) v(EARLY) v(AMPLIFY) v(TRIP) v(COARSE) v(FINE)

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* DONE is forced when it rises after EARLY falls. The held residue is read
* after AMPLIFY falls, once every source is off.
.control
set forced = 0
set margin = 10
set worst = 0
foreach k 1 2 3
  let vidv = 0.23 * ($k - 2)
  set vids = "$&vidv"
  if $k = 1
    set label = neg
  end
  if $k = 2
    set label = zero
  end
  if $k = 3
    set label = pos
  end
  alterparam vid = $vids
  reset
  tran 5p 10n
  meas tran supplyd find v(vsupd) at=1n
  let threshold = supplyd / 2
  set thresholds = "$&threshold"
  meas tran tearlyfall when v(EARLY)=$thresholds fall=1
  meas tran tdone when v(DONE)=$thresholds rise=1 from=3.3n
  meas tran heldp find v(OUTP) at=9.9n
  meas tran heldn find v(OUTN) at=9.9n
  let donemargin = (tearlyfall - tdone) * 1e9
  let overshoot = (heldp - heldn - 2 * $vids) * 1000
  let tdonens = tdone * 1e9
  set donemargins = "$&donemargin"
  set overshoots = "$&overshoot"
  if donemargin <= 0
    let count = $forced + 1
    set forced = "$&count"
  end
  if donemargin < $margin
    set margin = "$&donemargin"
  end
  if abs(overshoot) > abs($worst)
    set worst = "$&overshoot"
  end
  echo "done_ns_$label = $&tdonens"
  echo "done_margin_ns_$label = $donemargins"
  echo "overshoot_mv_$label = $overshoots"
end
echo "forced_dones = $forced"
echo "done_margin_ns = $margin"
echo "overshoot_mv = $worst"
.endc
.end
