# ------------------------------------------------------------------------------
# logic_power.tcl   logic power at 80 MHz from the ramp's activity
# ------------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design adc_logic

create_clock -name clk -period 12.5 [get_ports clk]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Activity and power
# ------------------------------------------------------------------------------
source $::env(ACTIVITY)
report_power > power.rpt

set channel [open power.rpt]
set report [read $channel]
close $channel
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> total]} {
  error "no total in power.rpt"
}
puts [format "logic_power_mw = %.4f" [expr {$total * 1000.0}]]
