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
deviation from it over the 19 cases. M1 is two units and M2 is 2K units, each unit nine 1.5/1 µm replica
devices (three layers in series of three in parallel), and a replica device of m units at 10 µA runs at
ρ = 2/m of M1's inversion coefficient (s = 1/2). The scan copies M1's unit into every M2 unit. Run of the
final core and OTA on the schematic, with the bank's copies of VP at the 10/4 µm finger (two fingers for each
10/2 µm finger of the landed bank), scratch folder ``build/scan``.

.. list-table::
   :header-rows: 1

   * - K
     - R_S units
     - Replica units
     - gm·R_S at typical
     - Lowest (%)
     - Highest (%)
     - Largest |V(A) − V(B)| (mV)
   * - 8
     - 9
     - 4
     - 1.0332
     - −0.38
     - +0.91
     - 3.4
   * - 8
     - 9
     - 5
     - 1.1151
     - −0.66
     - +1.69
     - 3.4
   * - 8
     - 9
     - 6
     - 1.1840
     - −0.89
     - +2.34
     - 3.4
   * - 8
     - 10
     - 4
     - 1.0294
     - −0.31
     - +0.86
     - 1.1
   * - 8
     - 10
     - 5
     - 1.1083
     - −0.52
     - +1.63
     - 1.1
   * - 8
     - 10
     - 6
     - 1.1744
     - −0.75
     - +2.31
     - 1.1
   * - 8
     - 11
     - 4
     - 1.0260
     - −0.30
     - +0.81
     - 0.7
   * - 8
     - 11
     - 5
     - 1.1023
     - −0.51
     - +1.57
     - 0.7
   * - 8
     - 11
     - 6
     - 1.1658
     - −0.70
     - +2.26
     - 0.7

Fewer replica units flatten the product and lower it. The row of the design (ten R_S units, five replica units)
spans −0.52% (typical with high R, and ss with high R when cold) to +1.63% (ff with low R when hot), against
−0.61 to +1.53% for the landed core with two 1.5/1 µm units. Its highest case lies 0.13% past the ±1.5% aim;
ss at 1.32 V when hot reads +1.56%, and every other case is within +1.33%. A scaled 4.5/3 µm unit of the same
area and W/L gave −2.40 to +3.33%, and three 4.5/1 µm devices in series −1.06 to +2.10%
(``doc/notes/core-scaled-unit.md``). With the replica at M1's density (one unit, ρ = 1), the first cut's scan
gave −10.4% at slow, 125 °C with the OTA out of regulation and −7.9% at ss, 1.32 V, 125 °C with it regulating.

Choice
------

- K = 8, M1 two units, M2 sixteen units. A unit is nine 1.5/1 µm devices, three layers in series of three in
  parallel, so it has nine times the replica unit's area at its W/L. Every device is its own instance.
- R_S: ten rppd units of 2 µm by 5 µm in series, 6.81 kΩ at typical, which sets 20.0 µA.
- Replica device: five units in parallel at 10 µA, ρ = 1/5, the −0.5 to +1.6% row of the scan.
- R: eleven units of the same rppd, so gm·R = 1.1 gm·R_S lands at 1.22 at typical. R_t = R/22 is two units in
  parallel, and ΔV = I_t·R_t is 6.9 mV at typical, a ninth of the replica's effective overdrive.
- MP1 and MP2: eight 10/4 µm fingers each, the team's PMOS finger for every copy of VP. They have the W/L of
  the landed four 10/2 µm fingers, so VP sits where it did (0.515 V when slow and hot in the scan), at four
  times the area. A single 40 µm finger carries less than a 20 µm one in the kit's model, so wide devices are
  always fingers of at most 10 µm.
- OTA: the input pair is four 10/8 µm fingers a side, four times the landed pair's area at its W/L, drawn
  common-centroid over two rows. Its tail is three 1.8/1 µm devices in series, 0.2 of M1 in M1's layers, 4 µA.
- Loop: 1.9 pF from VP to B (two 25 µm plates) in series with 65 kΩ (ten 1/25 µm rppd units), and 7.8 pF
  from A to vss (eight 25 µm plates), see Noise below.
- Start-up: the injector is 2/0.5 µm, four times the landed width, because it charges the filter on A after
  power-down. It leaks at most 4.6 nA into A while the core runs (fast corner).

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

The core current follows any offset δV in the loop through I·R_S = V_GS1 − V_GS2 + δV, with a sensitivity of
about 1/(0.5·I·R_S), 1.5% per millivolt at typical, and gm·R follows the current through the replica's gm at
about half that rate. The model's first-order shares at typical scale with one over the square root of each
device's area:

.. list-table::
   :header-rows: 1

   * - Source
     - Landed sizes
     - Share (%)
     - Sizes here
     - Share (%)
   * - M1
     - two 1.5/1 µm units
     - 1.62
     - two nine-device units
     - 0.54
   * - M2
     - sixteen units
     - 0.56
     - sixteen nine-device units
     - 0.19
   * - MP1 against MP2
     - four 10/2 µm fingers
     - 0.47
     - eight 10/4 µm fingers
     - 0.24
   * - OTA input pair
     - two 10/4 µm a side
     - 0.44
     - four 10/8 µm a side
     - 0.22
   * - Bank's sink against its reference
     - 6.8/3 µm
     - 0.72
     - unchanged here
     - 0.72

