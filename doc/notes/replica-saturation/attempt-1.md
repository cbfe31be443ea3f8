# Attempt 1: a level diode under two replica devices

Change: the replica pair's gates sit on a diode of two replica units above a 3/1 um level diode, fed from the bank.

Runs: scratch operating points of the `gmr` deck in codes 7 and 8 (schematic), typ, slow and fast at -40 and 125 C.

Result: the pair's tail spread from 0.374 to 0.487 V. Drain A sits at 0.77 to 0.79 V, so `replica_saturation`
(at least 0.3 V) and `replica_tail_headroom` (at least 0.38 V) were both missed at opposite ends of that range.
