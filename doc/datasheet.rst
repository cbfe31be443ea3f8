celgm datasheet
===============

celgm biases the continuous-time ΔΣ modulator of an optical-link receiver. It holds the product of a
replica transconductor's gm and an on-chip rppd resistance R at 1.23, so that the modulator's gm-C
integrators keep their time constants as R·C, and it sinks six 20 µA currents for the transconductor tails
and the DAC references. It is built in IHP SG13G2 with sg13_lv devices and runs from one supply of 1.08 to
1.32 V between -40 and 125 °C.

A beta multiplier (M1, M2 = 8·M1 on R_S) with an NMOS-input OTA sets the current. The replica device runs at a
fifth of M1's inversion coefficient, which keeps its gm·R flat from weak to strong inversion. A bank of
low-voltage cascode sinks copies the current to the outputs, and a test block lets a tester read gm·R as a
ratio of three currents at one pad (see the tester procedure in ``doc/tester.rst``).

Unless a table says otherwise, every figure below comes from {RUN}. The core, OTA, start-up and bank are
simulated from their extracted layouts (capacitance only), and the test block, the follower of drain B and the
decoder's kit cells from their schematics. Figures marked *model* come from the Python model in ``model/``,
whose parameters are fitted to block runs at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``pd``
     - input
     - power-down, active high; every current stops and every test gate opens
   * - ``tsel3`` to ``tsel0``
     - input
     - test select, code 0 is normal operation
   * - ``testi``
     - analog
     - test pad; the selected branch sinks from it, held by the tester at 0.5 to 0.8 V
   * - ``tail_i1``, ``tail_i2``, ``tail_q1``, ``tail_q2``
     - sink
     - 20 µA tails of the I and Q transconductors of integrators 1 and 2
   * - ``dac_i``, ``dac_q``
     - sink
     - 20 µA references of the I and Q DACs

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - TSEL
     - TESTI carries
     - Other outputs
   * - 0, 10 to 15
     - nothing
     - all on their pins
   * - 1 to 6
     - ``tail_i1``, ``tail_i2``, ``tail_q1``, ``tail_q2``, ``dac_i`` or ``dac_q``, taken off its pin
     - on their pins
   * - 7
     - replica drain A, input step +ΔV
     - on their pins; drain B follows drain A
   * - 8
     - replica drain A, input step −ΔV
     - on their pins; drain B follows drain A
   * - 9
     - the test reference current I_t
     - on their pins

PD overrides TSEL. The decoder is combinational, so a new code takes effect within its gate delays, and the
analog settling at TESTI is given in the tester procedure.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - Supply
     - 1.08 to 1.32 V
     - ramped in 10 µs or slower in the benches
   * - Temperature
     - -40 to 125 °C
     -
   * - Tail output pins
     - {TAIL_RANGE}
     - the compliance table below gives the lowest pin voltage of each output
   * - Modulator input common mode ``vcmi``
     - {VCMI_RANGE}
     - the lowest is each corner's tail compliance plus the client pair's V_GS
   * - DAC output pins
     - {DAC_RANGE}
     - loaded by the DAC's diode-connected PMOS reference
   * - TESTI
     - 0.5 to 0.8 V
     - 0.8 V for codes 7 to 9
   * - Load of each output
     - the next stage and 200 fF of wire
     - as in the benches

Characteristics
---------------

{CHARACTERISTICS}

.. include:: datasheet_tables.rst

Errors before trim
------------------

{ERRORS}

Output compliance
-----------------

{COMPLIANCE}

Model
-----

{MODEL}

Plots
-----

.. figure:: gmr_temperature.png

   gm·R of the client against temperature at the three corners: model lines from the block runs of the
   ``model`` bench, transistor points from the ``gmr`` bench.

.. figure:: startup.png

   Start-up from the supply ramp, power-down from 31 to 50 µs and the restart, typical corner (``top`` bench).

.. figure:: noise_spectrum.png

   Current noise of ``tail_i1`` on its client, typical corner (``noise`` bench).

.. figure:: mismatch_histogram.png

   gm·R under mismatch at the typical corner: the 30 samples of the ``mismatch`` bench and 1,000 samples of the
   model.

.. figure:: layout_core.png

   Layout of the core (153.6 × 73.9 µm), from ``make layout-png``.

Not met and not done
--------------------

{OPEN}
