# PORT BUDGETS
# The input and output delays follow the built tree, so the constraints are
# read again before timing repair.
set ::clock_tree_built 1
source $::env(PROJECT_SDC)
estimate_parasitics -placement

# REPAIR
# Hold repair stops with RSZ-3009 when the only load of an input port is a
# dont_touch cell, so the kit input buffers are released for this repair
# alone. It then buffers the inputs ahead of them or behind them, and with
# no setup violation nothing is sized or removed.
set input_buffers [get_cells input_*]
unset_dont_touch $input_buffers
repair_timing_helper
set_dont_touch $input_buffers
detailed_placement
check_placement -verbose
