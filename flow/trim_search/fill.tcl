# Fillers go in before detailed routing so that the router sees them. The fill stage after routing
# then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
