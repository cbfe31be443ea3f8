# Where the benches' time went

`make results` took 22 CPU-minutes and the sign-off run of `signoff/celgm.toml` 94 CPU-minutes once the locked
rows held at both temperature ends. We timed single decks outside signoff, on the kept netlists of the sign-off
runs, before changing anything:

| Deck | Before | After | Cause |
|---|---|---|---|
| `top`, typical | 82.6 s | 21.9 s | `.tran 10n 60u` left the largest step at 10 ns, so the quiet 60 µs took 6,000 steps |
| `gmr`, typical | about 85 s | 43.5 s | the same, 40 µs |
| `compliance`, slow, 125 °C | about 157 s (loaded) | 40 s | the same, with a 10 ns step on a 20 µs sweep |
| one `.op` of the whole IP (`noise`, `mismatch`) | 29 s CPU | 7.7 s CPU | 2,000 Newton iterations that never converge before gmin stepping does |
| `model` | about 100 s | the `gmr` deck's time | three block runs and the `gmr` deck one after another |

The transients now take a largest step of 100 ns (50 ns on the compliance sweep), and the settling times are
interpolated between samples, so the figures do not follow the step. The `top`, `gmr` and `compliance` figures
agreed with the old runs to four or five digits, and the restart and TESTI settling times within 8 ns. The
`noise` and `mismatch` decks go straight to gmin stepping (`noopiter`), with the same figures. The model bench
runs its block runs and its `gmr` deck side by side, and `make signoff` runs the five configurations side by
side. The loop deck keeps its direct iteration, because straight gmin stepping ran for minutes at slow, −40 °C.

## The main job after the idle level at vdd

`make setup results` from a clean clone of commit df9e572 with an empty HOME took 1 min 21 s on 8 cores (9.1
CPU-minutes, the decoder and the layouts built in the same run). The longest benches were `mismatch` (74 s on four
cores), `gmr` and `model` (about 63 s each) and `testi` (42 s). The clean clone of 7aaa8dc had taken 3 min 35 s
(22.6 CPU-minutes) with the build already made. Between the two, only the test block, the servo, the follower and
the model's core fixture changed, and the same `make results` on 5d87c5e, before those changes, took 1 min 23 s
here. We did not find what made the earlier run slower.
