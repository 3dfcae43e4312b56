# okapipe

okapipe is a 6-bit, 80 MS/s pipelined ADC macro for IHP SG13G2 that digitises
a motor drive's phase current from the shunt amplifier. Three 1.5-bit
zero-crossing MDAC stages feed a 3-bit flash, so no op-amp sits in the signal
path. In each stage a cascoded current source ramps the output, coarse then
fine, until a detector sees the virtual ground cross and stops it. Full scale
is 0.8 V differential peak-to-peak (one LSB is 12.5 mV). After reset a
calibration search trims each stage's residue offset with a 7-bit capacitive
DAC. All transistors are sg13_lv, capacitors cap_cmim and resistors rppd.

## 1 Block diagram

```
            stage 1           stage 2           stage 3           flash
 VINP ──►┌──────────┐ OUT1 ┌──────────┐ OUT2 ┌──────────┐ OUT3 ┌─────────┐
 VINN ──►│ MDAC     ├─────►│ MDAC     ├─────►│ MDAC     ├─────►│ 7 x     │
         │ 2 x SA-P │      │ 2 x SA-N │      │ 2 x SA-N │      │ SA      │
         └────┬─────┘      └────┬─────┘      └────┬─────┘      └────┬────┘
              │ D1 ▲ trim1      │ D2 ▲ trim2      │ D3 ▲ trim3      │ T[6:0]
         ┌────┴────┴────────────┴────┴────────────┴────┴────────────┴────┐
         │ adc_logic: alignment, calibration search, trim select         ├─► DOUT[5:0]
         └───────────────────────────────────────────────────────────────┘
 CLK ──► clock_gen ──► PHI1, PHI1E, PHI2, PHI2E to every stage
 VREFP, VREFN ──► ladder ──► comparator references, trim taps, stage-1 top plates
 IBIAS ──► bias ──► ramp sources, detectors, VCMX
```

## 2 Operating conditions

The benches apply the conditions in the table, and the macro works only
near them. Note that the input common mode is 0.2 V, not VDDA/2. The
stage-1 sub-ADC comparators have PMOS inputs with references near 0.2 V,
and at an input common mode of VDDA/2 they give the same decision at every
input.

| Pin or condition | Value |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V |
| Temperature | -40 to 125 °C |
| CLK | 80 MHz |
| VREFP | VDDA/2 + 0.2 V |
| VREFN | VDDA/2 - 0.2 V |
| VCM | VDDA/2 |
| VINP, VINN common mode | 0.2 V, each input between 0 and 0.4 V at full scale |
| IBIAS | 20 µA into the pin |

## 3 Results

The table gives the specification's rows and the project's own rows. Rows
marked open stand in `signoff/pending` with their reason. The Run column
names the run behind each figure. A time is a `signoff sim` run of
2026-12-25 or 2026-12-26 (UTC) ending then, on the schematics of this
landing unless the pending list says otherwise. CI is the CI run of
2026-12-25 at 08:27 UTC (`.ci/run` on a clean clone), taken for blocks that
have not changed since. Every figure comes from the schematics.

