# The stock floorplan step repairs timing before any later step applies
# DONT_USE_CELLS, and would size a gate up to drive strength 4.
set_dont_use $::env(DONT_USE_CELLS)
