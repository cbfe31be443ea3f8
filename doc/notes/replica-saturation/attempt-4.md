# Attempt 4: bias units above the pair's density

Change: two to four bias units, so that the bias device runs above the pair's inversion coefficient, with R_x of
five units and a 3/1 um level diode.

Runs: as in attempt 1, then the CI sign-off run of `gmr` on the kept choice.

Result: spread 0.09 to 0.11 V. Kept three units: the tail holds 0.384 V at fast, -40 C (`replica_tail_headroom`
met) and drain A's V_DS is 0.287 V at typical, 125 C, under the row's 0.3 V. A tail servo to a divided copy of
TESTI would remove the process spread at the cost of another loop; it was not built.
