# The gmr deck stopped under the R_S fault

With R_S of nine units (the planted fault `rs_unit_short`), the sign-off run's `gmr` deck at typical stopped at
28 µs on "timestep too small" at the client pair's tail node, where code 8 and the client's gate step switch
together. The fault then counted as not caught, because its run gave no value.

A rerun of that deck ran through with abstol at 1e-13 instead of 1e-14 (1.3696 against at most 1.30), as it did
with a 100 GOhm shunt on every node or with the client's step moved off the code edge. We kept the abstol, the
change that touches no node: the tester's I7 − I8 of about 1 µA is still resolved to 1e-7 of itself.

The `top` deck stopped the same way at fast, −40 C on the power-down release at 50 µs, in the CI run of 5dbd27a.
abstol at 1e-13 (default 1e-12) ran it through with the same figures, as did a 1 TOhm shunt or a 50 ns largest
step (scratch reruns of the CI deck), so `top` takes the tighter abstol.
