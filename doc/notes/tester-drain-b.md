# The tester read 3.9% under the client

With drain B of the replica pair on a PMOS diode, the `gmr` bench read the tester's N (I7 - I8) / I9 at 1.183 against
the client's 1.231 at typical.

Cause: scratch operating points in codes 7 and 8 showed drain B moving 17 mV between the codes, because the diode's
impedance carries drain B's current change. The replica's output conductance (about 4 uS) turns that into a split
error of 3%. With drain B held by an ideal source the error fell to -1.0%, and the rest came from the tester's
1 kOhm, the switch in series with drain A, and the secant of a 14 mV step on a pair in moderate inversion.

Fix: a follower (`celgm_follow`, an OTA and a PMOS source with Miller compensation) holds drain B at drain A, so both
drains move together. R_t became two units in parallel (N = 22), and the switch in series with drain A twice as wide.
The follower first collapsed at slow and 125 C, with its 2/2 um load unable to carry the tail; its load is now
8/2 um and its source four 10/0.5 um fingers. The `gmr` bench (schematic) gives -0.29 to +0.03% at the three corners
and both temperature ends.
