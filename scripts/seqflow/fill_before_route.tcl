# Fill cells go in before detailed routing, so that the router's own count of
# violations covers them.
filler_placement $::env(FILL_CELLS)
check_placement
