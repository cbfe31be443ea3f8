# The model bench lost the servo when the servo left the test block

The first CI run with every analog block drawn (commit 6822801) ended SIGNOFF FAIL on `signoff/celgm.toml`: every
run of the `model` bench stopped with ngspice's "unknown subckt: xdut.xservo ... celgm_servo" in its `gmr` deck.

Cause: a command bench gets the netlists of the cells that its `cell` list names, and nothing else, in
`$SIGNOFF_NETLIST`. The servo and the follower used to be instanced inside `celgm_test`; once they were instanced
in `celgm` beside it, the `model` bench listed the follower but not the servo. The
deck benches were not affected, because signoff gives them every cell of the configuration.

Fix: `celgm_servo` joined the `model` bench's `cell` list, which now names the same seven blocks as
`GMR_CELLS` in `scripts/model_bench.py`. `signoff sim signoff/celgm.toml model --corner typ` then ran at both
temperature ends, and the CI run of ae4e8f4 passed.
