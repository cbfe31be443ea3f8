# make results passed two minutes once the test block was extracted

`make setup results` from a clean clone of commit ae4e8f4 with an empty HOME took 2 min 21 s on 8 cores and 13.9
CPU-minutes. The clean clone of c9bc357, with the test block, the servo and the follower still simulated from
their schematics, took 1 min 51 s and 10.0 CPU-minutes. The plan holds the main job under two minutes.

We ran the kept `gmr` deck of one sign-off run at typical, 27 C, alone and with `rusage all`, once with the
test block's schematic and once with its extracted netlist, everything else equal:

| Figure | Schematic test block | Extracted test block |
|---|---|---|
| elapsed | 42.4 s | 55.9 s |
| iterations | 10,342 | 10,636 |
| circuit equations | 3,010 | 3,116 |
| fill-in non-zeroes | 3,352 | 7,584 |
| matrix factor time | 3.8 s | 12.4 s |
| matrix load time | 33.9 s | 37.3 s |

Cause: the extracted coupling capacitors join nets that the schematic's grounded wire estimates kept apart, so the
sparse matrix fills in and every factorisation of a whole-IP deck costs about three times as much. The time step
and the iterations hardly change.

We then timed each `signoff sim` of a second `make results` in the same clone, with the build already made.
The benches took 81 s on 8 cores and 617 CPU-seconds: `mismatch` 206 s on four cores, `testi` 102 s on two,
`model` 73 s, `gmr` 62 s, `loop` 33 s, `top` 30 s, `op` 23 s, `linereg` 22 s, `compliance` 21 s, `shares` 19 s,
`noise` 17 s and the rest under 2 s each. The decoder's flow alone takes 46 s, and the benches can't start before
it ends, because every whole-IP deck simulates the routed decoder.

Tried:

- KLU in place of the default solver (`.options klu`) on the same `gmr` deck. It took many more time points and
  had not finished after 100 s, so it was stopped.
- Better packing. The flow's 46 s and the benches' 617 CPU-seconds over 8 cores with no core idle still give
  2 min 3 s, before `make setup`.

We have not found which of the test block's coupling capacitors add most of the fill-in. The main job's time
stays listed in `signoff/pending` (`results_time`) until the cost is cut without losing coverage.

## Timed again with the servo's code-9 rows

The clean clone of d4dcb2e, which adds the `servo_ip` bench (one run in `make results`, 36 in CI), took 5 min 36 s
and 29.5 CPU-minutes for `make setup results` and 20 min 33 s for `.ci/run`, on 8 cores of another machine. That
machine ran the same kept `gmr` deck at typical, 27 C, in 129 s of analysis with 10,470 iterations, 98.3 s of
matrix load and 20.8 s of factoring, against 55.9 s, 10,636, 37.3 s and 12.4 s above, so most of the rise is the
machine. One `servo_ip` run takes 42 s alone there, an `.op` and two `.ac` sweeps that each solve the operating
point again by gmin stepping. Both times stay listed in `signoff/pending` (`results_time`, `ci_time`).

