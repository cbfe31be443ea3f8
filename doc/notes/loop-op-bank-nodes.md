# The loop bench's operating point found the zero state at fast, -40 C

With the bank's sinks at four 10/4 um units, `loop` at the fast corner and -40 C stopped with "tail_i1 current
-0.00324 uA: the core sits at zero". The same deck at fast, 125 C, slow at both ends and typical at both ends ran,
and the `top` transient at fast, -40 C started the core as before.

Cause: the deck's `op` gives nodesets for VP, A and B only. The bank's nodes start at 0 V, and at this corner gmin
stepping settles on the zero-current state of the core. With the extracted bank of the previous sizes swapped into
the same run folder, the operating point was found (12.9 uA).

Fix: nodesets on the bank's gate nodes, `v(xbank.nr)=0.27 v(xbank.vnb)=0.27 v(xbank.vc)=0.42`, next to the
existing ones in `bench/loop.sp`. In a copy of the run folder the operating point was then found (13.4 uA) and the
phase margin read 62.4 degrees. A nodeset on nr alone was not enough, and ngspice fell back to a transient
operating point. The benches `noise` and `mismatch` run `op` at typical and found their operating point, but the
same nodesets (with the `xdut.` prefix) would guard them too.

With the new core merged, those bank nodesets sent the loop deck's .op to the core's zero state at slow, −40 C
(sign-off run), while without them both slow, −40 C (50.9 deg) and fast, −40 C (50.5 deg) found the running state
(scratch reruns of the sign-off decks). The loop deck therefore sets only VP, A and B again.

After the test block's sink hold was merged, slow, −40 C fell to the zero state again without them (CI run of
5dbd27a). Node sets that follow the supply, 0.27 V on nr and vnb and 0.42 V on vc at 1.32 V, rising by 0.75 V
a volt as the supply falls, found the running state at slow, fast and typical, −40 C and slow, 125 C (50.9, 50.5,
51.2 and 55.1 deg, scratch reruns of the CI decks).
