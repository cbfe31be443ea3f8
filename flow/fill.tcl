# Fillers go in before detailed routing, so that the router's violation count
# covers them. The stock fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
