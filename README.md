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

## 2 Results

The table gives the specification's rows and the project's own rows that
ran. Rows marked open stand in `signoff/pending` with their reason.

| Row | Limit | Value | Corners | Status |
|---|---|---|---|---|
| all_codes, codes_in_order | 64 codes, 0 steps back | not measured | tt | open |
| calibration_clocks | at most 128 | not measured on transistors; the logic bench ends the search within 110 | all | open |
| ramp_monotonic, ramp_error, power | 0, 1 LSB, 4 mW | not measured; logic alone 0.52 mW from OpenSTA | all, tt | open |
| residue_error | at most 4 mV | not measured | all, 5 samples | open |
| model rows | | no model yet | | open |
| logic_bench, logic_reset | 0, 0 | 0 failures of 385 checks, 0 unknown outputs | RTL | met |
| flow_violations, slack_slow, slack_fast, flow_derate | 0, ≥ 0, ≥ 0, ≥ 5 % | 0, 0.165 ns, 0.126 ns, 5 % | slow, fast | met |
| zcd_tail_margin | at least 50 mV | 55.6 mV (ss_cold) to 323 mV | all | met |
| zcd_trip_delay | at most 0.25 ns | -0.023 ns worst (ss_cold), tripping before the crossing by the built-in offset | all | met |
| zcd_dynamic_delay | at most 0.25 ns | 0.594 ns (ss_cold), from the detector's own switching point | all | open |
| comparator_threshold | at most 60 mV | 4.4 mV | all | met |
| trim_step_stage1, trim_step_stage23 | 1.1 to 1.5 mV | 1.334 to 1.349 mV, 1.331 to 1.350 mV | all, 3 samples | met |
| trim_low_end, trim_high_end | ≤ -40 mV, ≥ +100 mV | -50.1 mV, +118.2 mV | all, 3 samples | met |
| forced_dones | 0 | 0 | tt, ss_cold | met |
| decide_time | at most 1 ns | 0.963 ns (ss_cold) | all | met |
| valid_clears | at least 0.95 V | 1.08 V (ss_cold) | all | met |
| boot_spread | at most 30 Ω | 25.3 Ω (ss_cold) | all | met |
| feedback_switch_r, vcm_switch_r | at most 100 Ω | 57.5 Ω, 51.2 Ω (ss_cold) | all | met |
| flash_threshold | at most 25 mV | 6.5 mV (ff_hot) | all | met |
| clock_nonoverlap | at least 0.15 ns | 0.190 ns (ff_hot) | all | met |
| lag_spread | at most 0.5 mV | 1.13 mV | ss_cold | open |

The values come from the CI run of 2026-12-25 at 08:27 UTC on a clean clone
(`.ci/run`, which ends with `signoff run signoff/okapipe.toml`), on the
schematics. That run ended SIGNOFF OPEN.

## 3 Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make sim` | runs the whole ADC at typical on a ramp of one LSB a sample with loaded trim codes and writes its transfer curve to `doc/transfer_tt.png`; at present the run stops on an error of the logic's simulator shim (design failure notes, section 16) |
| `make test` | what CI runs: netlists, logic, the script tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make cost` | the whole ADC for 24 clocks at tt and ss_cold, printing ngspice's iterations and CPU seconds per clock |

The matplotlib package is needed for `make sim` only. The sign-off command
`signoff` is a tool the project needs. It must be on the
PATH, with xschem, ngspice (with d_cosim and Icarus Verilog's libvvp),
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`),
KLayout and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending` with its reason.

## 4 Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with generators for the regular ones |
| `spice/` | hand-written stage, flash and core netlists above the cells |
| `rtl/` | the logic in SystemVerilog |
| `bench/` | ngspice testbenches, the logic bench in `bench/logic/` |
| `flow/` | the logic through the stock OpenROAD flow, timing and power |
| `scripts/` | measurement scripts used by the benches |
| `tests/` | tests of those scripts, with their inputs in `tests/cases/` |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table and failure notes |

## 5 Simulation cost

The whole core holds 1,533 MOS devices by `scripts/device_count.py` on the
first assembled netlists. The `cost` bench (24 clocks, trim codes loaded) ran
ngspice at 5,524 iterations and 60.5 CPU seconds a clock at tt, and 6,274
iterations and 64.7 CPU seconds a clock at ss_cold, on one thread. Those runs
were made on 2026-12-25 at 06:29 and 06:52 UTC with the first cells, before
the trim DAC and ramp control were slimmed, and before the logic's input was
cut to 32 bits (design failure notes, section 2), so the logic was not yet
receiving its clock in them. `make cost`
repeats them. At these rates the 265-clock `calramp` run would take about
4.5 hours, so the whole-ADC benches are not in CI.
