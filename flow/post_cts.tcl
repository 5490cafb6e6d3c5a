# After the clock tree (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): read the
# SDC again with the tree built, so that the clock is propagated, then repair
# setup and hold at both library corners and legalise. SDC_FILE is unset at
# this stage, so config.mk passes the path as HELTRA_SDC.
set ::clock_tree_built 1
source $::env(HELTRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
