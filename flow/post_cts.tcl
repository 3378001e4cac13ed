# Timing repair with the tree built. The SDC is read again so that the clock is propagated,
# then both corners are repaired and the cells legalised.
set ::clock_tree_built 1
source $::env(FELHR_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
