<!-- ---------------------------------------------------------------------------
  failures.md   design failures met on the way, with cause and fix
---------------------------------------------------------------------------- -->

# okapipe design failures

Each entry names the block, what was seen, the cause and the fix.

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

## 3 Bootstrapped switch resistance spread at ss, -40 C

The first `bootstrap_switch` (10 µm switches, 300 fF boost capacitor) spread
by 49 Ω over 0.31 to 0.77 V at ss_cold, against 30 Ω. Body effect raises the
threshold with the input while the overdrive is small at the slow, cold corner.
The switches were widened to 20 µm and the boost capacitor raised to 450 fF,
which gives 25 Ω.
