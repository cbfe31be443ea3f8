# The outputs sit 7% low while the supply ramps at fast and −40 °C

With the nine-device M1 and M2, the 10/4 µm PMOS fingers and the loop of `doc/notes/loop-larger-devices.md`, the
`top` bench at fast, −40 °C reads a start-up of 2.10 µs against 2 µs (extracted core, OTA and start-up). The core
is running well before t0, but every output, the DAC references included, sits 6.9% under its final value until the
supply ramp ends at 10 µs, and then takes 0.3 µs to come within 5%. The landed design read 1.88 µs on the same
bench with the outputs 5.0% low, and 1.91 µs with only the team's 10/4 µm fingers.

Cause: VP follows vdd up the ramp (0.13 V/µs at fast), so the Miller capacitor from VP to B carries about 0.5 µA
into B. The loop answers by taking that current off MP2, which moves every copy of VP, and the core's noise gain
of about 2.2 multiplies it. The landed 3 pF gave the same effect at four fifths of the size, and the loads' common
mode rising with the supply (DR20) adds its own share.

Tried: four of the six filter plates on A connected to vdd in place of vss, so that A takes a current like B's
during the ramp. The outputs then sat 3.1% low during the ramp, but dipped to 5.5% low when it ended, and the
figure read 2.15 µs. An OTA tail of 6 µA gave 2.06 µs, and the core without the filter on A 2.07 µs. The filter stays on vss.

Fix: the Miller capacitor is halved to 1.9 pF, with 65 kΩ in ten units and 7.8 pF on A, which keeps the noise
at 8.9 pA/√Hz and the phase margin at 50 degrees or more. The `top` bench at fast, −40 °C then reads 0 µs
(extracted core, OTA and start-up).