| Row | Limit | Value | Corners | Run | Status |
|---|---|---|---|---|---|
| all_codes | 64 codes | 64 codes | tt | 00:42 | met |
| codes_in_order | 0 steps back | 0 | tt | 00:42 | met |
| calramp_forced_dones, calramp_ramp_forced_dones | 0, 0 | 0, 0 | tt | 00:42 | met |
| calibration_clocks | at most 128 | 95 at every corner | all | 00:24, 00:27, 01:08 | met |
| calibration_range | 0 | 0 (tt, ff_hot), 1 (ss_cold) | all | 00:24, 00:27, 01:08 | open |
| calibration_residue | at most 1.5 mV | -1.98 (tt), -4.20 (ff_hot), -4.26 (ss_cold) mV | all | 00:24, 00:27, 01:08 | open |
| calibration_forced_dones | 0 | 0 (tt), 1 (ff_hot), 298 (ss_cold) | all | 00:24, 00:27, 01:08 | open |
| calibration_offset | at most 1 step | 0 (code 95 shorted and with +30 mV) | tt | 00:46 | met |
| ramp_monotonic, ramp_error | 0, 1 LSB | 0, 0 LSB at tt; at ff_hot the codes step back and miss ±1 LSB; ss_cold not run | tt, ff_hot | 19:17 (tt) | open, bench outside CI |
| power | at most 4 mW | 2.84 mW (2.41 analog, 0.43 logic) | tt | 19:17 | open, bench outside CI |
| residue_error | at most 4 mV | 3.17 and 2.44 mV (tt, 2 samples) | tt | 23:21 | open, bench outside CI |
| model rows | | no model yet | | | open |
| loop_forced_dones | 0 | 0 (tt, ff_hot), 32 (ss_cold) | all | 00:07, 23:54, 23:52 | open |
| loop_error_spread | at most 4 mV | 5.27 (tt), 2.57 (ff_hot), 14.21 (ss_cold) mV | all | 00:07, 23:54, 23:52 | open |
| logic_bench, logic_reset | 0, 0 | 0 failures of 385 checks, 0 unknown outputs | RTL | CI | met |
| flow_violations, slack_slow, slack_fast, flow_derate | 0, ≥ 0, ≥ 0, ≥ 5 % | 0, 0.165 ns, 0.126 ns, 5 % | slow, fast | CI | met |
| zcd_tail_margin | at least 50 mV | 55.8 mV (ss_cold) to 324 mV | all | 11:49 | met |
| zcd_trip_delay | -0.05 to 0.25 ns | 0.225 ns (ss_cold), 0.017 ns at least | all | 11:49 | met |
| zcd_dynamic_delay | at most 0.25 ns | 0.532 ns (ss_cold) | all | 11:49 | open |
| comparator_threshold | at most 60 mV | 4.4 mV | all | CI | met |
| trim_step_stage1, trim_step_stage23 | 1.1 to 1.5 mV | 1.334 to 1.349 mV, 1.331 to 1.350 mV | all, 3 samples | CI | met |
| trim_low_end, trim_high_end | ≤ -40 mV, ≥ +100 mV | -50.1 mV, +118.2 mV | all, 3 samples | CI | met |
| forced_dones | 0 | 0, with 1.74 ns to spare at tt | tt, ss_cold | 22:52 | met |
| decide_time | at most 1 ns | 0.963 ns (ss_cold) | all | CI | met |
| valid_clears | at least 0.95 V | 1.08 V (ss_cold) | all | CI | met |
| boot_spread | at most 30 Ω | 25.3 Ω (ss_cold) | all | CI | met |
| feedback_switch_r, vcm_switch_r | at most 100 Ω | 53.9 Ω, 49.5 Ω (ss_cold) | all | 23:36 | met |
| boost_stress | at most 1.32 V | 1.39 V | ff_hot | 23:17 | open |
| flash_threshold | at most 25 mV | 6.5 mV (ff_hot) | all | CI | met |
| clock_nonoverlap | at least 0.15 ns | 0.190 ns (ff_hot) | all | CI | met |
| lag_spread | at most 0.5 mV | 0.680 mV | ss_cold | 23:51 | open |
| overrange | 0 | 2 (tt), 5 (ss_cold) | tt, ss_cold | 00:08, 00:36 | open |
| overrange_forced_dones | 0 | 0 (tt), 21 (ss_cold) | tt, ss_cold | 00:08, 00:36 | open |

The whole ADC converts at tt with every code and no step back, and no DONE
is forced there or at ff_hot (`stage_gains`, 00:07 and 23:54 UTC;
`calramp`, 00:42 UTC). At ss_cold the loop is still too slow: the
detector's delay from the crossing to the coarse stop lets VX run about
125 mV past zero (a scratch copy of the core with VX saved, 19:07 UTC on
2026-12-25), and the fine ramp needs more than the rest of the phase
to bring it back, so most DONEs of stages 1 and 2 are forced (design failure
notes, sections 21, 22 and 28). `stage_gains`, now in CI, runs the whole
core on a 16-level ramp at trim 64 and prints each stage's gain error,
offset, spread and forced DONEs at every corner. `calibrate` now reads
stage 1's residue 20 ps after DONE1, where stage 2 samples it, and fails on
CAL_RANGE high, on a residue beyond one trim step and on forced DONEs
(second review, case 2). It misses one step at every corner: -1.98 mV at
tt (00:24 UTC). The search takes its sign from the back-end code, so part of that is
where the back-end's mid-scale transition lies.

The boost turn-on order of `mdac_switches1` and `mdac_switches23` (design
failure notes, section 27) lowered the largest voltage on a boost device at
ff_hot from 1.56 to 1.39 V (scratch copies of `switch_r` at 23:02 and
23:12 UTC, and `switch_r` at 23:17 UTC). Stage 1 is drawn leaf by leaf in Magic
(`make layout`, `doc/stage1_layout.png`), but the drawn leaves do not work
yet when they are simulated with their extracted wiring capacitance. The
sub-ADC comparator then gives the same decision at every input, and the
detector and the ramp control are slow enough that every DONE is forced, so
the drawn stage does not convert. The block benches of the schematics ran at
the four crossings of the specification's ranges (`doc/crossings.md`).

The `power` figure adds the average power that VDDA, VDDD and the reference
and bias sources deliver over whole clocks of a ramp segment at tt to the
logic's power from OpenSTA. For the logic, `bench/ramp.py` synthesises the RTL
with Yosys on the kit's typical standard-cell library and sets the activity
of the logic's inputs from their toggle rates in the ramp, at 80 MHz.

