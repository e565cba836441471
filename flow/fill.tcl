# Fill cells before detailed routing, so that the router's DRC covers them
filler_placement $::env(FILL_CELLS)
check_placement
