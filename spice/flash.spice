* ------------------------------------------------------------------------------
* flash.spice   three-bit flash of seven StrongARM comparators
* ------------------------------------------------------------------------------

* Comparator k trips at a differential input of (k - 3)*0.1 V. Every
* reference pair is centred on TAP16, so the input and reference pairs share
* one common mode and the thresholds follow the ladder alone.

.subckt flash VDDD VSSD INP INN CLOCK TAP4 TAP8 TAP12 TAP16 TAP20 TAP24 TAP28
+ T0 T1 T2 T3 T4 T5 T6

* comparators
x0  VDDD VSSD INP INN TAP4  TAP28 CLOCK T0 TN0 strongarm_flash   $ -0.3 V
x1  VDDD VSSD INP INN TAP8  TAP24 CLOCK T1 TN1 strongarm_flash   $ -0.2 V
x2  VDDD VSSD INP INN TAP12 TAP20 CLOCK T2 TN2 strongarm_flash   $ -0.1 V
x3  VDDD VSSD INP INN TAP16 TAP16 CLOCK T3 TN3 strongarm_flash   $ 0 V, the stage-3 trim sign detector
x4  VDDD VSSD INP INN TAP20 TAP12 CLOCK T4 TN4 strongarm_flash   $ +0.1 V
x5  VDDD VSSD INP INN TAP24 TAP8  CLOCK T5 TN5 strongarm_flash   $ +0.2 V
x6  VDDD VSSD INP INN TAP28 TAP4  CLOCK T6 TN6 strongarm_flash   $ +0.3 V

* estimated wire loads
xw0 INP   VSSD cparasitic C=20f   $ input line along seven comparators
xw1 INN   VSSD cparasitic C=20f   $ input line along seven comparators
xw2 CLOCK VSSD cparasitic C=20f   $ clock line along seven comparators

.ends flash
