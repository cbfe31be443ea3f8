# Tail servo for the tester pair

The replica pair's tail is held at seven twelfths of drain A by a servo, which replaces the level diode, the three
bias units and R_x under the pair's gates. Drain A's V_DS, V(da) - V(tail), is then five twelfths of drain A,
about 0.33 V, at every corner, because the NMOS V_GS no longer sets the tail.

## Circuit

- A divider of twelve rhigh units (about 1.3 MOhm) from drain A gives the target five units above vss. A PMOS
  switch on `active_n` at its top leaves the target at 0 V while the test block is idle.
- `celgm_servo` compares the pair's tail (s7) with the target. Its input pair is PMOS with the bulk on its common
  source, because the tail sits near 0.45 V, where an NMOS input pair and its tail sink have no headroom at slow,
  -40 C. The NMOS mirror load drives an NMOS shunt on `vgt`.
- Twelve 10/4 um VP fingers bring 1.5 I_core into `vgt`. The step string takes I_core through R_t into s8, and the
  shunt sinks the rest, so the servo moves the gate level of both sides of the pair and the tail follows it.
- The loop has two high-impedance nodes, the amplifier's output and `vgt`, and is compensated by 1 pF from `vgt`
  to the shunt's gate with a 10 kOhm rppd in series, as in the follower.
- The amplifier and the follower take their tails from a level diode on 130 kOhm of rhigh from the supply, cut on
  `active_n`, so that no VP finger but the feed's is switched (see `test-wake-glitch.md`).

We chose drain A over TESTI as the divider's top for two reasons. The row measures V_DS against drain A, which
sits 10 to 20 mV under TESTI behind the tester's 1 kOhm and the switch. And in code 9 drain A is held at vdd by
the dummy switch, so the divider draws from the supply and adds nothing to I9. In codes 7 and 8 its 0.6 uA flows
from TESTI in both codes, so it cancels in I7 - I8, except for the change of drain A between the codes, which
takes 1.3 kOhm / 1.3 MOhm = 0.1% of I7 - I8.

The ratio is a trade between the two rows and the tester's error. The client pair runs with about 0.28 V across
it, and the tester's read follows the pair's gm, which rises with V_DS. Five ninths (V_DS 0.354 V) gave
`tester_error` of -0.46% at typical, 27 C and -0.77% at typical, 125 C, and seven twelfths gives -0.33% and
-0.49%.

## Results

`gmr` bench, schematic of the test block, servo and follower, extracted core, OTA, start-up and bank:

| Corner | Temperature | pair_vds (V) | tester_tail_v (V) | tail_v (V) | tester_error_pct | testi_settle_us |
|---|---|---|---|---|---|---|
| typ | 27 C | 0.332 | 0.454 | 0.454 | -0.33 | 3.75 |
| typ | 125 C | 0.331 | 0.448 | 0.448 | -0.49 | 3.08 |
| slow | -40 C | 0.332 | 0.455 | 0.449 | -0.11 | 3.30 |
| slow | 125 C | 0.330 | 0.442 | 0.442 | -0.27 | 2.02 |
| fast | -40 C | 0.333 | 0.459 | 0.459 | -0.12 | 4.81 |
| fast | 125 C | 0.333 | 0.451 | 0.451 | -0.29 | 4.07 |

The settling time now includes the wake-up on entering code 7 and a slow drift of I9 after code 9 is entered,
while the servo moves the tail from 0.45 V to seven twelfths of vdd and the bank's sinks follow.

`servo` bench (the loop broken at the servo's output by a Tian probe, the step sink and the tail at 20 uA):

| Corner | -40 C | 125 C |
|---|---|---|
| typ | 73.5 deg at 5.7 MHz | 72.9 deg at 5.1 MHz |
| slow | 77.4 deg at 4.8 MHz | 76.5 deg at 4.1 MHz |
| fast | 71.1 deg at 6.1 MHz | 70.3 deg at 5.5 MHz |

The follower's bias moved from the level diode under the gates to the resistor, and its own bench (`follow`) gives
58.2 to 66.2 deg over the same six points.
