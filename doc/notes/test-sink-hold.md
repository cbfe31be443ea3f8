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

## Fix

s7 and s8 never leave saturation, and their drains move slowly. The bank is unchanged.

- While the test block idles, two NMOS source followers with their gates on `late_n` hold s7 and s8 at vdd less
  one V_GS (0.47 V at slow, -40 C to 0.86 V at fast, 125 C), and the sinks draw their 40 uA from vdd.
- On waking, the feed starts at once. The followers let go and the servo starts only after a delay of 0.3 to
  0.6 us (490 kOhm and 1 pF, then two inverters), so the servo never sees a tail that it cannot move.
- While idle, the servo's target is tied to the held tail, and 2 pF on it make it reach seven twelfths of drain A
  over about a microsecond after the delay. The servo then brings s7 and s8 to their working levels slowly.
- Entering idle, the delay node is cleared by an NMOS on `active_n` and the followers engage within nanoseconds.

The target's slow start pushes the settling of TESTI in code 7 to 5.9 us, so code 7 now lasts 16 us and is read
in its last 4 to 2 us.

Steps on the way that did not hold (scratch `gmr`, schematic test block):

| Variant | slow, -40 C | typical, 125 C |
|---|---|---|
| PMOS switch from vdd on each sink, released with `active` | 0.36% | 1.2% |
| the same with the servo started after the delay | 0.13% | 0.11% |
| followers in place of the switches | 0.082% | 0.062% (typical, -40 C: 0.14%; fast, -40 C: 0.20%) |
| followers and the slow target (final) | 0.091% | 0.053% |

With the PMOS switches, the servo saw the tail far above its target while the switch held s7 at vdd, drove the
pair's gates to the floor, and s7 collapsed as soon as the switch let go. With the followers alone, the servo
pulled the tail from its held level to the target within 150 ns at fast, -40 C, and the cascodes' overlap moved vc
by 12 mV.

## Results

`gmr` bench, schematic test block, servo and follower, extracted core, OTA, start-up and bank:

| Corner | Temperature | pin_shift_pct | testi_settle_us | tester_error_pct | pair_vds (V) | tail_v (V) |
|---|---|---|---|---|---|---|
| typ | 27 C | 0.046 | 4.24 | -0.32 | 0.331 | 0.454 |
| typ | -40 C | 0.094 | 5.07 | -0.13 | 0.332 | 0.458 |
| typ | 125 C | 0.053 | 3.05 | -0.49 | 0.330 | 0.449 |
| slow | -40 C | 0.091 | 2.77 | -0.10 | 0.332 | 0.449 |
| slow | 125 C | 0.071 | 1.76 | -0.27 | 0.330 | 0.442 |
| fast | -40 C | 0.083 | 5.86 | -0.08 | 0.332 | 0.460 |
| fast | 125 C | 0.044 | 3.66 | -0.27 | 0.331 | 0.453 |

The worst remaining move comes on waking at typical and fast, -40 C (0.094% and 0.083%), where the feed lifts
vgt and s8 from the held level to near vdd during the delay, and on leaving code 9 at slow (0.091% at -40 C,
0.071% at 125 C), where s8 steps from TESTI to vgb and then down to the held level.

The hold costs 40 uA outside codes 7 to 9, which the idle scheme had saved: the `top` bench gives 233.5 uA at
typical (190 uA before) and 1.00 uA in power-down at fast, 125 C. In codes 1 to 6 the held s8 now sits above
TESTI, so the leakage of the open `ref` switch flows out of TESTI instead of into it. The `testi` bench at fast,
125 C with TESTI at 0.5 V moved from 0.57% to 0.86% (limit 2%).

## Gradual hold after the merge of the new core and bank

With the new core and bank the same scheme gave `gmr.pin_shift_pct` of 0.179% at slow, -40 C, 0.148% at
typical, -40 C and 0.125% at fast, -40 C. Both edges were abrupt at the sinks. On waking, the feed lifted vgt and
s8 from the held level to near vdd in about 200 ns while the servo waited for `late`. On idling, the feed and the
servo stopped at once and the followers took s7 and s8 down to vdd less one V_GS within 50 ns. The outputs follow
the slope of s8's drain (through the cascode line vc), and a net move of s8 of 0.3 V inside one 100 ns window costs
about 0.11%.