`doc/transfer_tt.png` is the transfer curve that `make sim` wrote (`transfer`
at tt, 19:39 UTC). That bench loads trim code 38 in every stage, at which the
trim DAC adds no offset, so the curve shows the stages' own offsets. It reads
62 codes with no step back, three to five LSB below the ideal line, so code 63
lies beyond its last input.

## 4 Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make sim` | runs the whole ADC at typical on a ramp of one LSB a sample with loaded trim codes and writes its transfer curve to `doc/transfer_tt.png` |
| `make test` | what CI runs: netlists, logic, the script tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Four more run whole-ADC benches alone, and two draw the layout. `make ramp`,
`make residue` and `make cost` use `bench/tools.toml`, which adds benches that CI's time cannot
hold to the sign-off configuration. `make gains` runs CI's own `stage_gains`
bench at tt.

| Command | What it does |
|---|---|
| `make ramp` | the `ramp` bench at the three corners: stage-level trim searches, then a one-LSB ramp with those codes loaded, and the power |
| `make residue` | the `residue` bench at the three corners |
| `make gains` | the `stage_gains` bench at tt: each stage's residue gain, offset, error spread and forced DONEs in the whole core |
| `make cost` | the whole ADC for 24 clocks at tt and ss_cold, printing ngspice's iterations and CPU seconds per clock and the forced DONEs |
| `make layout` | draws stage 1 with `layout/stage1.tcl` in Magic (every leaf placed and wired), writes GDS and extracted netlists under `build/layout/`, and checks LU.b and the wide-metal spacing rules on the GDS with `scripts/layout_rules.py` |
| `make layout-plot` | after `make layout`, draws the stage's GDS to `doc/stage1_layout.png` with KLayout |

The matplotlib package is needed for `make sim` only. The sign-off command
`signoff` is a tool the project needs. It must be on the
PATH, with xschem, ngspice (with d_cosim and Icarus Verilog's libvvp),
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`),
KLayout and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending` with its reason.

## 5 Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with generators for the regular ones |
| `spice/` | hand-written stage, flash and core netlists above the cells |
| `rtl/` | the logic in SystemVerilog |
| `bench/` | ngspice testbenches, the logic bench in `bench/logic/` |
| `flow/` | the logic through the stock OpenROAD flow, timing and power |
| `layout/` | the Magic script that draws stage 1 |
| `scripts/` | measurement scripts used by the benches |
| `tests/` | tests of those scripts, with their inputs in `tests/cases/` |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table and failure notes |

## 6 Simulation cost

The whole core holds 1,491 MOS devices and 1,887 devices in all, by
`scripts/device_count.py` on this landing's netlists. The whole-ADC decks run
ngspice on one thread with gear integration at reltol=1e-3, KLU, trtol
restored to 7 and the logic's d_cosim delay at 200 ps. The table gives their
cost in the `signoff sim` runs of 2026-12-25 and 2026-12-26 (UTC), where several ran side by side
on the 8 cores, so the wall times are longer than a run alone would take.

| Bench | Corner | Clocks | Iterations a clock | CPU s a clock | Wall time | Run |
|---|---|---|---|---|---|---|
| cost | tt | 24 | 1,708 | 12.1 | 7 min | 11:48 |
| cost | ss_cold | 24 | 1,421 | 10.8 | 5 min | 11:54 |
| stage_gains | tt | 37 | 2,395 | 20.9 | 13 min | 00:07 |
| stage_gains | ss_cold | 37 | 2,211 | 18.3 | 11 min | 23:52 |
| stage_gains | ff_hot | 37 | 2,537 | 21.5 | 13 min | 23:54 |
| overrange | tt | 54 | 1,822 | 16.3 | 14 min | 00:08 |
| overrange | ss_cold | 54 | 1,558 | 22.3 | 20 min | 00:36 |
| calibrate | tt | 132 | 2,458 | 23.1 | 50 min | 00:24 |
| calibrate | ff_hot | 132 | 2,580 | 24.4 | 53 min | 00:27 |
| calibrate | ss_cold | 132 | 2,241 | 20.6 | 45 min | 01:08 |
| calramp, search and 8 segments | tt | 120 and 45 each | | | 68 min | 00:42 |
| calibrate_offset, 2 searches | tt | 60 each | | | 30 min | 00:46 |
| ramp, 3 stage searches and 3 segments | tt | 112 and 48 each | | | 28 min | 19:17 |

The runs from 23:34 UTC on shared the 8 cores with up to fourteen other
ngspice processes, which raised their CPU seconds a clock as well as their
wall time. `make cost` repeats the first two rows. The `calibrate` and `overrange`
benches print the same two figures in every CI run.
