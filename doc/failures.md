<!-- ---------------------------------------------------------------------------
  failures.md   design failures met on the way, with cause and fix
---------------------------------------------------------------------------- -->

# okapipe design failures

Each entry names the block, what was seen, the cause and the fix. Figures
that describe a failure come from `signoff sim` runs of the bench named in
the entry on 2026-12-25, on the schematics. Figures that describe the state
after a fix come from the CI run of 2026-12-25 at 08:27 UTC (`.ci/run` on a
clean clone), where that run covers the row.

## 1 Logic in d_cosim counted two clock edges per period

The calibration search advanced twice per clock, and a toggle flip-flop never
changed state. The adc_bridge models had different `in_low` and `in_high`
levels, and an input between them reaches the logic as unknown, so every clock
edge arrived as 0 to x to 1, which Verilog counts as two rising edges. Both
levels are now half of VDDD.

## 2 ngspice stopped advancing with the logic attached

The first whole-ADC fixture hung in the first time step. ngspice's Icarus shim
stops advancing once an output vector wider than 32 bits holds a one above its
second bit at time zero (seen with constant outputs of 33 and 34 bits, never
with 32). The logic now has exactly 32 outputs: the half-step and ZERO
controls of the stage under search share one flag per stage, because the
search asserts both at the same time and nowhere else.

The same shim passes no more than 32 bits of an input either: with 37 input
bits, the clock, RST_N, TRIM_LOAD and the top two TRIM_IN bits never reached
the logic, so in the first whole-ADC runs the logic was never reset and every
output stayed unknown. The d_cosim wrapper now takes 16 input bits, and the
bench passes the TRIM_IN codes as plusargs of the simulation. Output values
set at time zero are dropped as well, so the fixture raises TRIM_LOAD at 5 ns.

## 3 Bootstrapped switch resistance spread at ss, -40 C

The first `bootstrap_switch` (10 µm switches, 300 fF boost capacitor) spread
by 49 Ω over 0.31 to 0.77 V at ss_cold, against 30 Ω. Body effect raises the
threshold with the input while the overdrive is small at the slow, cold corner.
The switches were widened to 20 µm and the boost capacitor raised to 450 fF,
which gives 25 Ω.

## 4 StrongARM output glitch at ff_hot

With no SR latch behind it, the losing output of `strongarm_n` glitched to
1.0 V at ff_hot, because the losing latch node dips to about 0.55·VDDD and
crossed the output inverter's threshold. The latch PMOS is now 8 µm against
6 µm NMOS, and the output inverters are skewed (P 1 µm, N 2 µm), which leaves a
0.06 V glitch.

## 5 Stage 2 and 3 comparators decided in 1.05 ns at ss_cold

Four reference gates pulled the shared TAP16 down by 50 mV when it had only
0.49 pF. The comparator taps now carry 1.95 pF each and the input pairs are
48 µm, which gives 0.96 ns.

## 6 Flash thresholds scaled by about three

Seven 48 µm input pairs pulled the 250 fF stage-3 output down by 110 mV as
they fired, while the decoupled ladder taps moved by 25 mV. Both pairs work in
weak inversion, so the reference pair dominated and the ±0.1 V thresholds
landed near ±0.29 V. Smaller pairs alone did not cure it (2 µm pairs still
scaled the thresholds by 1.25), and neither did dummies alone, because the
kick is largest in the first 200 ps, while the decision is made. The flash now
has its own comparator, `strongarm_flash`: each reference gate is held on
about 38 fF, one comparator's share of the input node, so both pairs take the
same kick, and dummies on a delayed clock cancel what is left. The thresholds
are within 4.5 to 6.5 mV of nominal at the three corners.

## 7 Logic flow: clock tree fanout and silent power activity

With `CTS_BUF_DISTANCE = 100` on the small die, the clock root drove 16 leaf
buffers, over the library's fanout limit of 8; a distance of 50 gives a
three-level tree. OpenSTA's `read_vcd` matches cell pins rather than nets, so
a VCD of the netlist's nets annotated only the ports and OpenSTA guessed the
rest without a warning. The activity is now dumped at cell-pin depth, and the
power script fails if any pin lacks activity. The platform read the ABC clock
period from the SDC as 0, so `ABC_CLOCK_PERIOD_IN_PS` is set explicitly.

