# gmr_mismatch read 1.04% after the core's ties moved

With the core's power-down ties moved from its NMOS row (A and B to vss) to its PMOS row (A and B to vdd), CI's
`mismatch` bench read σ(gm·R)/gm·R = 1.042% over its 30 fixed-seed samples, against the row's 1%. The run before,
with the ties in the NMOS row, read 0.781%.

Cause: the draw, not the circuit. The ties are off while the core runs and carry picoamps, and no matched device
changed. The samples take their random numbers in the order of the extracted netlist's devices, which follows the
layout, so moving two devices gave every matched device of the core a new draw. A run of the same deck over 300
samples (`signoff sim signoff/celgm.toml mismatch --corner typ --samples 300`, extracted core, OTA, start-up and
bank, 27 CPU-minutes) gave these figures:

| Samples | σ(gm·R)/gm·R |
|---|---|
| 1 to 300 | 0.775% |
| 1 to 30, the row's own | 1.042% |
| 31 to 60, 61 to 90, ... 271 to 300 | 0.691, 0.615, 0.650, 0.665, 0.894, 0.835, 0.927, 0.687, 0.680% |

The model gives 0.77% over 1,000 samples. With σ at 0.775%, a 30-sample estimate reads above 1% about once in
75 draws, and the row's own seeds fall there.

Fix: none yet. The row stays at 1% over its 30 samples and is listed in `signoff/pending`. A design with margin
against that scatter needs σ near 0.7%, and the largest share is M1's (0.54% by the model). M1 becomes three units
at three times the client's density in the step that flattens gm·R over PVT, which lowers that share by about a
fifth, so the margin is taken there.

Once the test block, the servo and the follower were drawn and extracted, the row's 30 samples read 1.110% and the
same deck over 300 samples 0.791% (`signoff sim ... --samples 300` on commit de4fc67). The ten blocks of 30 read
1.110, 0.683, 0.555, 0.655, 0.681, 0.946, 0.844, 0.921, 0.668 and 0.732%, each within 0.07% of the earlier
run's block, so the row's own seeds still fall on the high one.
