# the flow unsets SDC_FILE before this hook, so the constraints come in as TRIM_SEARCH_SDC
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
