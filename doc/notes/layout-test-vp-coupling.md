# The drawn test block moved every output through VP

With the first `celgm_test` layout extracted, the whole IP's `gmr` bench at typical gave `pin_shift_pct` of 0.280%
at 27 C, 0.291% at -40 C and 0.214% at 125 C, against 0.031, 0.047 and 0.032% with the test block's schematic
(`signoff sim` on a scratch copy of `signoff/celgm.toml`). The block itself passed its own row, DRC and LVS.

All six outputs moved together, 0.1 to 0.2 us after waking and 1.6 us after idling (at -40 C), as `keep` rose and
fell. A common move of all six points at VP rather than at one sink.

Cause: Xcopy, the block's only VP finger, stood at the right end of the feed row. Its gate shared that row's
channel with the gate line `pg` of the twelve feed fingers, and VP's port track ran beside `pg` from the left edge
across the whole 106 um row, 22.5 fF in all. `pg` steps by about half a volt when the feed starts and stops, and
VP carries every copy of I_core, so a fraction of a millivolt on it shows in every output before the core's loop
pulls it back. The schematic's estimate had no coupling at all.

Fix: Xcopy stands in a row of its own at the top of the block, so VP's track is alone in its channel and ends at
the finger. Its extracted capacitance fell to 6.2 fF, all to vdd, vss and the diode node `nf`, and the bench gave
0.030, 0.041 and 0.043% at typical.

The step and reference switches then moved into the mux rows: beside the logic's lines, s8 took 7.5 fF from
`late_n` and 7.6 fF from `vgttop`, and now takes none from a switching net but vgb. `pin_shift_pct` of the final
layout against the schematic, same deck and netlists otherwise:

| Corner | -40 C drawn | -40 C schematic | 125 C drawn | 125 C schematic |
|---|---|---|---|---|
| typ | 0.040 | 0.047 | 0.030 | 0.032 |
| slow | 0.040 | 0.054 | 0.034 | 0.031 |
| fast | 0.074 | 0.058 | 0.040 | 0.044 |

At fast, -40 C the worst window is on dac_i, 1.2 to 1.3 us after waking, as the servo crosses the pair's triode
region (`test-wake-ramp.md`).
