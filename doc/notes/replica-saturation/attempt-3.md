# Attempt 3: a share of I R_S subtracted from the gates

Change: a resistor R_x of three to thirteen R_S units above the pair's gates, so that the gate bias falls with the
core's I R_S, which rises with the current, combined with level diodes from 1 to 6 um.

Runs: as in attempt 1.

Result: the spread came down to 0.09 to 0.12 V, still about the whole window, and no combination met both rows at
all six points.
