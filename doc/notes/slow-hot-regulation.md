# gm*R fell 10.7% at slow and 125 C

The first cut's `gmr` bench (schematic) at the slow corner with the temperature at 125 C (ss, low R, 1.08 V) read 1.090
against 1.221 at typical, so the gm*R fall of 6% was missed. The replica's tail sink sat at 0.295 V there.

Cause: two causes add. With low R and hot silicon the core carries 34 uA, MP1 at 10/2 um then needs V_SG = 0.82 V,
VP would have to fall to 0.26 V, the OTA's lowest output, and V(A) - V(B) grew to 110 mV. Even with the loop
regulating, a replica at M1's own inversion level follows the core's IC, which corners and temperature move by a
factor of two: a client pair of one unit read -8% at ss, 1.32 V, 125 C, where the OTA still regulated.

Fix: the replica device became five units at 10 uA (a fifth of M1's inversion coefficient), MP1 and MP2 four
10/2 um fingers, every copy of VP four times wider, and the OTA a long input pair with a load near MP1's density.
`make scan` (scratch, core with its real OTA and bank) gives -0.6 to +1.2% over 19 cases, and the `gmr` bench
(schematic) 1.2231 to 1.2432 against 1.2305 at typical, with V(A) - V(B) at most 1.6 mV.