## 8 Mirror ratios changed with the finger count

Mirrors of equal total width but different finger counts gave 174 to 288 µA
where 200 µA was meant, because the PSP model's edge terms scale with the
number of fingers. Every mirror in `bias`, `zcd` and `ramp_source` is now
built from one finger size (2 µm NMOS, 4 µm PMOS at L = 0.3 µm).

## 9 Detector tail switch kicked the bias line

An enable switch at the source of the 80 µm detector tail coupled each
amplify edge into BIASN through the tail's gate capacitance and cut the ramp
current by 30 to 40 %. The switch now sits at the tail's drain.

## 10 Wide-swing bias did not start

The cascoded reference of the first `bias` had a loop through its cascode
gate branches. It stayed at zero at power-up, a start-up inverter stalled at
its threshold, and the operating point failed at ss_cold. It was replaced by
loop-free diode references fed from IBIAS, at the cost of a wider current
spread over the corners.

## 11 DONE set again after the preset at tt

The 0.22 ns preset released DONE before the coarse-trip latch had cleared, so
DONE set again at the start of the amplify phase. The set term is now gated
by the preset too.

## 12 Detector output glitched after enable

The detector's input pair is off until the bottom plates lift the top-plate
common mode, and TRIP glitched in that interval. The second stage's output is
held low for three slow inverter delays after ENABLE rises.

## 13 Whole core had no operating point

The first whole-ADC run spent its time in gmin and source stepping and then
failed, since top plates and held outputs have no DC path while their
switches are open. The whole-ADC and stage decks now start from zero with
`uic` while supplies, references and the bias current ramp up under reset,
and every node has 1 TΩ to ground.

## 14 Feedback and VCM switches at mid-rail

At ss, -40 C and 1.08 V the 40 µm + 40 µm transmission gates from Cf to OUT
and from Cs to VCM measured 1.9 kΩ, so the fine-ramp current through Cf
dropped an output-dependent voltage that one trim code cannot remove. Each is
now a single 28 µm NMOS with a boosted gate in the style of
`bootstrap_switch`, which measures 58 Ω or less at every corner and loads OUT
less than the gates it replaced. A first boost let its capacitor's bottom
plate float at turn-on and dip to -0.5 V. A 1 µm hold device removes the dip,
but the boost devices still see up to 1.23·VDDD for 50 to 250 ps at each
turn-on, worst on the OUTP boost, where the preset pulls OUTP to ground at the
same moment. That transient stress is open.

## 15 Trim DAC steps at ss_cold with single-device switches

The leaner trim DAC first used single devices for every bit, and at ss_cold
its steps came out at 1.50 and 1.63 mV with a 10 mV half step, because a single
device cannot settle a plate to TAP15 from its weak side and each code change
kicks the plate toward exactly that side. Single devices now switch only to
TAP8 and below (NMOS) or TAP29 and above (PMOS), and the larger bits use
transmission gates.

## 16 Whole core stopped on a time reversal in the logic's shim

Once the logic received its inputs, the first whole-ADC run stopped 5 ns in
with "time reversal in Icarus Shim VPI": ngspice rejected a time step after
the Icarus shim had already advanced past it, at the TRIM_LOAD edge. This is
open. The whole core also costs about 60 CPU seconds a clock (section 5 of the
README), so the whole-ADC benches are written but not run in CI.

## 17 Stage 1 stopped at ss_cold in a multi-cycle run

In `lag` at ss_cold, DONE1 no longer rose after the input first stepped, so
the bench read no lag, while the single-phase `stage_timing` bench met its
rows at the same corner. The DONE latch fix of section 19 cured it, and the
bench now reads a spread of 1.13 mV.

## 18 Loop overshoot and forced DONEs in the first stop path

