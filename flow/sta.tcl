# ------------------------------------------------------------------------------
# sta.tcl   one corner of the routed logic in OpenSTA
# ------------------------------------------------------------------------------

set reports $::env(REPORTS)

proc contents {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design adc_logic
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef $::env(PARASITICS)

# ------------------------------------------------------------------------------
# Constraints as applied
# ------------------------------------------------------------------------------
# The derate is read back from the timer's own SDC, so the figure shows what
# was applied. A line without -cell_delay or -net_delay covers both.

check_setup -verbose > $reports/check_setup.rpt
if {[file size $reports/check_setup.rpt] > 0} {
  error "constraints incomplete, see $reports/check_setup.rpt"
}

write_sdc -no_timestamp $reports/applied.sdc

array set factor {}
foreach line [split [contents $reports/applied.sdc] \n] {
  if {![regexp {^set_timing_derate\s+(.*\S)\s+([0-9.]+)$} $line -> options value]} {
    continue
  }
  set kinds {}
  if {[string match *-cell_delay* $options]} { lappend kinds cell }
  if {[string match *-net_delay* $options]}  { lappend kinds net }
  if {$kinds eq {} && ![string match *-cell_check* $options]} { set kinds {cell net} }
  foreach edge {early late} {
    if {[string match *-$edge* $options]} {
      foreach kind $kinds { set factor($kind,$edge) $value }
    }
  }
}

set derate 100.0
foreach key {cell,early cell,late net,early net,late} {
  if {![info exists factor($key)]} {
    error "no $key derate applied"
  }
  set derate [expr {min($derate, abs($factor($key) - 1.0) * 100.0)}]
}
puts [format "derate_pct = %.2f" $derate]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "electrical = [expr {[sta::max_slew_violation_count] \
                        + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]"

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
# Every pin must take its activity from the simulation, because the timer would
# otherwise fill in default activities without a word.

if {[info exists ::env(ACTIVITY)]} {
  read_vcd -scope activity_tb/dut $::env(ACTIVITY)
  report_activity_annotation > $reports/activity.rpt
  report_power > $reports/power.rpt

  if {![regexp {unannotated\s+(\d+)} [contents $reports/activity.rpt] -> missing] || $missing > 0} {
    error "pins without activity, see $reports/activity.rpt"
  }
  if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [contents $reports/power.rpt] -> total]} {
    error "no total in $reports/power.rpt"
  }
  puts [format "power_mw = %.4f" [expr {$total * 1000.0}]]
}
