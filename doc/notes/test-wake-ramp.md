# Holding vgt at vdd while idle keeps the outputs still as the test block switches

While the test block idles, a PMOS switch holds vgt at vdd. vgt carries the step string's I_core into s8, and side A
of the replica pair runs as a source follower from drain A, which the dump switch holds at vdd. s7 then sits one
V_GS under vgt and s8 one string drop under it, so both sinks stay saturated and draw their 40 uA from vdd, as they
did through the hold followers, which are gone.

| Node | Idle | Code 7 | Code 9 |
|---|---|---|---|
| s7 (V) | 0.45 to 0.89 | 0.45 to 0.46 | 0.38 to 0.49 |
| s8 (V) | 0.91 to 1.29 | 0.74 to 0.90 | 0.73 to 0.78 (TESTI) |
| vgt (V) | 0.95 to 1.30 | 0.76 to 0.91 | 0.77 to 0.83 |

Values span the six corner and temperature points (scratch `gmr` runs of the final circuit with more nodes saved).

On waking (code 7 entered):

- `keep` starts the feed, the servo and the follower at once. The divider's bottom closes on `active`, and the
  target falls from drain A's idle level toward seven twelfths of drain A with 2 pF (about 0.64 us).
- `late` opens the vgt switch 0.3 to 0.6 us later, once the feed carries the string. vgt stays near vdd on the
  feed while the target is still above the tail, so the servo's shunt stays off.
- The servo takes the tail over where the target crosses it, 0.67 to 1.37 us after waking, and walks the tail,
  vgt and s8 down with the target.

On idling (code 9 left):

- In code 9 the target is three eighths of drain A, which is then at vdd, so vgt stays within 0.1 V of its
  level in codes 7 and 8. A copy of I_core loads vgt in place of the string, so the servo keeps its working point.
  s8 steps from TESTI to vgb by 0.06 V or less and the servo sees no change of load.
- The divider's bottom opens with `active`. The target rises to drain A, now at vdd, through the five units above
  it (about 1.1 us), and the lingering servo walks the tail up until vgt meets the feed's ceiling near vdd.
- `keep` falls 1.3 us after `active`. The feed and the servo stop and the vgt switch closes. vgt then settles
  0.02 to 0.14 V under vdd, the drop of the switch and its cut at I_core.

Every node of the test block, the servo and the follower now has a DC path to a rail while idle, in power-down
and in codes 7 to 9, except s1 to s6 in power-down (see below). The whole IP's `.op` in the `gmr` deck then finds
the core running at all six points. Before, it fell to the zero state at every -40 C point, so `gm_agreement`
went unmeasured there.

## Cause

The sink hold missed on both edges. On waking, the feed's surplus of 0.5 I_core lifted vgt and s8 from the held
level to near vdd within 100 to 200 ns before the servo started (0.148% at typical, -40 C). vgt carries only about
0.5 pF of its own, so any unbalanced current or charge moves it within nanoseconds. On leaving code 9, the first
100 ns also missed at typical and fast, -40 C (0.119% and 0.136%). In code 9 the target was seven twelfths of
drain A at vdd, so vgb sat 0.3 V above TESTI, and s8 jumped by that much when the step switch rejoined it to vgb.

The hold could not be slowed to cure this. The held tail at vdd less one V_GS (0.47 to 0.86 V) lies above the
working tail at most corners. The servo can only lower the tail by lowering vgt, so while the hold was engaged it
either ran open with the feed or wound up against the hold. In the new scheme the pair holds the tail itself, and
the servo drives it from the first moment it has control.

## Circuit changes

- The vgt switch (`Xvgtup`, 4/0.13 um) opens on `late`. A cut on `run_n` (8/1 um) and a pull-down to vss in
  power-down keep vgt and vgb off the switches, which leaked about 0.5 uA at fast, 125 C when vgt was left at vdd
  in power-down. A 2/0.13 um PMOS cut leaked 18 nA more than the 8/1 um one.
- The servo's Miller capacitor is 3 pF (was 1 pF). On waking, drain A drops to TESTI at once while the pair's
  gates are near vdd. The pair is then in triode, and the servo gets no feedback until vgt has fallen by about
  0.2 V. It winds up meanwhile and then crosses that region at a speed that goes with the square root of the
  Miller capacitance over its input gm. With 1 pF it crossed in about 100 ns (0.090% at fast, -40 C).
- `Xcodenine` ties the divider's tap four units above the bottom to vss in code 9. The code 9 load (copies of the
  feed's NMOS diode) hangs on vgt, not vgb. On vgb its leakage when hot passed through R_t and
  moved `tester_error_pct` at typical, 125 C from -0.38% to +0.21%.
- The divider's top is drain A itself and its cut is at the bottom, on `active`, with a pull-down in power-down.
  The target follows drain A while idle and no current flows.
- The servo keeps its head cut, and its bias nodes (head, pb, tail, limit) are tied to vss while idle. The
  follower loses its top cut, and d1, its tail and its foot are tied to vdd, so its foot cut takes the supply.
  The feed copies' common source is tied to vdd while idle. In each branch the full supply then stands across
  one short cut. With both cuts removed instead, the 0.75/1 um tail devices stood across the supply and each
  raised power-down current at fast, 125 C by about 28 nA.
- s7, s8 and drain B are tied to vss in power-down. The feed's VP finger lost its cut, which saved nothing,
  because VP sits at vdd in power-down.

At fast, 125 C this kit's NMOS has its highest threshold at 0.13 um (as `pin-switch-leakage.md` found). A 2/0.13 um
cut on the feed copies leaked less than a 4/0.5 um one (1.54 against 1.78 uA for the whole IP in power-down), and
the three 2/2 um copies with the full supply across them leaked 0.16 uA.