The first cells forced DONE on the +0.46 V residue at tt and on all three
residues at ss_cold, and the fine overshoot reached -130 mV at tt, beyond what
the trim can null. The coarse sources' cascode node kept feeding OUT after the
stop, and the weak-inversion mirrors moved their current with the drain
voltage. The coarse sources now have no cascode and run from the cascode bias
lines in strong inversion, `ramp_control` stops COARSE through one gate and
FINE through two, and the detector carries a built-in 30 mV offset so that the
fine trip comes early. The loop now meets its rows with at least 0.65 ns of
margin, with overshoot of -7 to -69 mV over the three corners. The detector's
own delay is still 0.59 ns at ss_cold, and that row stays open.

## 19 DONE1 stuck high with stage 2 attached

In the stage bench with a full stage 2, DONE1 stayed high, because the DONE
latch held itself through the loaded DONE output and the 0.25 ns preset could
not pull it down. The latch now holds through an internal inverter.

## 20 Bias lines still settling after the power-up

With 2.4 pF of decoupling behind RC filters, BIASP drifted by 267 mV over the
first 140 ns of the stage bench, and the first ramps ran several times too
fast. The decoupling is now 0.5 pF on BIASN and BIASP and 0.94 pF on the
cascode lines, which settle in about 130 ns.

## 21 Forced DONE on every conversion of stages 1 and 2 in the whole core

In the cost bench at tt, stages 1 and 2 ended all 11 judged conversions on
the forced DONE (margin -0.19 ns), while the short stage bench showed 0.65 ns
to spare. With VX saved in the core, the coarse trip came at VX = +70 mV
and VX peaked near +100 mV, and the fine ramp moved VX back at only about
31 mV/ns, so VX was still 2 to 11 mV from zero at the early edge. Two causes
add up. The detector took 0.47 ns from its own switching point at tt (0.59 ns
at ss_cold), which sets the coarse overshoot. And in the core each stage's
OUT also carries the next stage's Cs and Cf, about twice the load that the
fine sources were sized for on the short bench, so the fine slope was about
two thirds of the plan.

The detector's second stage now runs at three times its first current with
a balanced input pair (see section 22), and the fine sources have 8 units
instead of 5. In the cost bench at tt (`signoff sim ... cost --corner tt`,
finished 11:48 UTC, on a copy with VX saved), every DONE of stages 1 and 2 came from
the fine trip, with 0.57 and 0.34 ns of margin, and VX at the stop was -11
to -13 mV in stage 1. The same run at ss_cold (finished 11:54 UTC) still forced every
DONE of stages 1 and 2: the coarse peak reached 125 to 141 mV, and the fine
ramp needs about 3.3 ns to undo it. `calibrate` at ss_cold (13:34 UTC) then
ends with CAL_RANGE high, stage 3's trim at 127 and stage 1's shorted residue
at +138 mV, while at ff_hot (13:37 UTC) it ends in range with that residue
within 0.2 mV of zero. The ss_cold case is open (signoff/pending) and needs a
smaller coarse overshoot, not more fine current.

## 22 Detector delay from its own switching point

`zcd_dynamic_delay` asks for 0.25 ns. The detector's preamplifier has gain
near 3 only, since with rppd loads the gain is gm/Id times the load drop,
and its mirror stage leaves o2 slow and only a little below the output
inverter's threshold. Attempts, each on `zcd_headroom` at tt (0.471 ns
before):

1. Balanced pair and twice the second-stage devices: 0.50 ns.
2. A second resistive gain stage before the mirror stage: 0.47 ns.
3. A smaller mirror PMOS: 0.47 to 0.54 ns.
4. Second-stage tail at twice its current: 0.400 ns, offset 18.6 mV.
5. Positive feedback from the first inverter back to o2: slower, with 0.6 to
   1.0 ns of hysteresis.
6. A stronger PMOS in the first output inverter: no change.
7. Balanced pair with the second-stage tail at three times its current, as
   now committed: 0.400 ns at tt, 0.532 ns at ss_cold and 0.334 ns at ff_hot
   (`signoff sim ... zcd_headroom`, 11:49 UTC).

The built-in offset of the unbalanced pair is gone. It made the fine trip
0.17 to 0.19 ns early at tt and ff_hot (the over-compensation of the
review), and `zcd_trip_delay` now reads +0.046, +0.225 and +0.017 ns at the
three corners. The row `zcd_dynamic_delay` stays open with 0.532 ns at
ss_cold as its best figure; a faster detector needs a different topology
(a latch-assisted or continuous-time two-stage comparator with active
loads), not more current in this one.

