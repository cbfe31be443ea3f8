# A scaled M1 unit moved gm·R over the corners

To cut M1's offset we tried M1 and M2 at nine times their gate area with a single scaled unit of 4.5/3 µm in
place of the 1.5/1 µm replica unit. The core scan (K = 8, ten R_S units, five replica units) then gave gm·R_S
from −2.40% (fast, −40 °C) to +3.33% (ss, 1.32 V, 125 °C) of typical, against −0.61 to +1.53% with the
replica unit.

Cause: gm·R rests on M1 and the replica device having the same specific current, so that their inversion
coefficients keep a fixed ratio over process and temperature. A 3 µm long, 4.5 µm wide device has its own
threshold and mobility, set by the kit's length and width dependence, and its ratio to the 1.5/1 µm replica
moves with the corner. Three 4.5/1 µm devices in series (L as the replica, W three times) still gave −1.06 to
+2.10%, so the width counts as well.

Fix: every M1 and M2 unit is nine replica devices, three layers in series of three in parallel, with the
layers' middle nodes shared within the unit. The scan gives −0.52 to +1.63%, the spread of the two-unit core.
