<!-- ---------------------------------------------------------------------------
  crossings.md   block benches at the crossing corners
---------------------------------------------------------------------------- -->

# okapipe block benches at the crossing corners

## 1 Corners

The okapipe rows are held at three locked corners, tt, ss_cold and ff_hot, in
which slow transistors come with wcs passives and fast transistors with bcs
passives. The specification allows a supply of 1.08 to 1.32 V and a
temperature of -40 to 125 C, so four other combinations are run here, each
with VDDA and VDDD at the same supply:

- ss_cold_typ has ss transistors at 1.08 V and -40 C with typical passives.
- ff_hot_low has ff transistors at 1.08 V and 125 C with typical passives.
- ss_cold_bcs has ss transistors at 1.08 V and -40 C with bcs passives.
- ff_hot_wcs has ff transistors at 1.08 V and 125 C with wcs passives.

The two crossings of passives against transistors keep the supply and
temperature at which each transistor corner is harshest. Slow transistors are
slowest at -40 C and 1.08 V, where the amplify-phase budget of the okapipe
architecture (section 7.1) is drawn up and where the switches are weakest.
Fast transistors were placed at 125 C and 1.08 V because the design review's
failing case for the detector's built-in offset was found there, and the low
supply leaves the rppd-loaded detector the least headroom. Typical passives
at ss_cold_typ and ff_hot_low separate the transistor crossing from the
passive corner.

The corners are defined in bench/crossings.toml, which includes the project's
configuration. `make crossings` runs the ten block benches at the four
corners with `signoff sim`, outside CI. Every run is on the schematics.

## 2 Results

The figures below were measured on 2026-12-25 by `signoff sim` runs of the
ten block benches on one thread. ss_cold_typ ran from 22:54 to 23:08 UTC and
ff_hot_low from 23:08 to 23:21 UTC, both from `make crossings`. ss_cold_bcs
ran from 23:21 to 23:35 UTC and ff_hot_wcs from 23:22 to 23:36 UTC, by the
same command line started by hand, so that two runs went at once. The
trim_step rows hold three mismatch samples. The table gives the range over
them for the two step rows and the worst sample for the two end rows. These
runs came before the boost turn-on order of the design failure notes,
section 27, which changed mdac_switches1 and mdac_switches23, so the
switch_r and lag figures here are those of the earlier switches and have
not been rerun at the crossings.

The following table gives each row's figure at each crossing against its
limit.

| Bench        | Row                  | Limit         | Unit | ss_cold_typ    | ff_hot_low     | ss_cold_bcs    | ff_hot_wcs     |
|--------------|----------------------|---------------|------|----------------|----------------|----------------|----------------|
| zcd_headroom | zcd_tail_margin      | at least 50   | mV   | 53.7           | 153            | 51.4           | 156            |
| zcd_headroom | zcd_trip_delay       | at most 0.25  | ns   | 0.182          | -0.007         | 0.124          | 0.056          |
| zcd_headroom | zcd_dynamic_delay    | at most 0.25  | ns   | 0.544 missed   | 0.388 missed   | 0.559 missed   | 0.387 missed   |
| stage_timing | forced_dones         | at most 0     |      | 0              | 0              | 0              | 0              |
| trim_step    | trim_step_stage1     | 1.1 to 1.5    | mV   | 1.338 to 1.343 | 1.338 to 1.344 | 1.342 to 1.348 | 1.334 to 1.340 |
| trim_step    | trim_step_stage23    | 1.1 to 1.5    | mV   | 1.335 to 1.348 | 1.334 to 1.344 | 1.341 to 1.354 | 1.329 to 1.339 |
| trim_step    | trim_low_end         | at most -40   | mV   | -50.3          | -50.5          | -50.5          | -50.4          |
| trim_step    | trim_high_end        | at least 100  | mV   | 118.5          | 118.5          | 118.9          | 118.2          |
| boot_r       | boot_spread          | at most 30    | ohm  | 28.5           | 12.7           | 33.0 missed    | 11.6           |
| switch_r     | feedback_switch_r    | at most 100   | ohm  | 61.9           | 49.2           | 67.9           | 47.3           |
| switch_r     | vcm_switch_r         | at most 100   | ohm  | 54.3           | 45.9           | 58.5           | 44.4           |
| lag          | lag_spread           | at most 0.5   | mV   | 1.59 missed    | 0.109          | 1.80 missed    | 0.077          |
| comparator_p | comparator_threshold | at most 60    | mV   | 4.45           | 7.38           | 5.44           | 7.38           |
| comparator_n | decide_time          | at most 1.0   | ns   | 0.961          | 0.294          | 0.958          | 0.296          |
| comparator_n | valid_clears         | at least 0.95 | V    | 1.08           | 1.08           | 1.08           | 1.08           |
| flash_levels | flash_threshold      | at most 25    | mV   | 6.5            | 4.5            | 6.5            | 3.5            |
| clock_phases | clock_nonoverlap     | at least 0.15 | ns   | 0.430          | 0.268          | 0.409          | 0.279          |

