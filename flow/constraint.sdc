# ------------------------------------------------------------------------------
# constraint.sdc   okapipe logic timing at 80 MHz
# ------------------------------------------------------------------------------

current_design adc_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 12.5
set half   [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Stage decisions
# ------------------------------------------------------------------------------
# Comparators clocked from the CLK port drive these, so they are timed from the
# port and not from the tree. D1 and D3 are held through the low half of CLK
# and captured on the rising edge, D2 and the flash through the high half and
# captured on the falling edge. Each settles 3 ns after the opposite edge and
# clears 0.2 ns after the capturing edge, when its comparator resets.

set settle 3.0
set clear  0.2

set rising_decisions  [get_ports {d1[*] d3[*]}]
set falling_decisions [get_ports {d2[*] flash[*]}]

set_input_delay -clock clk -max [expr {$half + $settle}] $rising_decisions
set_input_delay -clock clk -min $clear                   $rising_decisions
set_input_delay -clock clk -clock_fall -max [expr {$half + $settle}] $falling_decisions
set_input_delay -clock clk -clock_fall -min $clear                   $falling_decisions

# ------------------------------------------------------------------------------
# Controls
# ------------------------------------------------------------------------------
# RST_N is released, and TRIM_LOAD and TRIM_IN change, between 0.5 ns and 3 ns
# after a rising edge of CLK.

set controls [get_ports {rst_n trim_load trim_in[*]}]

set_input_delay -clock clk -max 3.0 $controls
set_input_delay -clock clk -min 0.5 $controls

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Trim codes and search flags must reach the DAC and switch drivers 1 ns ahead
# of the falling edge, where stage 1 starts to amplify and stage 2 to sample.

set drivers [get_ports {trim_out[*] searching[*]}]
set status  [get_ports {dout[*] cal_done cal_range}]

set_output_delay -clock clk -max [expr {$half + 1.0}] $drivers
set_output_delay -clock clk -min 0.0                  $drivers
set_output_delay -clock clk -max 2.0                  $status
set_output_delay -clock clk -min 0.0                  $status

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set derate 0.05

set_timing_derate -early -cell_delay [expr {1.0 - $derate}]
set_timing_derate -late  -cell_delay [expr {1.0 + $derate}]
set_timing_derate -early -net_delay  [expr {1.0 - $derate}]
set_timing_derate -late  -net_delay  [expr {1.0 + $derate}]
