# A slow gate line for s7 and s8 could not keep the outputs still

The plan for the 0.1% pin shift gave s7 and s8 a gate line of their own, joined to vnb through a long resistor,
so that the charge they take back on waking would be drawn from vnb over about 10 us. We tried it with 30 rhigh
units of 1 MOhm from vnb to the bottom units of s7 and s8, and with the new local feed in the test block (scratch
`gmr` transient, schematic bank and test block, extracted core, OTA and start-up). It failed in three ways:

- The line's time constant was near 20 us at slow, -40 C (0.5 pF of gate in triode, rhigh cold), and 80 us after
  the supply ramp the line still sat 6 mV under vnb.
- On waking, the line jumped 37 mV above vnb and s7 and s8 came up 25 to 38% high. TESTI would have needed about
  170 us to settle within 0.01% in code 7.
- The outputs still moved by 0.76% (slow, -40 C) and 1.5% (typical, 125 C), now mostly on leaving code 9. The
  cascodes of s7 and s8 fall into triode as their drains collapse and pulled the shared cascode line vc down by
  34 mV for a few hundred nanoseconds.

Cause: an idle sink whose drain collapses changes the charge under both of its gates by a sizeable fraction of
its inversion charge (16 fC for one bottom unit between 0 and 0.3 V on its drain). A resistor on one gate line
turns that charge into a long error on s7 and s8 and leaves the other line untouched.

Fix: s7 and s8 never leave saturation. While the test block idles, two NMOS source followers with their gates on
`late_n` hold s7 and s8 near 0.5 to 0.7 V, close to their working levels, and the sinks draw their 40 uA from
vdd. On waking, the followers let go and the servo starts only after a delay of 0.3 to 0.6 us (490 kOhm and
1 pF, then two inverters), by which time the feed has lifted vgt, vgb and s8. The servo then pulls the tail down
from above. Entering idle, the delay node is cleared by an NMOS on `active_n` and the followers engage within
nanoseconds. The bank is unchanged.

Two steps on the way did not hold:

- A PMOS switch from vdd on each sink, released together with `active`, gave 0.36% (slow, -40 C) and 1.2%
  (typical, 125 C). While the switch held s7 at vdd, the servo saw the tail far above its target, drove the pair's
  gates to the floor, and s7 collapsed as soon as the switch let go.
- The same switches with the servo's start delayed gave 0.13% and 0.11%. The drains of s7 and s8 then stepped by
  0.4 to 0.5 V on entering idle, and the cascodes' overlap moved vc by 9 mV.

The hold costs 40 uA outside codes 7 to 9, which the idle scheme had saved.