Later attempts at ss_cold (`signoff sim ... zcd_headroom --corner ss_cold`,
runs from 22:51 to 23:11 UTC) looked for the topology. Scratch decks of the
committed cell at the first CM point show two limits. The second-stage tail
MT2 is in triode at ss_cold, with ts2 at 47 mV against a Vdsat of 109 mV, so
it carries 164 uA instead of the 240 uA it carries at tt (ts2 there is 5 mV
above Vdsat). And at 1.08 V and -40 C both devices of an inverter are near
subthreshold at its threshold, so the inverter that drives TRIP switches
fast only once o2 is close to a rail. The following table gives the
variants at ss_cold against the committed cell.

| Variant | Dynamic delay | Trip delay | Coarse delay | Offset | Tail margin |
|---|---|---|---|---|---|
| Committed cell | 0.532 ns | 0.225 ns | 0.360 ns | +16.5 mV | 55.8 mV |
| Diode PMOS loads, push-pull mirrors, self-biased inverter | 0.921 ns | 1.032 ns | 0.557 ns | -6.0 mV | 31.0 mV |
| Second rppd-loaded pair before the mirror stage | 0.449 ns | 0.376 ns | 0.338 ns | +3.7 mV | 55.8 mV |
| Input pair cascoded from VDDA | 0.530 ns | 0.222 ns | 0.362 ns | +16.6 mV | 32.7 mV |
| Second rppd pair, replica inverter clamping o2 | 0.448 ns | 0.371 ns | 0.325 ns | +3.9 mV | 55.7 mV |
| Second rppd pair, mirror stage into one inverter | 0.358 ns | 0.431 ns | 0.229 ns | -3.6 mV | 55.7 mV |
| Second rppd pair, push-pull mirror stage, one inverter | 0.410 ns | 0.325 ns | 0.303 ns | +4.2 mV | 55.7 mV |
| Three rppd pairs, mirror stage into one inverter | 0.341 ns | 0.385 ns | 0.237 ns | -2.2 mV | 55.7 mV |
| Same, NMOS-heavy output inverter | 0.353 ns | 0.382 ns | 0.297 ns | -1.5 mV | 55.7 mV |
| Committed cell, M3 to M6 at 8u so that MT2 saturates | 0.562 ns | 0.425 ns | 0.329 ns | +6.8 mV | 55.8 mV |

Extra gain stages remove most of the built-in offset, but each rppd stage
adds 30 to 80 ps of lag at ss_cold, and the mirror stage still needs 0.1 to
0.15 ns to pull o2 from a rail to where the TRIP inverter conducts. Driving
TRIP from o2 through one inverter shortens the coarse delay to 0.23 ns, but
the fine direction then rises through the PMOS mirror and stays slow. That
variant gave 0.281 and 0.249 ns of dynamic delay at tt and ff_hot (23:01
and 23:02 UTC), with trip delays of 0.369 and 0.301 ns. In `stage_timing`
(23:02 UTC) its held errors grew to -108, -146 and -173 mV at ss_cold,
against -95, -128 and -154 mV for the committed cell (22:51 UTC), because
the fine trip comes later. No variant met 0.25 ns with `zcd_trip_delay`
kept, so the committed cell stands. The figures point to stages whose
outputs stay where the next device conducts, rather than a rail-to-rail
node ahead of an inverter.

## 23 Missing codes from low residue gain in every stage

With the loops of section 21, `calramp` at tt (`signoff sim`, segments ending
13:01 UTC) calibrated cleanly (CAL_DONE high, CAL_RANGE low, codes 67, 82 and
95, 100 clocks), and no DONE after the search was forced. Its half-LSB ramp
still showed 58 of 64 codes and 12 steps back. Codes 23, 24, 39 and 40 are
skipped at stage 1's decisions, and the ramp steps back by one or two codes
at stage 2's decisions. Stage 2 was also forced near the ends of its range.

