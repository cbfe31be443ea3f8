# Slope factor below 1 in the cold PMOS tables

The first gm/ID tables gave n = 0.45 for a 10 um long PMOS at mos_ff and -40 C (`make gmid`), which no device can
have.

Cause: the slope factor is read from the highest gm/ID of the sweep, and below about 0.1 nA the numerical
derivative of the drain current is simulator noise.

Fix: `scripts/gmid.py` drops sweep points under 0.1 nA before it reads gm/ID. The same device then gives n = 1.18.
