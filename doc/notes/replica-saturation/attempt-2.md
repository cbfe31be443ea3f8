# Attempt 2: wider and longer level diodes

Change: the level diode drawn at 6/1, 12/1 and 6/2 um in place of 3/1 um, to lower its V_GS and its spread.

Runs: as in attempt 1, the six corner and temperature points.

Result: the tail moved to 0.25 to 0.47 V with a spread of 0.11 to 0.13 V, against a window of 0.10 V between the
sink's 0.38 V and drain A less 0.3 V. No size met both rows.
