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

The `mismatch` bench is the largest share of the main job. One sample took 17.5 s, of which 9.8 s went before
the analysis, mostly in expanding the kit's mismatch expressions of every transistor (8.3 s), and 7.7 s in the
`.op` and `.ac`.

Tried:

- KLU in place of the default solver (`.options klu`) on the same `gmr` deck. It took many more time points and
  had not finished after 100 s, so it was stopped.
- Better packing. The benches' CPU time spread over 8 cores after the 35 s build, with no core idle, still gives
  2 min 12 s.

Not done: a mismatch deck without the routed decoder would expand about a third fewer transistors, but it gives
every matched device of the IP a new draw, which moves `gmr_mismatch` for no design reason. The main job's time
stays listed in `signoff/pending` (`results_time`) until the cost is cut without losing coverage.
