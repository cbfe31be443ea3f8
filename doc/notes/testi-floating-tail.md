# The testi bench stopped on a time step too small

The `testi` bench stopped with "Timestep too small, trouble with node la_tail_i1" at two points: sf, 1.08 V, -40 C in
`make crossed`, and at slow with TESTI at 0.8 V in CI (extracted core, OTA, start-up and bank), both as a code
change moved tail_i1 between TESTI and its pin.

Cause: while tail_i1 is read at TESTI, the client pair's common source has no path but its devices in weak
inversion and 200 fF of wire, and ngspice could not converge on the edge that reconnects it. The circuit does
nothing wrong there; the modulator's own tail node floats the same way in that code.

Fix: the bench runs with reltol 1e-4, abstol 1e-13 and a 1 TOhm shunt from every node to ground (1 pA a volt,
under 1 nA in all against 20 uA outputs). Both points then run through (scratch rerun of the CI deck at slow,
TESTI 0.8 V; the crossed run of sf, -40 C).

With the larger bank and the 100 ns largest step, the sign-off run of `testi` stopped again on a time step too
small at slow, −40 °C, TESTI 0.5 V, 35 µs, on the client's tail node. Raising abstol to 1e-12 did not help; a
100 GOhm shunt (10 pA a volt) ran through and read 0.035% at that point (scratch rerun of the sign-off deck).
The bench now uses it.