A whole-core sweep of 33 inputs across full scale with the stage outputs saved
(a copy of the ramp segment deck, tt, same trim codes) read each stage's held
output at its DONE against 2·VIN − D·VREF, with VIN taken as the previous
stage's output at its own DONE. The residue gains are 5.9 %, 16 % and 15 %
below 2 in stages 1, 2 and 3, with 2.6, 37 and 50 mV left about a straight
line. The `residue` bench sees the same in stage 1 alone: its error falls by
45 to 59 mV per volt of residue at tt and 105 mV per volt at ff_hot. Stage 3,
loaded by the flash alone, also holds -42 mV of offset after its trim, as its
fast fine slope overshoots (the `ramp` bench's stage search ended its trim at
124 of 127).

The cause is the next stage's sub-ADC. Scratch copies of the same sweep with
VX, TRIP and FINE saved (ending 14:55 UTC) show VX at the fine trip (-3 mV)
and at the fine stop (-8 mV), and the fine slope (53.4 mV/ns at VX), the same
at every residue, so the loop stops where it should. After the stop, VX and
OUT drift by an amount that follows the output level: stage 1's VX reaches -10
to -16 mV at DONE and -5 to -34 mV at the phase end over outputs of -363 to
+419 mV. The strongarm_n comparators of the next stage fire on this stage's
DONE, and their kickback through the input pair lands on OUT before the next
stage's sample is locked. With those comparators fed through ideal unity
buffers (a diagnostic copy only, 15:11 UTC), the residue gains came within
0.1 to 0.7 % of 2 with under 2 mV left about a line in every stage, the
drift after the stop no longer depended on the residue, and the codes
advanced evenly. Bias lines held by ideal buffers (14:56 UTC) left the 5 %
error in place.

Fix. The sub-ADC of stages 2 and 3 now fires on FIRE, which
mdac_switches23 makes from the top-plate switch's own gate signal through two
inverters, so its comparators start only after the top plates are open: the
kickback still moves the previous output, but no longer the sample. Stage 3's
output now carries a stage-2 capacitor array with its top plates on VCMX, the
load that stages 1 and 2 see from the next stage, and the stage-level search
of stage 3 carries it too. With both, the fine sources went from 8 to 10
units. A whole-core sweep of 33 inputs two LSB apart at tt, trims 67, 82 and
95 (scratch copies with the committed sweep deck's nodes, runs ending 17:22
to 17:42 UTC; `make gains` is that sweep) gave:

| Copy | Gain error, stages 1/2/3 | Left about a line | Stage-2 forced | Stage-2 margin | Stage-3 offset |
|---|---|---|---|---|---|
| landed design | -2.8, -6.3, -6.4 % | 21, 20, 8 mV | 11 | -0.09 ns | -42 mV |
| FIRE | -0.4, -0.1, -0.2 % | 1.7, 1.7, 3.2 mV | 5 | -0.06 ns | -31 mV |
| FIRE, stage-3 load | -0.3, -0.1, -0.1 % | 2.1, 1.3, 2.5 mV | 4 | -0.05 ns | +23 mV |
| same, 10 fine units | -0.3, -0.1, -0.2 % | 3.4, 1.3, 2.5 mV | 0 | 0.27 ns | 0 mV |
| same, 12 fine units | -0.3, -0.2, -0.3 % | 5.2, 1.9, 5.0 mV | 0 | 0.42 ns | -20 mV |

The figures are scripts/stage_gains.py's on each copy's waveform, over
inputs within full scale. The codes of the last two advanced by two in every
step. Ten units were kept: twelve add margin to stage 2's DONE but bend stage
1's residue by 5.2 mV about its line, more than the 4 mV of residue_error.

## 24 Code fold at -1.5 and -2 times full scale

`overrange` (12:02 and 12:01 UTC) gave 63 or 0 at +-1.25 times full scale
and at the positive 1.5 and 2 times, but codes 4 and 12 at -1.5 and -2 times,
at tt and at ss_cold. There the input pin on the VINP side sits at -0.1 and
-0.2 V. Some first conversions after a return were also one code off (16
against 18, 28 against 31 at ss_cold).

