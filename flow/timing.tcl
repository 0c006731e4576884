# Routed warbl logic timed at each library corner of the flow

# Libraries and design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(WARBL_ODB)
read_sdc $::env(WARBL_SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(WARBL_SPEF)
read_spef $::env(WARBL_SPEF)

proc figure {name value} {
  puts "warbl $name = $value"
}

# Slacks
figure clock_period_ns [get_property [lindex [all_clocks] 0] period]
foreach corner $::env(CORNERS) {
  figure setup_slack_$corner [sta::worst_slack -max -scene $corner]
  figure hold_slack_$corner [sta::worst_slack -min -scene $corner]
}

# Cells and area
# Fill, decap and tap cells are of other classes than CORE, so they are left out.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] ne "CORE" } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
set die [$block getDieArea]
figure cells $cells
figure cell_area_um2 $cell_area
figure die_area_um2 [expr { double([$die dx]) * [$die dy] / $micron / $micron }]

# Derate read back
# The worst path that a register launches is timed once more with the derates removed. Its
# arrival holds only cell and wire delays from the clock edge, so the ratio of the two arrivals
# is the derate that the timer applied.

# The path's own arrival is in seconds at full precision, where the reported one is rounded.
proc arrival_ns {path} {
  return [expr { [$path data_arrival_time] * 1e9 }]
}

proc worst_register_path {corner min_max} {
  set path [lindex [find_timing_paths -from [all_registers -clock_pins] -path_delay $min_max \
                      -scenes $corner -group_path_count 1 -sort_by_slack] 0]
  set launch [get_cells -of_objects [get_property $path startpoint]]
  return [list $launch [get_property $path endpoint] [arrival_ns $path]]
}

proc plain_arrival {corner min_max launch endpoint} {
  set path [lindex [find_timing_paths -from $launch -to $endpoint -path_delay $min_max \
                      -scenes $corner] 0]
  return [arrival_ns $path]
}

set derated {}
foreach corner $::env(CORNERS) {
  foreach {min_max side} {max late min early} {
    lappend derated $corner $min_max $side [worst_register_path $corner $min_max]
  }
}
unset_timing_derate
foreach {corner min_max side path} $derated {
  lassign $path launch endpoint arrival
  figure ${side}_derated_$corner $arrival
  figure ${side}_plain_$corner [plain_arrival $corner $min_max $launch $endpoint]
}
