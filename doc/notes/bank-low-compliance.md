# The bank's cascode bias failed at the sinks' new density

We moved the sinks from one 6.8/3 um unit at gm/ID 8 to four 10/4 um units at gm/ID 15 (typical, 20 uA), so
that the DAC outputs stay in compliance when slow and hot. The first scratch sweep of one output with its pin
switch (VP from MP1's diode at 36 uA, ss, 1.08 V, 125 C) gave a compliance of 0.54 V, worse than the landed
0.434 V.

Cause: the sinks' gate voltage V(nr) fell from 0.57 V to 0.33 V with the lower V_GS of the wider units. The
cascode bias's triode device Xnb (2.2/3 um) has its gate on nr, so it nearly turned off, the bias PMOS ran out
of headroom and vc rose to 1.05 V. The reference cascode then sat in triode and the sink sources followed nr up
to 0.33 V, so the cascodes had no V_DS left.

Fix: Xnb became 10/1 um, which holds vc at 0.55 V and the sink sources at 0.24 to 0.26 V when slow and hot.

## Sink sources too low

A wider cascode bias diode (2 um in place of 0.8 um) lowered the sink sources to 0.15 V. The 10/4 um units
then sat at the edge of saturation at 125 C, so the current rose 2.6% from 0.6 to 0.9 V and the compliance
went to 0.50 V. We kept the 0.8 um diode. The compliance is lowest where the bottom units and the cascode
leave saturation together, which the 0.8 um diode and a 40/0.5 um cascode give near V(n) = 0.25 V.

| Sink sources V(n), slow, 125 C | Compliance | Current, 0.6 to 0.9 V |
|---|---|---|
| 0.15 V (2 um diode) | 0.50 V | +2.6% |
| 0.20 V (1.2 um diode) | 0.38 V | +0.9% |
| 0.26 V (0.8 um diode, 40/0.5 um cascode) | 0.32 V | +0.4% |

## Layout tracks

The first drawing put two rows of units with their drains facing, so that they could share one set of Metal2
tracks. The script stopped, because the rows hold the eight sinks in different orders and the stubs of n1 to n8
cross, so no order of the shared tracks exists. The rows of each pair now face each other with their gates,
which share only vnb, and each row takes its drain tracks on its outer side.
