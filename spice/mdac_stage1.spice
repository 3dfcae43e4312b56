* ------------------------------------------------------------------------------
* mdac_stage1.spice   first zero-crossing MDAC stage with its sub-ADC
* ------------------------------------------------------------------------------
* Samples in PHI1 through CMOS gates at 0.20 V input CM, with the top plates
* held at VTOP until PHI1E falls, and amplifies in PHI2. The sub-ADC fires as
* PHI1E falls, so D1 is ready before the amplify phase starts.

.subckt mdac_stage1 VDDA VSSA VDDD VSSD INP INN OUTP OUTN
+ VREFP VCM VREFN VTOP REF1P REF1N
+ PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2E
+ BIASP BIASPC BIASN BIASNC
+ T0 T1 T2 T3 T4 T5 T6 HALF
+ TAP1 TAP2 TAP4 TAP8 TAP15 TAP29 TAP31
+ UP DOWN DONE

* ------------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------------
xinput  VDDD VSSD INP INN CSP CFP CSN CFN PHI1 PHI1_B input_switch
xcaps   CSP CFP CSN CFN VXP VXN cap_array1
xswitch VDDD VSSD CSP CFP VXP OUTP CSN CFN VXN OUTN VREFP VCM VREFN VTOP
+ PHI1E PHI2 UP MID DOWN PRESET mdac_switches1
xtrim   VDDD VSSD VXP VXN T0 T1 T2 T3 T4 T5 T6 HALF PHI2
+ TAP1 TAP2 TAP4 TAP8 TAP15 TAP29 TAP31 trim_dac1

* ------------------------------------------------------------------------------
* Zero-crossing loop
* ------------------------------------------------------------------------------
xdetect VDDA VSSA VXP VXN PHI2 BIASN TRIP zcd
xramp   VDDA VSSA OUTP OUTN COARSE FINE BIASP BIASPC BIASN BIASNC ramp_source
xcontrol VDDD VSSD PHI2 PHI2E VALID TRIP PRESET COARSE FINE DONE ramp_control

* ------------------------------------------------------------------------------
* Sub-ADC at +-Vref/4
* ------------------------------------------------------------------------------
xhigh   VDDD VSSD INP INN REF1P REF1N PHI1E_B HIGHP HIGHN strongarm_p
xlow    VDDD VSSD INP INN REF1N REF1P PHI1E_B LOWP LOWN strongarm_p
xdecide VDDD VSSD HIGHP HIGHN LOWP LOWN VSSD UP MID DOWN VALID decision

.ends
