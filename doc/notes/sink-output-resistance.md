# The sinks lost 2.3% between 0.9 and 0.6 V when slow and hot

A scratch sweep of one bank output (VP from four MP1 fingers at 36 uA, ss, 1.08 V, 125 C) gave 36.33 uA at 0.9 V and
35.52 uA at 0.6 V, and 0.9% over the same range at typical. The test reference s8 sits at 0.92 V while it drives the
step string and at TESTI's 0.77 V in code 9, so the tester read gm*R 1.2% high there.

Cause: the cascode bias put the sink sources near 0.25 V, at the edge of the 6.8/3 um units' saturation when hot,
so the cascodes could not hide the drain voltage.

Fix: the cascode bias diode went from 1.9 um to 0.8 um wide, which lifts the sources to 0.21 to 0.36 V. The same sweep
gives 0.6% from 0.6 to 0.9 V when slow and hot, and the current at 0.38 V rose at every corner. Longer cascodes
were tried and lowered the sources instead.