Every block worked at every crossing, and no run failed. Three rows were
missed, and the ss crossings leave little margin on two more: zcd_tail_margin
is 1.4 mV above its limit at ss_cold_bcs, and decide_time is 0.04 ns under
its limit at both ss crossings.

## 3 Rows missed

### 3.1 Detector dynamic delay

zcd_dynamic_delay is missed at all four crossings, by 0.39 ns at the fast
ones and 0.54 to 0.56 ns at the slow ones. The row already stands open at the
locked corners, with 0.400 ns at tt and 0.532 ns at ss_cold in the
zcd_headroom runs of 11:49 UTC, and the crossings add no new cause. The
slow corner with typical or bcs passives is 0.01 to 0.03 ns worse than with
wcs passives.

### 3.2 Bootstrapped switch spread at ss_cold_bcs

boot_spread is 33.0 ohm at ss_cold_bcs, against 28.5 ohm at ss_cold_typ with
the same transistors. Over the eleven input levels from 0.31 to 0.77 V the
switch resistance rises from 67.2 to 100.2 ohm at ss_cold_bcs and from 63.8 to
92.3 ohm at ss_cold_typ, so the bcs passives raise it at every level and most
at the top of the range.

The boosted gate was probed with a copy of the boot_r deck that also saves the
gate of bootstrap_switch (scratch runs at ss_cold, ss_cold_typ and ss_cold_bcs
at 23:41 UTC, not kept in the project). The following table gives the switch's
gate-source voltage at the lowest and highest input level at the three slow
corners.

| Corner      | Passives | Vgs at 0.31 V | Vgs at 0.77 V | Spread   |
|-------------|----------|---------------|---------------|----------|
| ss_cold     | wcs      | 0.927 V       | 0.893 V       | 25.3 ohm |
| ss_cold_typ | typical  | 0.915 V       | 0.878 V       | 28.5 ohm |
| ss_cold_bcs | bcs      | 0.901 V       | 0.861 V       | 33.0 ohm |

The boost capacitor is a cap_cmim, which is smallest at bcs, so less of its
charge reaches the gate and Vgs is 26 to 32 mV lower than at ss_cold. Vgs
also falls by about 40 mV over the input range at each corner, while the
threshold rises with the input through the body effect, because the switch's
bulk is at VSSD. With about 0.3 V of overdrive at ss and -40 C, the lost boost
is enough to take the spread over 30 ohm.

### 3.3 Inter-stage lag at the slow crossings

lag_spread is 1.59 mV at ss_cold_typ and 1.80 mV at ss_cold_bcs, against
0.109 and 0.077 mV at the fast crossings. The following table gives the lag
(stage 1's output minus the level that stage 2 holds, 0.2 ns after DONE1) at
each residue of the bench, and the time of DONE1 after the start of its
judged clock.

| Residue point | ss_cold_typ lag | ss_cold_bcs lag | ff_hot_wcs lag | ss_cold_typ DONE1 | ss_cold_bcs DONE1 | ff_hot_wcs DONE1 |
|---------------|-----------------|-----------------|----------------|-------------------|-------------------|------------------|
| 0             | -0.026 mV       | -0.330 mV       | -0.030 mV      | 6.81 ns           | 6.80 ns           | 5.76 ns          |
| +0.18 V       | -1.511 mV       | -1.745 mV       | -0.054 mV      | 6.81 ns           | 6.80 ns           | 5.97 ns          |
| -0.18 V       | +0.041 mV       | +0.020 mV       | +0.020 mV      | 6.75 ns           | 6.80 ns           | 5.44 ns          |
| +0.20 V       | -0.191 mV       | -1.719 mV       | -0.058 mV      | 6.81 ns           | 6.80 ns           | 5.96 ns          |
| -0.20 V       | +0.078 mV       | +0.054 mV       | +0.020 mV      | 6.66 ns           | 6.75 ns           | 5.43 ns          |

The error comes mostly from the positive residues. At both slow crossings
DONE1 rises at the same point of the clock, within 0.15 ns, whatever the
residue, whereas at ff_hot_wcs it moves by 0.5 ns with the residue as the
ramp time does.

A copy of the lag deck that also saves PHI2 and PHI2E was run at ss_cold_bcs
(scratch run from 23:41 to 23:51 UTC, not kept in the project), with the same
lag figures as the run above. In each of the five judged conversions PHI2E
falls 0.33 ns before PHI2, and DONE1 rises 0.03 to 0.09 ns after PHI2E falls.
Stage 1's DONE is therefore forced from the early phase edge at every
residue, so its held level is set by the clock and not by the zero crossing,
and the lag is read less than 0.1 ns before PHI2 falls.
stage_timing reports no forced DONE at the same corner because it runs the
stage with stand-in switches and ideal phases. This agrees with the forced
DONEs recorded at ss_cold in the whole core. No circuit was changed.
