# An OTA stand-in with its lag read the core's loop 15 degrees low at slow

The first `core_loop` deck closed the extracted core with a VCCS for the OTA that carried the OTA's own lag: at each
corner the OTA's gm (44.8, 56.1 and 33.7 µS at typical, slow and fast) behind one pole placed to give the lag
of the OTA's gm from inp at 3.16 MHz (7.4, 8.4 and 6.1 MHz). It gave 47.3, 37.9 and 59.6 degrees at 3.3, 4.2 and
2.3 MHz. The same deck with the OTA's schematic in place of the stand-in gave 53.8, 52.5 and 53.6 degrees at 3.0,
3.4 and 2.6 MHz, and `loop_mismatch` with no samples (all four blocks extracted) 51.8, 50.8 and 51.5 degrees.

Cause: with a lag-free OTA the loop's phase falls by 28 degrees from 3 to 5 MHz, so the margin follows the
crossover closely. At slow the stand-in's gain stood 0.7 to 1 dB over the OTA's up to 1 MHz and 1.7 dB over it
at 3 MHz, and the crossover moved up by a fifth. The OTA also answers differently on its two inputs: at 3.16 MHz its
gm lags 23.2 degrees from inp alone, 13.9 from inn alone and 18.2 for the two driven apart (typical, extracted).
In the loop A is held by its 7.8 pF filter and the signal arrives on B, so inp's path through the mirror is the
one that counts, and a stand-in fitted to the differential figure misses it.

Fix: the two block rows don't split the margin between them. `core_loop` closes the core with a lag-free stand-in
at the OTA's typical values and holds it to 45 degrees; `ota_unity` drives inp alone with inn on an M1-like diode,
loads the output with the 1.9 pF Miller capacitor, and holds its phase margin at unity gain to 45 degrees. Each is
a condition that the whole loop can't meet without, since the other block only adds lag at the crossover. The
whole loop stays held by `loop` and `loop_mismatch` in `signoff/celgm.toml`. The OTA's unity-gain frequency into
1.9 pF (3.3, 4.0 and 2.5 MHz) follows the loop's crossover over the corners, because both scale with the OTA's gm.
