Core sizing
===========

The core is an NMOS beta multiplier. M1 is two replica units, M2 is K units on the rppd resistor R_S, and
MP1 and MP2 feed both branches from the gate line VP. The OTA forces V(B) = V(A), so the current is set by

    I · R_S = V_GS1 − V_GS2

with M2's source I·R_S above its bulk, the substrate. In the EKV description with IC = ln²(1 + exp(v/2)) and
g(IC) = gm·n·U_T / I_D = (1 − exp(−√IC)) / √IC this gives

    gm1 · R_S = g(IC) · [v(IC) − v(IC/K)] / n

which tends to ln K / n in weak inversion and to 2 (1 − 1/√K) / n in strong inversion. Corners and
temperature move IC by about a factor of two, so a transconductor at M1's own density inherits that slope.
The replica device therefore runs at a fraction ρ of M1's inversion coefficient and carries a share s of
M1's current:

    gm · R_S = s · g(ρ·IC) · [v(IC) − v(IC/K)] / n

whose strong-inversion limit s·2(1 − 1/√K)/(n√ρ) meets its weak-inversion limit s·ln K/n near
ρ = [2(1 − 1/√K)/ln K]², 0.29 for K = 8. ``scripts/gmid.py`` holds these relations and
``tests/test_gmid.py`` checks their limits.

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

Scan
----

``make scan`` (``scripts/scan_core.py``) runs the core with its real OTA, start-up and bank, a client pair of
the replica device on one bank output (gates at 0.9 V, drains held at 0.8 V, ``.op`` and ``.ac``) and a string of
R_S units at 20 µA, at 19 cases: typical, slow and fast at 27 °C and both temperature ends where they differ,
ff at 1.08 V and ss at 1.32 V when hot, sf and fs at 1.08 V when hot and cold, and each transistor corner
against the opposite resistor corner. The table gives gm·R_S at typical and the lowest and highest
deviation from it over the 19 cases. M1 is two 1.5/1 µm units, M2 is 2K units, and a replica device of
m units at 10 µA runs at ρ = 2/m of M1's inversion coefficient (s = 1/2). Run of the final circuit on the
schematic, scratch folder ``build/scan``.

.. list-table::
   :header-rows: 1

   * - K
     - R_S units
     - Replica units
     - gm·R_S at typical
     - Lowest (%)
     - Highest (%)
     - Largest |V(A) − V(B)| (mV)
   * - 6
     - 9
     - 4
     - 0.9351
     - −0.45
     - +1.07
     - 1.6
   * - 6
     - 9
     - 6
     - 1.0672
     - −1.35
     - +2.76
     - 1.6
   * - 8
     - 9
     - 5
     - 1.1258
     - −0.66
     - +1.39
     - 4.2
   * - 8
     - 10
     - 4
     - 1.0388
     - −0.50
     - +0.78
     - 1.6
   * - 8
     - 10
     - 5
     - 1.1187
     - −0.61
     - +1.53
     - 1.6
   * - 8
     - 10
     - 6
     - 1.1856
     - −1.05
     - +2.29
     - 1.6
   * - 8
     - 11
     - 5
     - 1.1123
     - −0.57
     - +1.56
     - 1.2

The other rows of the scan (K = 6 with 10 and 11 units, K = 8 with 9 and 11 units for four and six replica
units) follow the same pattern. Fewer replica units flatten the product and lower it; K = 6 lowers it further.
With the replica at M1's density (one unit, ρ = 1), the first cut's scan gave −10.4% at slow, 125 °C with
the OTA out of regulation and −7.9% at ss, 1.32 V, 125 °C with it regulating.

Choice
------

- K = 8, M1 two units, M2 sixteen units, each its own instance.
- R_S: ten rppd units of 2 µm by 5 µm in series, 6.81 kΩ at typical, which sets 20.0 µA.
- Replica device: five units in parallel at 10 µA, ρ = 1/5, inside the −0.6 to +1.5% row of the scan.
- R: eleven units of the same rppd, so gm·R = 1.1 gm·R_S lands at 1.23 at typical. R_t = R/22 is two units in
  parallel, and ΔV = I_t·R_t is 6.9 mV at typical, a ninth of the replica's effective overdrive.
- MP1 and MP2: four 10/2 µm fingers each, so that they carry 36 µA at V_SG = 0.57 V when slow and hot and
  VP stays 0.25 V above the OTA's floor. A single 40 µm finger carries less than a 20 µm one in the kit's
  model, so wide devices are always fingers of at most 10 µm.

Prediction against the bench
----------------------------

The table sets the EKV expression (with R/R_S = 1.1, s = 1/2, ρ = 1/5, and n and IC from the tables and the
first cut's currents) against the ``gmr`` bench (client figure, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - IC of M1
     - n
     - Predicted gm·R
     - Simulated gm·R
   * - typ, 27 °C
     - 10.9
     - 1.129
     - 1.257
     - 1.2305
   * - slow, −40 °C
     - 9.2
     - 1.207
     - 1.162
     - 1.2418
   * - slow, 125 °C
     - 18.2
     - 1.148
     - 1.280
     - 1.2432

The expression runs 2% above the bench at typical and moves by −8% and +2% at the slow ends, where the
bench moves by under 1%. Its n comes from the highest gm/ID of one device, which at −40 °C overstates the
slope factor at moderate inversion, and it leaves out mobility reduction and M2's drain voltage. The scan,
not the expression, chose ρ.

Mismatch of gm·R
----------------

The ``mismatch`` bench (30 samples at typical) gives σ(gm·R)/gm·R = 1.7% in the CI run (extracted core, OTA,
start-up and bank) and 1.9% on the schematic, against an aim of 1%, printed as a stretch row. The core current follows any offset δV in the loop through
I·R_S = V_GS1 − V_GS2 + δV, with a sensitivity of about 1/(0.5·I·R_S), 1.5% per millivolt at typical, and
gm·R follows the current through the replica's gm at about half that rate. The offset budget by area
(σ(V_T) = 3.9 mV·µm/√(W·L)) adds up to about 2.6 mV, or 2% of gm·R:

- M1, two 1.5/1 µm units: 2.3 mV, the largest term by far.
- M2, sixteen units: 0.8 mV.
- OTA input pair, 20/4 µm a side: 0.6 mV; its load, 10/4 µm, about 0.4 mV referred to the input.
- MP1 against MP2, 40/2 µm each: about 0.4 mV referred to M1.

The client pair's own mismatch moves its gm only at second order. Reaching 1% needs M1's area four times
larger (eight units with K = 8, 64 M2 units), which doubles the core's transistor area and moves the replica
unit; we keep two units and state 1.9% as an error before trim.

Noise
-----

MP1's width was set by the headroom when slow and hot, and then checked with the ``noise`` bench: 9.43 pA/√Hz
at 1 MHz on one output in the CI run (extracted core, OTA, start-up and bank), against 10. VP carries most of it,
because the four-finger MP1 runs at a higher gm/ID than the first cut's 10/2 µm and the core's noise gain is
about 2.2; the first cut measured 7.5 pA/√Hz with MP1 at 10/2 µm. A width between the two was not simulated.
Interpolated from single-device sweeps at ss and 125 °C (0.69 V for two fingers and 0.58 V for four at 33 µA),
three fingers would need about 0.62 V, against the 0.57 V that four need in ``make scan``, so VP would sit
about 50 mV closer to the OTA's floor.
