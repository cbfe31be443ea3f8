# The flow stopped under make results

`make results` ran the `flow` bench beside the others and it stopped in the floorplan with "No rule to make target
2_1_floorplan.sdc", while the same bench passed in CI.

Cause: `make results` runs its benches with `make -j 8`, and the flow script started ORFS's make with the parent's
MAKEFLAGS in its environment. ORFS's make then joined the parent's job server and ran steps whose files it expects
in order side by side. In CI the flow runs under `signoff run`, which `make check` starts without `-j`.

Fix: `scripts/flow.py` drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES before it starts ORFS. `make -j 3
results-flow` then gave the same figures as CI (setup 2.73 ns, hold 5.47 ns, no route violation) in 62 s.
