# Follower margin with the ties row on top

The first draw of `celgm_follow` stacked the input pair, the mirror load, the source fingers, then the four ties
under the Miller plate. Its loop kept 58.7 deg at typical, 125 C against 60.4 deg on the schematic
(`signoff sim signoff/celgm_follow.toml follow`).

Cause: `d1` runs from the pair's drain through the mirror row to its tie, so with the ties on top its tracks and
jumper crossed the source row as well. That gave `d1` 19.6 fF of wiring, 7 fF of it to `gate`, which couples the
mirror's input straight to the amplifier's output and slows the mirror's pole.

Fix: the ties row sits between the mirror load and the source fingers, and both it and the mirror row share their
tracks with the row below. `d1` comes to 15.4 fF with 2.3 fF to `gate`, and the loss to 0.8 deg (59.6 deg at
typical, 125 C). The block is 3 um lower.
