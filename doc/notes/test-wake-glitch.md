# Waking the test block moved every output by 30%

The first idle scheme cut the sources of the twelve VP feed fingers with a plain switch on `active_n`. On entering
code 7 every output on its pin fell by 30% for about 100 ns and overshot after it (scratch `gmr` transient with
the extracted core, OTA, start-up and bank, typical and slow, -40 and 125 C).

Cause: a finger that starts to conduct builds its inversion charge from VP. Twelve 10/4 um fingers at I_core / 8
hold about 1 pC, which the core's loop has to deliver at once, and VP sets every copy of the core. The bank's sinks
s7 and s8 add a smaller share: while idle their drains sit at 0 V, so their cascodes and bottom devices leave
saturation, and on waking they take charge from the bank's shared gate lines. A stub test block that ramped the
drains of s7 and s8 linearly from 0 V (typical, 125 C) moved the outputs by 0.77% in the worst 250 ns with a
0.1 us ramp and by 0.19% with a 3 us ramp.

Fix, as far as it goes:
- The feed fingers take VP through 330 kOhm (`vpf`), and their source switch turns on through a 490 kOhm and
  2 pF filter, so the charge is drawn over about a microsecond.
- The servo's amplifier and the follower are biased from a resistor and a level diode, not from VP fingers.

The `gmr` bench then gives `gmr.pin_shift_pct` of 1.25 to 3.6% over the six corner and temperature points, the
worst at slow, where the outputs dip by 1.1% as the feed wakes and rise by 3.6% as it sleeps after code 9. Slower
filters (1 MOhm on `vpf`, 2 us on the switch) brought typical, 125 C to 0.3%, but the slow corner at -40 C then
woke after 18 us, inside the window in which code 7 is read. A scratch feed of twelve 10/4 um fingers on a PMOS
diode that copies twice the servo's resistor bias, with no VP finger switched, gave 2.0% at slow, -40 C, all of it
from s7 and s8.

The 0.1% limit is not met. It needs a change in the bank: s7 and s8 on gate lines of their own, so that their
collapse does not reach the six outputs, and a feed that does not hang on VP (for example a PMOS copy of the
servo's resistor bias, about ten times its current, which costs up to 50 uA in codes 7 to 9 only).

The feed was later taken off VP altogether and s7 and s8 are held while idle; `test-sink-hold.md` has the fix that
meets the limit.
