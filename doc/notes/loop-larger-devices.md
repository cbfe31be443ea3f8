# The larger core devices cost phase margin and raised the noise near 1.5 MHz

With M1 and M2 as nine-device units, MP1 and MP2 as eight 10/4 µm fingers, the bank's and test block's copies of VP
at the same finger and the OTA pair as four 10/8 µm fingers a side, the landed compensation (3 pF, 39 kΩ) gave
30 to 33 degrees at 1.3 to 1.4 MHz in the `loop` bench (schematic, every corner). The `noise` bench read
13.1 pA/√Hz at 1 MHz, with a peak of 17.8 pA/√Hz at 1.6 MHz.

Cause: the OTA pair's gate area on A and B and the longer PMOS fingers on VP bring the second poles down to
about 3 MHz. Trying each change alone at typical and −40 °C, the pair cost the most (48.8 degrees with the old
pair, 36.3 with eight 10/4 µm fingers a side, which has the same area). More Miller capacitance alone restored
the margin (eight 25 µm plates gave 69 to 71 degrees) but not the noise. VP's noise voltage rose by 1.7 times
from 150 kHz to 1.5 MHz whatever Cc was (4 to 24 plates), and every source inside the core rose with it. At
these frequencies Cc ties VP to B, and the core's own loop from VP through MP1, A and M2 to B sets the response.

Fix: a cap_cmim from A to vss slows that path. With 5.8 pF on A, 3.9 pF from VP to B and a 78 kΩ nulling
resistor, the `loop` bench gave 60.7 to 67.6 degrees at 1.9 to 2.3 MHz, and the `noise` bench 8.9 pA/√Hz at
1 MHz, with a band maximum of 9.0 pA/√Hz at 0.8 MHz (schematic, typical). The same capacitance from B to vss
made the noise worse (34 pA/√Hz at 1 MHz), and from VP to vdd it did not help. The Miller capacitor was then
halved for the start-up (`doc/notes/startup-supply-ramp.md`), with 7.8 pF on A and 65 kΩ.

An OTA tail of 8 µA in place of 4 µA, tried for a faster start-up, left the loop with a gain of 0.13 at 1 kHz at
every corner, so the OTA no longer regulated. The tail stays at 0.2 of M1.
