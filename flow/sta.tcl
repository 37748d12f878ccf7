read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# an unclocked or unconstrained endpoint would drop out of the worst slack
if {![check_setup -verbose]} {
  puts stderr "check_setup found unclocked or unconstrained paths"
  exit 1
}

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# standard cells without fill
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cell_count 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cell_count
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
puts "cell_count = $cell_count"
puts [format "cell_area_um2 = %.2f" $cell_area]
