# Slack of the routed engine at each corner
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)

# Print each corner's worst slacks
foreach corner {slow fast} {
    puts [format "slack %s setup = %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "slack %s hold = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# Print the size
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![regexp {fill|decap|tap} [[$instance getMaster] getName]]} { incr cells }
}
puts "cells = $cells"
puts [format "area_um2 = %.1f" [expr {[rsz::design_area] * 1e12}]]