The core and OTA together come to 0.66%, and with the landed bank to 0.97%. With the bank's sinks at eight times
their area near gm/ID 14 (0.45%) the sum is 0.80%. The ``mismatch`` bench (30 samples at typical, extracted
core, OTA and start-up, schematic bank with its copies of VP at the 10/4 µm finger) gave σ(gm·R)/gm·R = 0.73%
with the first compensation (3.9 pF) and 1.02% with the final one, against 1.7% for the landed design. The
capacitors do not move the operating point, but a changed device list changes the draw. The bank's own
``branch_mismatch`` moved from 1.05 to 1.29% between the two runs, so the difference is the scatter of 30
samples, about 13% of σ. The client pair's own mismatch moves its gm only at second order.

With the bank drawn at its new size (sinks of four 10/4 µm units near gm/ID 15), the CI sign-off run of commit 1eef380
gives σ(gm·R)/gm·R = 0.75% over its 30 samples, and the model gives 0.77% over 1,000 samples at
typical, 27 °C, with the shares M1 0.54%, sink against reference 0.46%, MP1 against MP2 0.24%, M2 0.19% and the
feed 0.13%. The OTA's input pair and load give 0.004% each, because the OTA's offset only sets V(B) − V(A)
(``doc/notes/model-ota-offset.md``). Before that correction the model counted them as offsets at the core's
gates, 0.22% and 0.20%, and read 0.82%. A larger OTA load was tried for that share and left the loop 42.8° at
fast, −40 °C (``doc/notes/ota-load-area.md``), so the load stays one 10/4 µm finger a side.

Replica pair's tail
-------------------

The tester's pair reads its drain A at TESTI = 0.8 V, and its tail must stay above the sink's 0.38 V while drain
A keeps 0.3 V of V_DS. A level diode under the pair's gates left a window of 0.1 V against an NMOS V_GS spread of
0.09 to 0.13 V over the corners, and four attempts failed (``doc/notes/replica-saturation/``). A servo now holds
the tail at seven twelfths of drain A (``doc/notes/replica-tail-servo.md``): a PMOS-input amplifier compares the
tail with a rhigh divider of drain A and drives a shunt on the pair's gate level, so the tail no longer follows the
NMOS threshold. The divider hangs from drain A, which sits at vdd in code 9, so its current adds nothing to I9 and
cancels in I7 − I8 but for 0.1% of it. Drain A's V_DS is then five twelfths of drain A, 0.321 V at the worst
point of the CI run of commit 1eef380, and the servo's own loop in code 7 has 83.5° of phase margin or more. The
servo's shunt sinks what the feed's 1.5 I_core leaves after the string's I_core, and in code 9, where s8 leaves
the string, a load of seven of nd's units takes the string's place, so that the shunt keeps its current and the
loop its margin (``doc/notes/servo-code9-load.md``).

Noise
-----

At 1 MHz the output noise is mostly the channel noise of MP2 and MP1, which reaches VP through the core's noise
gain of about 2.2. MP1 and MP2 keep the landed W/L, and the spectrum of the design lies at 8.1 to 8.3 pA/√Hz
from 100 to 300 kHz. The larger M1, M2 and OTA pair did change the loop, because their capacitance on A and B brought the
core's own loop from VP through MP1, A and M2 to B near the OTA's crossover. VP's noise then rose by 1.7 times
from 150 kHz to 1.5 MHz for any Miller capacitance (``doc/notes/loop-larger-devices.md``). A capacitor from A
to vss takes that peak out, and the Miller capacitor and nulling resistor then set the margin. The Miller
capacitor is kept small, because its current into B while VP follows a supply ramp moves every output
(``doc/notes/startup-supply-ramp.md``):

.. list-table::
   :header-rows: 1

   * - Compensation
     - Phase margin, worst corner (°)
     - Noise at 1 MHz (pA/√Hz)
     - Largest from 0.1 to 10 MHz (pA/√Hz)
   * - 3 pF, 39 kΩ (landed)
     - 30.2
     - 13.1
     - 17.8 at 1.6 MHz
   * - 7.8 pF, 52 kΩ
     - 69 (typical, 125 °C)
     - 11.5
     - 11.9 at 1.6 MHz
   * - 3.9 pF, 78 kΩ, 5.8 pF on A
     - 57.1 (fast, −40 °C)
     - 8.99
     - 9.09 at 0.8 MHz
   * - 1.9 pF, 65 kΩ, 7.8 pF on A
     - 50.4 (fast, −40 °C)
     - 8.89
     - 8.89 at 1.0 MHz

The last row is the design. The last two rows have the core, OTA and start-up extracted, and the others are
schematic runs at typical. The bank's own share is 3.3 pA/√Hz at 1 MHz.
