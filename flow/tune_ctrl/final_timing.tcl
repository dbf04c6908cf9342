# Final timing at one Liberty corner

set corner $::env(TIMING_CORNER)

# Load the routed design
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)

# Apply the 5 % derate here as well, so the figures carry it whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Report paths and constraint checks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print worst slacks
# An unconstrained design returns a huge slack, which is printed as a word so that
# it can never be read as a figure.
foreach {check key} {setup -max hold -min} {
  set slack [sta::worst_slack $key]
  if { abs($slack) > 1e20 } {
    puts "timing $corner $check unconstrained"
  } else {
    puts [format "timing %s %s %.4f" $corner $check $slack]
  }
}

# Count unrouted signal nets
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "routing $unrouted unrouted nets"

# Count cells and their area
set dbu [$block getDbUnitsPerMicron]
set logic_cells 0
set fill_cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    incr fill_cells
  } else {
    incr logic_cells
    set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  }
}
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
set die_area [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]
puts [format "design %d cells and %d fill cells, %.1f um2 of cells in a core of %.1f um2 and a die of %.1f um2" \
  $logic_cells $fill_cells $cell_area $core_area $die_area]
