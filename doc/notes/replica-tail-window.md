# The tester pair's tail has a window of 0.1 V

The row `replica_saturation` (drain A at least 0.3 V above the pair's tail while codes 7 and 8 are read at TESTI =
0.8 V) is missed at typical, 125 C, with 0.287 V (`gmr` bench, schematic), while `replica_tail_headroom` (tail at
least 0.38 V) holds with 0.384 V at fast, -40 C.

Cause: drain A sits at TESTI less the tester's 1 kOhm and its switch, 0.77 to 0.79 V, so the tail must stay inside
0.38 to about 0.48 V at all six corner and temperature points. The gate bias sets the tail at a level diode's V_GS.
The NMOS V_GS differs by about 0.1 V between the ss and ff corners at one current, and the bias current follows the
core current (13 to 36 uA), so every level tried spread over 0.09 to 0.13 V.

Attempts, each over typ, slow and fast at -40 and 125 C (scratch operating points in codes 7 and 8, tail from lowest
to highest), each with its record in `doc/notes/replica-saturation/`:
1. A 3/1 um level diode under two replica devices: 0.374 to 0.487 V, both rows missed.
2. Wider and longer level diodes (6/1, 12/1, 6/2 um): 0.25 to 0.47 V, spread 0.11 to 0.13 V.
3. A resistor R_x of three to thirteen R_S units above the pair's gates, which subtracts a share of I R_S, with level
   diodes from 1 to 6 um: spread 0.09 to 0.12 V.
4. Fewer bias units, so they run above the pair's density: spread 0.09 to 0.11 V.

Kept: R_x of five units, a 3/1 um level diode and three bias units, which meets the tail's 0.38 V and misses the
drain's 0.3 V at typical, 125 C alone. A tail servo to a divided copy of TESTI would remove the process spread,
at the cost of another loop.