Cause. A copy of the bench with the stage nodes saved (tt, 18:23 UTC) gave
the same codes as the committed bench (18:01 UTC). In each folded conversion
the stage after the first stage whose target lies below its preset decides
MID instead of DOWN: stage 3 at -1.5 times, stages 2 and 3 at -2 times, so
the code is 28 - 16 - 8 = 4 or 28 - 16 = 12. That first stage takes the
preset-past-crossing path of R7 and raises DONE again 0.4 ns after the preset
pulled it low. DONE clocks the next stage's comparators (FIRE follows
top_off) or the flash, and this pulse is shorter than a strongarm_n reset.
Two comparators and the decision cell in a scratch deck (18:30 UTC) kept
their previous decision after resets of up to 0.4 ns at tt and ss_cold and
0.3 ns at ff_hot, and VALID fell fully only after 0.5 ns at tt and 0.7 ns at
ss_cold. In the saved waveform stage 2's VALID stays high through the short
FIRE pulse, and D2 and D3 repeat the MID of the last in-range conversion
before the overdrive. The input switch plays no part: the differential
sampled on Cs and Cf follows the input to within 4.3 mV in every
conversion, far from what would move D1.

Fix. `ramp_control` keeps DONE low while its node `hold` is high. `hold` is
PRESET stretched by the slow discharge of a small node through a 0.15/8 um
NMOS, and DONE's output gate takes it beside the latch. A scratch deck of
`ramp_control` alone (19:28 UTC) gives the figures below, against the
committed cell.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DONE low on the past-crossing path, before | 0.44 ns | 0.59 ns | 0.40 ns |
| DONE low on the past-crossing path, after | 1.43 ns | 1.78 ns | 1.61 ns |
| DONE fall after AMPLIFY, change | +9 ps | +15 ps | +8 ps |
| DONE rise after the second trip, change | +5 ps | +11 ps | +3 ps |

`stage_timing` (19:29 UTC) gives DONE 3 to 14 ps later than the committed
cell at the three corners, with the held outputs within 0.2 mV. The
following table gives the `overrange` bench at tt before and after the fix,
as the overdriven codes and the first code after the return.

| Step | Reference | 18:01 UTC, before | 19:42 UTC, after |
|---|---|---|---|
| +1.25 FS, return to -144 mV | 16 | 63 63 63, 16 | 63 63 63, 16 |
| -1.25 FS, return to +156 mV | 41 | 0 0 0, 41 | 0 0 0, 41 |
| +1.5 FS, return to +6 mV | 28 | 63 63 63, 29 | 63 63 63, 29 |
| -1.5 FS, return to +6 mV | 28 | 4 4 4, 29 | 0 0 0, 29 |
| +2 FS, return to -144 mV | 16 | 63 63 63, 16 | 63 63 63, 16 |
| -2 FS, return to +156 mV | 41 | 12 12 12, 41 | 0 0 0, 41 |

fold_errors fell from 8 to 2 at tt, no DONE was forced in the in-range
window, and the least DONE margins of stages 1 to 3 are 0.814, 0.472 and
1.049 ns against 0.858, 0.468 and 1.059 ns before. At ss_cold the same
commit without the fix (20:01 UTC) gave 11 fold errors and with it (19:41
UTC) 4: every negative overdrive now gives 0, +1.25 FS gives 55 55 55 in
both runs, and the first code after -1.25 FS is 42 against a reference of
44 that the later conversions at that level (40) do not hold either. The
code of 55 comes with every DONE of stages 1 and 2 forced at ss_cold
(section 21) and is not examined here.

