Core sizing
===========

The core is an NMOS beta multiplier. M1 is two replica units, M2 is K units on the rppd resistor R_S, and
MP1 and MP2 feed both branches from the gate line VP. The OTA forces V(B) = V(A), so the current is set by

    I · R_S = V_GS1 − V_GS2

with M2's source I·R_S above its bulk, the substrate. In the EKV description with IC = ln²(1 + exp(v/2)) and
g(IC) = gm·n·U_T / I_D = (1 − exp(−√IC)) / √IC this gives

    gm1 · R_S = g(IC) · [v(IC) − v(IC/K)] / n

which tends to ln K / n in weak inversion and to 2 (1 − 1/√K) / n in strong inversion. Corners and
temperature move IC, and the lower IC is, the flatter the product. ``scripts/gmid.py`` holds these relations
and ``tests/test_gmid.py`` checks their limits.

Tables
------

``make gmid`` sweeps sg13_lv_nmos and sg13_lv_pmos (W = 10 µm, |V_DS| = 0.6 V, six lengths from 0.13 to
10 µm) at the typical, slow and fast corners and at ss, 125 °C and ff, −40 °C, and reads n from the highest
gm/ID and I_spec from the point where g = 0.5. The figures used here, all at L = 1 µm for the NMOS:

.. list-table::
   :header-rows: 1

   * - Corner
     - n
     - I_spec per square (µA)
     - V_GS at gm/ID = 8 (V)
   * - tt, 27 °C
     - 1.129
     - 0.615
     - 0.45
   * - ss, −40 °C
     - 1.207
     - 0.654
     - 0.55
   * - ss, 125 °C
     - 1.148
     - 0.617
     - 0.39

For the PMOS at L = 2 µm and 27 °C, gm/ID = 6 falls at about 2 µA per square, so MP1 and MP2 are
10 µm / 2 µm at 20 µA.

Choice
------

K = 6 and K = 8 were compared with the core alone, its loop closed by a behavioural amplifier in a scratch
run that is not part of the project. With the current set to 20 µA at typical, K = 6 reached gm·R of about
1.15 and K = 8 about 1.22, with similar spread over the corners. We chose K = 8 so that the typical value
sits near the 1.2 that the modulator's integrators are sized for.

- Replica unit: 1.5 µm / 1 µm, so M1 (two units, W/L = 3) runs at IC ≈ 11 and V(A) ≈ 0.45 V at typical,
  which leaves the OTA tail about 0.2 V.
- M2: 16 units.
- R_S: ten rppd units of 2 µm by 5 µm in series, 6.81 kΩ at typical, which sets 20.0 µA.

The table below sets the tables' prediction against the ``gmr`` bench (schematic, ``signoff sim
signoff/celgm.toml gmr``). IC uses the current that the bench reads in code 9, a copy of the core current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core current (µA)
     - IC of M1
     - Predicted gm·R
     - Simulated gm·R
   * - typ, 27 °C
     - 20.15
     - 10.9
     - 1.276
     - 1.221
   * - slow, −40 °C
     - 18.04
     - 9.2
     - 1.212
     - 1.227
   * - slow, 125 °C
     - 33.71
     - 18.2
     - 1.205
     - 1.090

The prediction runs about 4% above the bench at typical. The EKV interpolation, M1's channel-length
modulation and the replica pair's own bias (drain A at 0.8 V, drain B at vdd, so the pair splits near
9.4 and 10.6 µA) account for most of it. At ss and 125 °C the core draws 34 µA from a 1.08 V supply,
VP sits at the OTA's lowest output voltage, and V(A) − V(B) grows to 110 mV (scratch operating point of
the whole IP in code 7). The loop no longer regulates there, which explains the larger gap. This corner is
listed in ``signoff/pending``.
