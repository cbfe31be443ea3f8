# gm*R falls 10.7% at slow and 125 C

The `gmr` bench (schematic) at the slow corner with the temperature at 125 C (ss, low R, 1.08 V) reads 1.090 against 1.221 at
typical, so the gm*R fall of 6% is missed; the same bench gives 1.227 at -40 C. The replica's tail sink sits at
0.295 V there.

Cause: with low R and hot silicon the core carries 34 uA. MP1 then needs V_SG = 0.82 V, VP would have to fall to
0.26 V, and that is the OTA's lowest output voltage. The loop stops regulating, V(A) - V(B) grows to 110 mV
(scratch operating point of the whole IP in code 7), and the loop gain of the `loop` bench drops to 18 dB. The
replica's gate bias drops with the same current and leaves its tail sink in triode.

Fix: not made yet. The row is listed in `signoff/pending`; the corners are closed together with the crossed-corner
runs.