We changed the idle edge as follows:

- `keep` rises with `active` and falls about 1.3 us after it (980 kOhm and 2 pF discharged into `active`, then two
  inverters). The feed cut, the amplifier bias, the drain B follower and the start delay run on `keep`, so the
  feed and the servo linger after code 9 is left. `late` still rises 0.3 to 0.6 us after waking.
- The followers' gates sit on `hold`, a NAND of `active` and `late` through 490 kOhm and 0.5 pF. The hold lets go
  over about 0.5 us once the servo runs and engages over the same time as soon as `active` falls.
- While the servo lingers its target falls with the cut divider, so the servo walks the tail down onto the
  followers.
- A third follower on `hold` is a floor for vgt, and the servo's shunt is limited to about twelve level diodes
  (about 60 uA at typical). Without them the lingering servo pulled vgt to 0.14 V and s8 to 0.25 V through the
  step string, and both snapped back when `keep` fell (0.183% at fast, -40 C).

The wake edge is unchanged, and it is now the worst one. At typical and fast, -40 C the outputs rise by 0.12 to
0.15% in the window 200 to 300 ns after code 7 is entered, where the feed lifts vgt and s8 before the servo starts.

`gmr` bench. The slow and fast cold points after the change and the typical cold point before it are scratch
runs of the same deck with more nodes saved. The figures before the change at 27 and 125 C come from the
sign-off run of the merge:

| Corner | Temperature | pin_shift_pct before | pin_shift_pct | Worst window |
|---|---|---|---|---|
| typ | 27 C | 0.081 | 0.084 | waking |
| typ | -40 C | 0.148 | 0.148 | waking, 200 to 300 ns |
| typ | 125 C | 0.063 | 0.061 | |
| slow | -40 C | 0.179 | 0.098 | waking, 200 to 300 ns |
| slow | 125 C | 0.087 | 0.053 | |
| fast | -40 C | 0.125 | 0.136 | idling, first 100 ns |
| fast | 125 C | 0.068 | 0.074 | |

The 0.1% limit is still missed at typical and fast, -40 C. At fast, -40 C the idle edge also became worse: on
leaving code 9 the step switch joins s8 (at TESTI) to vgb, 0.3 V higher, and the lingering servo now keeps vgb
there for about 0.5 us, where before vgt fell back within 100 ns.

Other rows at the points run: `testi_settle_us` 2.3 to 5.9, `tester_error_pct` -0.41 to -0.07, `pair_vds`
0.330 to 0.332 V, `tail_v` 0.442 to 0.460 V, gm*R 1.221 to 1.250. In code 9 at slow, 125 C the servo still holds
the tail at seven twelfths of drain A (0.590 V against 0.593 V), so the shunt limit is not reached. The `servo`
bench gives 70.6 deg at fast, -40 C. The `top` bench gives 231.9 uA at typical (startup 0 us, restart 0.49 us)
and 1.54 uA in power-down at fast, 125 C (1.51 uA before, restart 0.55 us).

Steps that did not hold:

| Variant | slow, -40 C | fast, -40 C |
|---|---|---|
| linger and slow hold, no floor or limit | 0.098% | 0.183% (snap when `keep` falls) |
| the same with the feed cut's gate on a 1 us RC | 5.6% (sinks collapse on waking) | not run |
| two feed copies at once, the third ramped after `late` | 0.94% (s7 collapses on waking) | 0.115% |
| 2 pF on s8 | 0.102% | 0.174% (servo margin 53 deg) |

A wake edge that meets the limit needs vgt to reach its working level slowly while the servo already runs,
for example a feed surplus that grows over a microsecond after the servo has started, with the hold released
only after that.

The hold was later replaced by vgt held at vdd while idle, with the pair holding the tail; `test-wake-ramp.md`
has the circuit that meets the limit.
