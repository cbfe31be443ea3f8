# OTA loop oscillated without compensation

The first core with the five-transistor OTA driving VP, and nothing but device and wire capacitance on VP and B,
oscillated at about 2 MHz after a 50 nA kick into B (scratch transient at typical). A Tian probe at VP gave a
phase margin of -5 degrees at a 21 MHz crossover.

Cause: the loop has two high-impedance nodes, VP at the OTA output and B at the drains of MP2 and M2. The net
transconductance from VP into B is only (1 - gm2,eff/gm1) gm_p, about a fifth of MP2's gm, so a capacitor from VP
to vdd alone had to be tens of picofarads before the B pole lay above the crossover (10 pF still gave 43 degrees
at 5 MHz).

Fix: Miller compensation from VP to B, 2 pF of cap_cmim in series with a 39 kOhm rppd that cancels the
right-half-plane zero of the Miller path. The `loop` bench (schematic) gives 83 degrees at 2.9 MHz at typical, -40 C.
