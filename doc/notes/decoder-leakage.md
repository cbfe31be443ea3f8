# Decoder leaked 0.61 uA in power-down

The first synthesis let ABC map the decoder freely. At the fast corner (mos_ff, 1.32 V, 125 C) its supply current
in power-down was 0.61 uA, over the decoder's 0.4 uA share of the budget (plain ngspice `.op` of the mapped cells'
transistors for each tsel code).

Cause: single inverters on outputs leak about 17 nA each at ff and 125 C, and free mapping put them on most outputs.

Fix: every output pair is a NAND with run followed by a NOR with pd, kept as small submodules so that ABC does not
merge them. Power-down then holds two off devices in series in every output path. The worst code leaks 0.34 uA;
the remainder is mostly the tsel predecode, which pd cannot hold.
