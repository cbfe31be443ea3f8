# The tail servo lost its margin in code 9 when slow and cold

The `servo` bench runs the servo in code 7 alone, with ideal sinks for the step string and the tail. On the whole
IP in code 9, every analog block extracted, the `servo_ip` bench read 39.4° of phase margin at slow, -40 C, against
77.4 to 87.1° at the other five corner and temperature points. Of 30 mismatch samples at slow, -40 C, 7 had no
margin at all and 3 more read under 30°, and in one the shunt was cut off, so that the loop gain stayed under 1
from 10 kHz up (`signoff sim` of commit bc24413).

Cause: the shunt was starved. In codes 7 and 8 the feed brings twelve copies of nd's current, 1.5 I_core, into vgt,
the string takes I_core through s8, and the shunt sinks the rest. In code 9 s8 leaves the string for TESTI and the
code-9 load takes its place on vgt. The load was four 4/2 um copies of the 2/2 um diode nd, meant as I_core, but it
carried 11.4 times nd's current instead of 8 when slow and cold. A 4 um wide device carried 21% more than two
2 um ones at the same bias, and the load's drain at vgt, 0.83 V against nd's 0.40 V, added 18% more. The shunt was
left about an eighth of its code-7 current, its gm fell with it, and the 3 pF Miller capacitor with a nulling
resistor sized near the shunt's code-7 1/gm no longer split the poles.

Currents of the schematic test block in the whole IP's `.op` (scratch decks with ammeters on the feed, load,
string and shunt), in uA:

| Corner | String, code 7 | Shunt, code 7 | Load, four 4/2 um | Shunt, code 9 | Load, seven 2/2 um | Shunt, code 9 |
|---|---|---|---|---|---|---|
| typical, -40 C | 15.10 | 9.86 | 21.50 | 3.52 | 15.88 | 9.14 |
| typical, 125 C | 30.10 | 16.00 | 35.70 | 10.67 | 28.84 | 17.52 |
| slow, -40 C | 17.85 | 7.98 | 25.17 | 1.05 | 18.19 | 8.02 |
| slow, 125 C | 36.12 | 12.34 | 42.49 | 8.52 | 33.98 | 17.01 |
| fast, -40 C | 12.96 | 10.90 | | | 14.07 | 9.78 |
| fast, 125 C | 25.74 | 16.18 | | | 24.96 | 17.30 |

Fix: the load is seven units of nd's own 2/2 um size. Their raised drains bring seven close to I_core, within -6 to
+9% of the string's current over the six points, so the shunt keeps about its code-7 current. Eight units
would still leave the shunt 5.4 uA at slow, -40 C, but would carry 7.5 to 24% over I_core. Three of the seven units
stand among nd's copies in the layout. The test block grew by 0.5 um in height.

After the fix, with every analog block extracted (`signoff sim` while designing):

- `servo_ip` in code 9: 87.3° (slow, 125 C) to 94.6° (fast, -40 C), and 86.8 to 90.1° over the 30 samples at slow,
  -40 C.
- The same bench in code 7: 84.5 to 96.6° over the six points, and 85.9 to 90.5° over the 30 samples (run before
  the deck had its nodeset); in code 8 84.5 to 96.6° over the six points. The nodeset was added after gmin
  stepping found the unpowered state at slow, -40 C in code 7, which the bench's running check caught.
- `gmr` at the six points: every figure but the outputs' move within 0.1% of its old value (at most 0.05% for
  `testi_settle_us`), and the outputs' move on waking and idling within 0.003% of it, except at slow, -40 C,
  where it fell from 0.041 to 0.025%. On entering code 9 from code 8 the outputs now move by at most 0.048%
  (slow, -40 C) against 0.150% before, measured on the same waveforms with the `pin_shift` windows; no row reads
  that switching.
- `test_block`'s wake time at slow and fast, both temperature ends: 3.2 to 6.0 us against 10 us.