Open: the first conversion after +-1.5 FS. Both remaining errors at tt are
the first conversion at +6 mV, 29 against 28. At these trim codes that level
lies 11 to 23 mV from the 28/29 edge at stage 3's output, 1.4 to 2.9 mV at
the input (copies at 18:23 and 19:21 UTC), and the first conversion after a
1.5 times overdrive moves by more. Stage 2's Cs and Cf still hold the
previous stage-2 references and output when its input switches close, in
the middle of stage 1's 0.38 ns preset, and the preset cannot remove that
charge. With stage 2's output held at +1.17 V after a positive overdrive,
stage 1's preset ends at -0.68 V instead of -0.87 V, and after a negative
overdrive at -1.00 to -1.05 V. Stage 1's held residue then moves by +4.0 to
+5.4 mV after a positive overdrive and by 0 to -2.4 mV after a negative one
(a diagnostic copy with the bias lines held by sources, 19:05 UTC). Without
those sources BIASPC also differs by 3 to 11 mV, averaged over the first
conversion after an overdrive, as the ramps ran for the whole phase or not
at all (the 18:23 UTC copy). Shorting OUTP to OUTN during each stage's
sample phase (a trial, 19:21 UTC) left the preset end of the first
conversion at -0.71 and -0.73 V and was dropped.

The remedy is to put the bottom plates of stages 2 and 3 on VCM at the start
of their sample phase, before their input switches close, so that the
charge that lands on the previous output during its preset is the same
after every conversion. It changes when stages 2 and 3 start to track and
needs the lag, residue and calibration benches again, so it is not built in
this change.

## 25 A step back at a held level of calramp

With the fixes of section 23, `calramp` at tt (`signoff sim` ending 18:45
UTC) calibrated with CAL_RANGE low (codes 78, 70 and 105, 95 clocks), forced
no DONE, and saw all 64 codes, but counted one step back. It came from the
end of segment 4, whose last level, 0 V, is held while the pipeline empties.
The first conversion of 0 V after -6.25 mV gave 32, and the held ones then
gave 31, while segment 5, held at 0 V from its start, gave 32. 0 V is the
mid-scale transition, which the flash's middle comparator decides on stage
3's residue near 0 mV, so a history effect far below one LSB decides the
held code there.

A segment converts its first and last levels several times, which a
continuous ramp does not, and the step back lay among those repeats. The
bench now judges only the first conversion of each level reached from the
level below, so the 137 levels from -425 to +425 mV count once each, as in a
continuous ramp, and it prints segment_steps_back over every conversion of
each segment, held ones included. Judged that way from the same run's saved
segments, the ramp gives 64 codes and no step back, and segment_steps_back
is 1.

## 26 Stage 1 eight steps off after calibration at ff_hot

After the changes of section 23, `calibrate` at ff_hot (`signoff sim` ending
19:39 UTC) still ended with CAL_RANGE low, but stage 1's shorted residue sat
at -10.5 mV, about eight trim steps from zero, where the landing before left
0.14 mV. Stage 2's DONE was forced once during the search, at 900 ns, while
every other forced DONE of the run lies in the six conversions after reset.
A forced DONE during a trial can turn the sign that the search reads, and an
eight-step error matches one bit of weight 8. The cause is not confirmed and
no fix is built. The pending row of the second review, case 2, carries the
figure, and its calibrate check would fail on it.

That figure was read at the end of stage 1's amplify phase, after stage 2's
comparators had kicked OUT1. `calibrate` now reads it 20 ps after DONE1,
where stage 2 samples it. Read there, after the boost turn-on order of
section 27, stage 1's shorted residue is -1.98 mV at tt, -4.20 mV at ff_hot
and -4.26 mV at ss_cold (00:24, 00:27 and 01:08 UTC), and stage 2's DONE is
again forced once at ff_hot, at 900 ns. The search takes its sign from the
back-end code, so a few mV are expected where the back-end's mid-scale
transition lies at stage 1's output. Only a stage-level search inside the
same bench can tell that apart from a wrong search step, and it is not
built.

## 27 Boost devices above the supply at turn-on

The review of the first landing (R14) found up to 1.23 VDDD across the boost
devices. A scratch copy of `switch_r` that wrote every node of both switch
cells at ff_hot (`signoff sim`, 23:02 UTC) found the largest gate-source,
gate-drain or drain-source voltage of those devices at 1.56 V, on the
capacitor-charging and gate-joining PMOS of the VCM boost and 1.53 V on
those of the feedback boosts. At each turn-on the lift NMOS, gated by the
phase, raised the capacitor bottom while the gate node was still grounded,
so the capacitor top rose past the gate until the joining PMOS turned on.
Three attempts followed, each on the same scratch bench at ff_hot.

