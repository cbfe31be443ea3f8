# Start-up figure read 41 us

The first `top` run at typical printed `startup_us = 41.3`, while the outputs had settled before the supply
reached 1.08 V.

Cause: the measurement looked for the last exit from the 5% band over the whole run, which includes the
power-down test from 31 to 50 us, where every output is off.

Fix: `scripts/figures.py` looks for the start-up exit only up to the power-down edge, and for the restart only
after the release; `tests/test_figures.py` has a case with an output that is cut off after the window.
