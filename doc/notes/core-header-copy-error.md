# Bank copied 7.6% high behind the core's power-down header

The first core put MP1 and MP2 behind a short PMOS header (8 um / 0.13 um) on an internal rail, while the bank's
feed PMOS sits on vdd. With the header in the bank's fixture the sinks gave 21.60 uA for 20.08 uA in MP1 (typical,
plain ngspice run of the bank).

Cause: the header's drop lowers the V_SG of MP1 and MP2 only, so every PMOS copy of VP carries more current than
the core.

Fix: MP1 and MP2 sit on vdd, and the power-down cut of the core is a short NMOS foot under both M1 and R_S, so its
4 mV drop is common to the two branches. The `top` bench (schematic) gives the outputs within 0.55% of 20 uA at typical.