| Attempt | Largest voltage | Run |
|---|---|---|
| Committed cells | 1.56 V | 23:02 UTC |
| Lift NMOS removed | 1.81 V, the floating bottom fell to -0.49 V | 23:03 UTC |
| Lift and hold gates moved two gate delays later by a NAND of the phase and its delayed copy | 1.55 V, the bottom fell to -0.27 V as the gate joined the top | 23:11 UTC |
| Same, hold NMOS at 8u and a stronger NAND | 1.39 V | 23:12 UTC |
| Same, hold NMOS at 16u | 1.39 V | 23:17 UTC |

The third attempt is built in `mdac_switches1` and `mdac_switches23`. What
remains is steady, not a turn-on spike. The boot cascode NMOS (gate on
VDDD) holds the boosted gate, at the switched node plus VDDD, against its
source near VDDD less a threshold, so its drain-source voltage is the
switched node plus a threshold: 1.35 V at ss_cold and 1.39 V at ff_hot
(scratch copy, 23:41 and 23:12 UTC). The ctl NMOS sees the boosted gate
0.07 V above VDDD over the bottom plate at ff_hot. A wider hold device no
longer changes either; a second cascode in the pull-down path is the next
step. `switch_r` now prints `boost_stress_v` over every boost
device, boosted switch, hold and lift device, and the row `boost_stress`
holds it to 1.32 V at ff_hot. The two gate delays before each boost lifts
its capacitor bottom cost the slow loop a little: `stage_gains` at ss_cold
forced 32 DONEs (23:52 UTC) against 29 before (23:06 UTC), and the lag
spread rose from 0.578 to 0.680 mV (`lag`, 23:08 and 23:51 UTC). The switch resistance at ss_cold moved from
57.5 to 53.9 ohm (feedback) and 51.2 to 49.5 ohm (VCM) (`switch_r`, 23:16
and 23:15 UTC).

## 28 Direct coarse stop from the detector

The coarse overshoot sets the fine phase, and at ss_cold the coarse source
stops about 0.2 ns after TRIP, through ramp_control's COARSE and two
inverters in ramp_source. A trial gave the detector a second output, TRIPB
(the first output inverter), and let TRIPB lift the coarse PMOS gate and
TRIP pull the coarse NMOS gate down inside ramp_source (3u PMOS and 2u
NMOS, each sized past the inverter it overrides). `stage_gains` with trims
at 64 (`signoff sim`, 23:27 UTC) gave the following, against the committed
cells (23:06 UTC).

| Figure | Committed, ss_cold | Trial, ss_cold | Committed, tt | Trial, tt |
|---|---|---|---|---|
| Forced DONEs, stages 1, 2, 3 | 11, 13, 5 | 1, 15, 2 | 0, 0, 0 | 0, 0, 0 |
| Stage 1 spread | 13.4 mV | 11.4 mV | 5.6 mV | 6.0 mV |
| Stage 1 offset | -47.9 mV | -58.0 mV | -21.6 mV | -28.9 mV |
| Least margin of stage 2 | -0.10 ns | -0.10 ns | 0.39 ns | 0.29 ns |

The extra gate load on TRIP and TRIPB slowed the detector itself:
`zcd_headroom` at ss_cold read a trip delay of 0.265 ns against the row's
0.25 ns (0.225 ns before) and 0.258 ns with the first output inverter at
3u/1.5u (23:29 UTC). The trial was dropped, since it turns a met row into a
miss and leaves stage 2 worse. A direct stop needs a buffer of its own that
does not load the detector's output stages.

## 29 Calibrate found no DONE1 at ss_cold

The first `calibrate` run at ss_cold after the residue read moved to DONE1
(`signoff sim`, 00:17 UTC) stopped on its measures: each window for DONE1
ended 0.3 ns before the clock edge, where the old fixed read stood, but at
ss_cold DONE1 is forced and rises 0.09 ns after PHI2E falls, 0.53 ns after
that edge. The windows now end 0.7 ns after the clock edge, before any
later DONE1 can rise, and the rerun (01:08 UTC) read the residue at the
forced DONE1. The old fixed read at ss_cold had therefore taken OUT1 while
stage 1 was still ramping.
