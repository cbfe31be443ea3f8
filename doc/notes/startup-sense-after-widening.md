# The start-up injector stayed on at fast and -40 C

After MP1 was widened four times, `make scan` at ff, 1.32 V, -40 C, high R showed the injector pushing 11.8 uA into A
while the core ran. M1 then carried 32 uA against 20.5 uA in M2, and gm*R read 1.62.

Cause: the 2/2 um sense PMOS sat on VP, which had risen by the lower V_SG of the wide MP1, and carried 1.1 uA, about
the current of its long pull-down, so the sense node never rose.

Fix: the sense PMOS is 8/2 um, scaled with MP1. The scan shows at most 1 nA injected in every case, and the
start-up bench's row (injector current while running) holds at all three corners.
