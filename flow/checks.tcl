# ------------------------------------------------------------------------------
# checks.tcl   routed logic checks and extraction in OpenROAD
# ------------------------------------------------------------------------------

set results $::env(RESULTS)
set reports $::env(REPORTS)

read_db $results/6_final.odb

# ------------------------------------------------------------------------------
# Antenna and routing
# ------------------------------------------------------------------------------

set antenna [check_antennas -report_file $reports/antenna.rpt]
puts "antenna = $antenna"

drt::check_drc -output_file $reports/route_drc.rpt
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "the router's DRC left no markers category"
}
puts "route_drc = [$markers getMarkerCount]"

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
# The extraction rules are nominal. The slow and fast corners scale capacitance
# by 12% either way, the spread of the kit's other rule sets. Each adjust_rc
# counts from the extracted values, not from the previous adjustment.

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $reports/typical.spef

adjust_rc -res_factor 1.0 -cc_factor 1.12 -gndc_factor 1.12
write_spef $reports/slow.spef

adjust_rc -res_factor 1.0 -cc_factor 0.88 -gndc_factor 0.88
write_spef $reports/fast.spef
