# Worst setup and hold slack of the final layout at each corner of the flow, from its own settings
source $::env(FLOW_VARS)

# LIBERTY
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# LAYOUT, CONSTRAINTS AND PARASITICS
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

# The SPEF is read once for each corner. Read once for both, it leaves the second corner's net
# delays wrong, against a session that loads that corner alone.
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# SLACK
foreach corner $::env(CORNERS) {
  puts [format "slack %s setup %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "slack %s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
