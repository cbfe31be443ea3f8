# Power-down current rose over 2 uA with the wider pin switches

With the bank's sinks at 160 um2 a unit and the outputs' pin switches widened from 8/0.3 um to 20/0.3 um, `top`
at the fast corner and 125 C gave 2.12 uA in power-down against a limit of 2 uA (0.84 uA before).

Cause: the loads hold the pins at 0.77 to 1.14 V in power-down, and the current they push through the off pin
switches and test switches ends in the bank's vss (2.41 uA of it). The sinks with both gates at vss are no cut
at this corner, since the 10/4 um units leak about 300 nA each at V_GS = 0, so the switch sources sit near 0.05 V
and the switches leak at V_GS = 0. A single NMOS at ff, 125 C with 0.05 V on its source:

| NMOS | Drop at 37 uA, ss, 125 C | Off current, drain at 1.14 V |
|---|---|---|
| 8/0.3 um | 16 mV | 120 nA |
| 20/0.3 um | 6.3 mV | 335 nA |
| 20/0.5 um | | 407 nA |
| 10/0.13 um | 9.0 mV | 35 nA |
| 20/0.13 um, two fingers | 4.6 mV | 70 nA |

The kit's NMOS has its highest threshold at the shortest length, so a longer switch leaks more, not less.

Fix: the pin switches' NMOS became 20/0.13 um in two fingers, and the test switches' NMOS 8/0.13 um. Every path
from a pin to vss is then cut by a 0.13 um device.