s1 to s6 are still left open in power-down. Tied to vss, they held the sources of the off pin switches at 0 V
instead of about 0.05 V, and power-down current at fast, 125 C rose to 2.00 uA.

## Results

`gmr` bench via `signoff sim`, schematic test block, servo and follower with extracted core, OTA, start-up and
bank. The column before is the same deck on the sink hold (commit 5d87c5e, scratch reruns of the hot points):

| Corner | Temperature | pin_shift_pct before | pin_shift_pct | testi_settle_us | tester_error_pct | pair_vds (V) | tail_v (V) |
|---|---|---|---|---|---|---|---|
| typ | -40 C | 0.148 | 0.047 | 5.38 | -0.12 | 0.328 | 0.461 |
| typ | 125 C | 0.061 | 0.032 | 3.44 | -0.37 | 0.324 | 0.455 |
| slow | -40 C | 0.098 | 0.055 | 4.41 | -0.05 | 0.327 | 0.450 |
| slow | 125 C | 0.053 | 0.032 | 2.77 | -0.17 | 0.321 | 0.451 |
| fast | -40 C | 0.136 | 0.059 | 6.13 | -0.11 | 0.330 | 0.462 |
| fast | 125 C | 0.074 | 0.043 | 3.94 | -0.24 | 0.327 | 0.457 |

pair_vds fell by up to 8 mV (0.330 to 0.321 V at slow, 125 C). The tail is now at seven twelfths of drain A to
within 0.3 mV. Before, the drop across the divider's top cut, about 10 kOhm at slow, 125 C, held it 8 mV lower.
At typical, 27 C the same run gives 0.031% (0.084% before). The worst window is now on waking at fast and
typical, -40 C (1.1 to 1.3 us after code 7 is entered, as the servo crosses the triode region) and on leaving
code 9 at slow, -40 C (the first 100 ns, as s8 rejoins vgb).

Other benches via `signoff sim` on the final netlists, against the circuit before:

| Bench, figure | Points | Before | After |
|---|---|---|---|
| `servo`, pm_deg | fast, -40 and 125 C | 70.6, 70.4 | 86.4, 85.0 |
| `follow`, pm_deg | fast, -40 and 125 C | 58.4, 58.2 | 58.6, 58.4 |
| `loop`, pm_deg | six points | 50.5 to 55.1 (four points, `loop-op-bank-nodes.md`) | 50.5 to 55.2 |
| `top`, idd_ua | typical, 27 C | 231.9 | 231.4 |
| `top`, idd_pd_ua | fast, 125 C | 1.544 | 1.538 |
| `testi`, error_pct | slow, 125 C | 0.96 | 0.97 |
| `testi`, error_pct | six points, TESTI 0.5 and 0.8 V | | 0.04 to 0.97 |

The servo's crossover fell from 6 to 2.3 to 2.7 MHz. `compliance` and `linereg` meet their rows at the six
points. At the four crossings where `make crossed` had missed `pin_shift` (sf and fs, 1.08 V, -40 C, 0.139% and
0.109%; tt, 1.2 V, 27 C, high R, 0.104%; ss, 1.08 V, -40 C, high R, 0.184%), scratch runs of the `gmr` deck give
0.038, 0.029, 0.032 and 0.081%, with `testi_settle_us` up to 7.0 at the last one.

The `testi` deck at slow, -40 C, TESTI 0.8 V stopped on a time step too small at the client's tail node
la_tail_i1 (the case of `testi-floating-tail.md`) on one netlist of this work. It stopped at the code change at
45 us, before anything in the test block moved. The power-down ties on s7 and s8, which change nothing while
running, made it run through again (0.60%, as before). The point stays sensitive to the solver's step history.

## Variants that did not hold

Scratch `gmr` runs, same deck and netlists:

| Variant | Figures |
|---|---|
| code 9 at three eighths, with the sink hold | The first 100 ns after code 9 went from 0.119 to 0.017% at typical, -40 C. The falling target then wound the servo up against the hold, and vgt fell 0.2 V in 100 ns (0.100%). |
| seven feed fingers at once and five ramped in through 1 MOhm and 1 pF, servo started 1.6 us after waking and stopped at once on idling | 0.39% at typical, 3.8% at slow and 0.17% at fast, -40 C. The ramp came late when cold, and the hold let go before the pair carried the tail (s7 fell to 0.16 V). On idling, the Miller capacitor's charge pulled vgt down 0.35 V in 20 ns. |
| vgt at vdd with the 1 pF Miller capacitor | 0.050 to 0.090%, the worst at fast, -40 C in the triode crossing |
| the same with 2 pF | 0.077% at fast, -40 C |
| 3 pF without the code 9 load | 0.172% at slow, 0.075% at typical and 0.074% at fast, 125 C. vgt dipped 0.2 V for 100 ns as the string's I_core came on with s8. |
| code 9 load on vgb | The pin shift was met, but `tester_error_pct` moved from -0.38 to +0.21% at typical, 125 C and from -0.16 to +0.03% at slow, 125 C. |

Power-down variants (`top` at fast, 125 C, each on the netlist of its step, so the figures do not add up):

| Variant | idd_pd_ua |
|---|---|
| vgt switch with no cut, on in power-down | 2.21 |
| feed copies switched at their gate line, sources at vss | 1.69 |
| feed source cut 4/0.5 um with its node tied to vdd | 1.78 |
| follower with its cuts removed and its nodes tied to vdd | 1.565 |
| s1 to s6 tied to vss | 2.00 |
| final | 1.538 |

The larger Miller capacitor adds about 1,300 um2 of MIM to the servo, and the hold's 0.5 pF (about 320 um2) is
gone. The test block is not drawn yet.
