# Routed sar_control: extraction and counts

read_db $::env(ROUTED_ODB)
set block [ord::get_db_block]

# Extract parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)

# Count cells, fill aside
set cells 0
foreach instance [$block getInsts] {
  if {![[$instance getMaster] isFiller]} {
    incr cells
  }
}

# Measure the core
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]

# Check antennas
set antenna_nets [check_antennas]

# Write the figures
set figures [open $::env(FIGURES) w]
puts $figures "cells = $cells"
puts $figures "core_area_um2 = [format %.1f $core_area]"
puts $figures "antenna_nets = $antenna_nets"
close $figures
