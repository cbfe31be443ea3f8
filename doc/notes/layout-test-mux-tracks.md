# The output mux could not share its tracks

The first mux rows of `celgm_test`, each output's NMOS switches under its PMOS switches with no common pitch,
stopped `layout/rows.py` with "rows 7 and 8 can't share tracks for ['da', 's1', 's3', 's4', 'tail_i1',
'tail_q1', 'tail_q2', 'testi']". On one pitch, with each NMOS switch under its PMOS partner, it still stopped for
s1 to s6 and testi.

Cause: Xtst{k}n has one finger, its testi and s_k strips 0.5 um apart, and Xtst{k}p has two, testi, s_k and testi
0.68 um apart. Centred over each other, the NMOS testi strip lies 0.25 um from the PMOS s_k strip and the NMOS s_k
strip 0.43 um from a PMOS testi strip, so testi's track would have to lie both below and above s_k's
(`layout-core-ota-rows.md` has the same case for a common-centroid pair).

Fix: each output takes three slots of 3.0 um, the pin pair in the first, the PMOS test switch in the second and a
well tap in the third. The NMOS test switch stands under the well tap and the power-down tie Xs{k}off under the PMOS
test switch. Every stub pair then asks for the same order, vss, s_k, testi, vdd from the bottom.

Magic then reported one NBL.b (deep N-well spacing, same net, under 1.5 um) between the two well taps side by side
after output 3, where the NMOS row has its middle substrate tap. At a pitch of 2.9 um their own nBuLay shapes were
1.42 um apart; at 3.0 um they are 1.52 um apart. The kit's KLayout deck passed both.
