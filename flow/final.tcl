define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
write_sdc $::env(FLOW_REPORT_SDC)

set report $::env(FLOW_REPORT)
proc section {report header} {
  set out [open $report a]
  puts $out $header
  close $out
}
close [open $report w]

# worst paths, each corner alone
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    section $report "timing $corner $check"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $report
  }
}

section $report constraints
check_setup -verbose >> $report

# routed layout
drt::check_drc -output_file $::env(FLOW_DRC)
set antennas [check_antennas]

set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] == "NULL"} {
    incr unrouted
  }
}

set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]

set out [open $report a]
puts $out layout
puts $out "antenna nets $antennas"
puts $out "unrouted nets $unrouted"
puts $out "cells $cells"
puts $out "core [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}]"
close $out
