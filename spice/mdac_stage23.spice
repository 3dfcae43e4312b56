* ------------------------------------------------------------------------------
* mdac_stage23.spice   second and third zero-crossing MDAC stage
* ------------------------------------------------------------------------------
* Takes the previous residue through bootstrapped switches while SAMPLE is
* high. The previous stage's DONE opens the top plates and fires the sub-ADC,
* which holds its decision until that DONE falls at the next preset.

.subckt mdac_stage23 VDDA VSSA VDDD VSSD INP INN OUTP OUTN
+ VREFP VCM VREFN VCMX TAP12 TAP20
+ SAMPLE AMPLIFY EARLY DONEIN ZERO
+ BIASP BIASPC BIASN BIASNC
+ T0 T1 T2 T3 T4 T5 T6 HALF
+ TAP1 TAP2 TAP4 TAP8 TAP15 TAP29 TAP31
+ UP DOWN DONE

* ------------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------------
xbootp  VDDD VSSD INP CSP CFP BOOT bootstrap_switch
xbootn  VDDD VSSD INN CSN CFN BOOT bootstrap_switch
xcaps   CSP CFP CSN CFN VXP VXN cap_array23
xswitch VDDD VSSD CSP CFP VXP OUTP CSN CFN VXN OUTN VREFP VCM VREFN VCMX
+ SAMPLE DONEIN ZERO AMPLIFY UP MID DOWN PRESET BOOT FIRE mdac_switches23
xtrim   VDDD VSSD VXP VXN T0 T1 T2 T3 T4 T5 T6 HALF AMPLIFY
+ TAP1 TAP2 TAP4 TAP8 TAP15 TAP29 TAP31 trim_dac23

* ------------------------------------------------------------------------------
* Zero-crossing loop
* ------------------------------------------------------------------------------
xdetect VDDA VSSA VXP VXN AMPLIFY BIASN TRIP zcd
xramp   VDDA VSSA OUTP OUTN COARSE FINE BIASP BIASPC BIASN BIASNC ramp_source
xcontrol VDDD VSSD AMPLIFY EARLY VALID TRIP PRESET COARSE FINE DONE ramp_control

* ------------------------------------------------------------------------------
* Sub-ADC at +-Vref/4
* ------------------------------------------------------------------------------
xhigh   VDDD VSSD INP INN TAP20 TAP12 FIRE HIGHP HIGHN strongarm_n
xlow    VDDD VSSD INP INN TAP12 TAP20 FIRE LOWP LOWN strongarm_n
xdecide VDDD VSSD HIGHP HIGHN LOWP LOWN ZERO UP MID DOWN VALID decision

.ends
