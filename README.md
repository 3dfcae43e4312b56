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

Every figure below comes from `signoff run signoff/okapipe.toml` on the
schematics (no block is drawn yet), in the run named in the last column.
RESULTS_TABLE

## 3 Use

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make sim` | runs the whole ADC at typical on the calibration-then-ramp bench and writes its transfer curve to `doc/transfer_tt.png` |
| `make test` | what CI runs: netlists, logic, the script tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make cost` | the whole ADC for 24 clocks at tt and ss_cold, printing ngspice's iterations and CPU seconds per clock |

The sign-off command `signoff` is a tool the project needs. It must be on the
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
