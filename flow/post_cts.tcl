# After the tree: port budgets on the built tree, then setup and hold repair at both corners

# The SDC's at_mean_arrival gives each port delay a reference pin once the tree is built.
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_SDC)

repair_timing_helper

# legalise what the repair placed
detailed_placement
check_placement -verbose
