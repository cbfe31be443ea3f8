# A PMOS source for the step string ran out of gate range when hot

To keep VP free of switched fingers, the servo first drove four 10/0.5 um PMOS fingers that fed the step string
from the supply, like the follower's source. At typical, 125 C the pair's tail stayed at 0.512 V against a target
of 0.427 V (scratch `gmr` transient, schematic), while slow, -40 C regulated within 5 mV.

Cause: the servo's input pair is PMOS, because the tail sits near 0.43 V. Its output can rise no higher than the
pair's common source, about 0.75 V when hot, while the source needed 0.82 V on its gate to carry only the 30 uA of
s8. A narrower source could not also carry the 36 uA of s8 at slow, 125 C with 0.23 V across it at 1.08 V.

Fix: the servo sinks the excess of a VP feed through an NMOS shunt, whose gate sits near the amplifier's own load
at every corner.
