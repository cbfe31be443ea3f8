Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it at the worst
corners. A second reading of the plan and the specification added DR8 and DR9, a review of the first
cut DR10 to DR13, and a review of the changed plan DR14 to DR18. Measuring the landed design at both
temperature ends of every corner added DR19 to DR24, and a review of the error budget, the macro and the 3.3 V
variant DR25 to DR29. Measuring the error-budget design added DR30 to DR34, a review of the steps that draw
every block, assemble the macro and build the variant DR35 to DR40, and a review of the step that flattens
gm·R over PVT DR41 to DR47. Each finding below was fixed in the plan or in the circuit, or is planned for a later
step where the table says so, and each names the run or test that covers it. A run named here is
a bench of ``signoff/celgm.toml``, run by ``signoff sim`` while designing and by ``signoff run`` in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - DR1
     - The gm·R equations left out M2's body effect, so the first operating point (K = 4, IC near 1.6)
       gave about 1.06 to 1.12 at typical and 1.01 at ss, low R, 125 °C.
     - serious
     - gm·R is taken as g(IC)/n. K = 8 with M1 at IC near 11, chosen from the gm/ID tables and a core
       scan; the sizing note compares the tables' prediction with the simulated value.
     - ``gmr`` at every corner and both temperature ends; ``doc/core_sizing.rst``
   * - DR2
     - Sinks at M1's density run at gm/ID 20 to 27, so 20 µm² a sink gives σ(ΔI/I) of 2.5 to 3.3%.
     - serious
     - The bank has its own LV-cascode reference with sinks at gm/ID near 8 and 20.4 µm² each. The feed
       PMOS is MP1's geometry, and its drain is held near MP1's by the reference.
     - ``mismatch`` (30 samples at typical), ``outputs_typical``
   * - DR3
     - Long, low-threshold devices leak microamps in power-down at ff and 125 °C.
     - serious
     - Every VDD-to-VSS path is cut by a 0.13 µm device in power-down: a foot under M1 and R_S, a
       header and a foot in the OTA, short devices in the start-up's sense and injector paths, a pass
       gate in the bank's feed, short test gates on every sink. The decoder's output gates are NAND/NOR
       pairs held off by run and pd.
     - ``powerdown_current`` at the fast corner; ``top`` prints each block's share
   * - DR4
     - A 10 µA core branch copied 1:2 and a 100 kΩ filter resistor put the output noise near 14 pA/√Hz.
     - serious
     - The core runs at 20 µA a branch copied 1:1, MP1 and MP2 at gm/ID 6, and the VNB filter uses a
       2.6 kΩ resistor with 3.7 pF.
     - ``output_noise`` at typical; ``noise`` prints the shares through VP and from the bank;
       ``rnoise`` checks that rppd gives 4kT/R
   * - DR5
     - The start-up figure could not be measured from the pin (it never reaches 1.08 V at slow), and
       outputs that settle before the supply gives a negative time.
     - serious
     - t0 is taken from the source's ramp (9.0, 10.0 and 8.18 µs). The figure is the last exit of any
       output from ±5% of its final value, less t0, and 0 when settled before t0. PD release is timed the
       same way.
     - ``startup``, ``startup_final`` at every corner; ``top`` prints ``restart_us``; ``tests/test_figures.py``
   * - DR6
     - A PMOS-input OTA cannot drive VP near VDD − V_SG at the fast corner, and a wide input pair on B
       pulls a right-half-plane zero below the crossover.
     - minor
     - NMOS input pair at L = 2 µm (longer than M1) in weak inversion. The loop is compensated by 2 pF
       from VP to B with a 39 kΩ nulling resistor, which cancels the right-half-plane zero of the Miller
       path.
     - ``loop_stability`` at every corner and both temperature ends; ``top`` prints the OTA tail's V_DS
   * - DR7
     - A sink at gm/ID 8 needs 0.33 to 0.38 V, not 0.3 V, and the DAC nodes sit near 0.47 V.
     - minor
     - The sinks hold their current within 0.5% down to 0.31 V (typical) and 0.37 V (fast), and the test
       gates drop at most 35 mV at slow (plain ngspice runs of the bank and the test block on schematic
       fixtures). The ``compliance`` bench of the whole IP later showed slow and hot to be the worst case:
       within 1% down to 0.43 V at slow, 125 °C, while the tail node sits at 0.47 V there.
     - ``outputs_match`` at every corner; ``testi_accuracy`` at 0.5 V; own rows ``output_compliance``
       and ``vcmi_headroom``
   * - DR8
     - A pair device is one replica unit at 10 µA, half of M1, so its gm·R_S is 0.6, not the 1.2 that
       the modulator is sized for. Moving both gates would only hide this.
     - serious
     - The product's resistance is R = 2·R_S. The step resistor is R_t = R/N with N = 20, one rppd unit,
       and the total differential step is ΔV = I_t·R_t. The ``gmr`` bench then reads the pair device's
       gm times R, which equals gm1·R_S.
     - ``gmr`` at every corner; ``tests/test_figures.py`` (gm·R from three currents)
   * - DR9
     - With drain A read at TESTI near 0.65 V and no on-chip gate bias, the replica pair sits in triode,
       worst at the fast corner.
     - serious
     - The pair's gates are biased on chip; since DR22 a servo holds the tail at seven twelfths of drain A
       in place of the level diode. Codes 7 to 9 are read with TESTI at 0.8 V.
     - ``gmr`` (TESTI at 0.8 V) at every corner; own rows ``replica_saturation``, ``replica_tail_headroom``
       and ``servo_stability``
   * - DR10
     - With the replica at M1's density the client read −4.1% at typical, 125 °C, −8.3% at ss, 1.32 V,
       low R, 125 °C, and +4.2% at fast, −40 °C, with the OTA still regulating.
     - serious
     - The replica device is five units at 10 µA, a fifth of M1's inversion coefficient, with K = 8 and
       R = 11 units of R_S's rppd. ``make scan`` holds the designers' scan and the sizing note its table.
     - ``gmr`` (client) at every corner and both temperature ends; ``make crossed``; ``make scan``
   * - DR11
     - When slow and hot the OTA lost the loop: VP at its floor and V(A) − V(B) of 111 mV.
     - serious
     - MP1, MP2 and every copy of VP are four times wider; the OTA has a long input pair and a load near
       MP1's density. V(A) − V(B) is a row of the project (at most 3 mV).
     - ``regulation`` (``gmr.vab_mv``) at every corner and both temperature ends; ``make crossed``
   * - DR12
     - The tester's read was not the modulator's gm·R: drain A at 0.8 V and drain B near VDD left the
       pair unbalanced, 0.6% low at typical and 1.7% low at fast, −40 °C.
     - serious
     - ``gmr.gmr`` is the client's gm·R from ``.ac``, ``gmr.tester`` the tester's read. A follower holds
       drain B at drain A, R_t is two units in parallel (N = 22), and the bank's cascode bias was raised
       so that the reference sink keeps its current between the step string and TESTI.
     - ``tester_error`` (at most 1%) and ``follower_stability`` at every corner and both temperature ends
   * - DR13
     - ``bench/top.sp`` rebuilt the top's wiring to put an ammeter in each block's supply.
     - minor
     - ``top`` instantiates ``celgm``; the block shares come from ``shares``, which gates nothing.
     - ``top`` at every corner; ``shares`` in ``make results``
   * - DR14
     - With M1 at one unit the OTA's input range could not reach V(A) when hot at 1.08 V.
     - serious
     - M1 keeps two units; the OTA's input pair is 20/4 µm a side in weak inversion and its load sits
       within 30 mV of VP, so the diode-side input keeps its V_DS.
     - ``regulation`` at every corner and both temperature ends; ``make crossed``
   * - DR15
     - MP1 at 10/2 µm could not carry the hot current above the OTA's output floor, and a 2/2 µm
       start-up sense would lose to its pull-down.
     - serious
     - MP1 and MP2 are four 10/2 µm fingers each (eight 10/4 µm since DR21); the bank's feed, its cascode bias, the test block's
       feeds and the start-up sense are scaled with them (the sense to 8/2 µm).
     - ``gmr``, ``startup`` at every corner; the start-up block's own row; ``make crossed``
   * - DR16
     - Wider PMOS sources raise the output noise to 8.3 to 8.9 pA/√Hz by hand estimate.
     - minor
     - MP1's width was chosen for headroom and checked with the ``noise`` bench, whose shares are
       printed; the budget is restated in the README.
     - ``output_noise`` at typical
   * - DR17
     - The wider VP copies lower the second pole toward the crossover.
     - minor
     - The Miller capacitance went from 2 to 3 pF (four 22 µm plates), with the 39 kΩ nulling resistor.
     - ``loop_stability`` at every corner and both temperature ends
   * - DR18
     - The replica formula left out n, and the supply budget the test block's 40 µA gate bias.
     - minor
     - The sizing note writes the formula with n, and the budget is 270 µA.
     - ``gmr_typical``, ``supply_current``; the model's agreement row is still to come
   * - DR19
     - At ss, 1.08 V, 125 °C with low R the DAC's 8/1 µm diode put ``dac_i`` and ``dac_q`` at 0.362 V, under the
       bank's 0.434 V compliance, so ``outputs_match`` read 1.89% and ``testi_accuracy`` 3.80%. The rows were
       held at each corner's own temperature and missed it.
     - serious
     - The lock holds ``outputs_match``, ``startup``, ``startup_final`` and ``testi_accuracy`` at both
       temperature ends. The sinks are four 10/4 µm units each (gm/ID near 15, 7.8 times the area), the
       cascode bias was retuned and the pin switches were made 20/0.13 µm NMOS with 16/0.3 µm PMOS, so every
       output's compliance lies at least 20 mV under its next stage's pin voltage. The NMOS later went to
       10/0.13 µm for power-down current (DR30).
     - ``compliance_margin``, ``output_compliance``, ``outputs_match`` and ``testi_accuracy`` at every corner
       and both temperature ends; ``make crossed``
   * - DR20
     - ``startup`` read 1.89 µs at ff, 1.32 V, −40 °C, with every output about 5% low while the supply ramped.
     - minor
     - The ramp, not compliance, held the outputs low: the Miller capacitor pushed current into B while VP
       followed the supply (``doc/notes/startup-supply-ramp.md``). The Miller capacitor was halved to
       1.9 pF and a 7.8 pF capacitor on A carries the loop's phase instead.
     - ``startup`` at every corner and both temperature ends
   * - DR21
     - σ(gm·R)/gm·R was 1.67% over 30 samples (model 1.94%), so three sigma exceeded the PVT spread.
     - serious
     - M1 and M2 units of nine replica devices (three in series of three in parallel), MP1 and MP2 of eight
       10/4 µm fingers, the OTA pair of four 10/8 µm fingers a side and sinks at 7.8 times their area. The
       core scan keeps gm·R within −0.5 and +1.6% over its 19 cases (``doc/core_sizing.rst``).
     - ``gmr_mismatch`` (30 samples, binding at 1%), ``model`` (1,000 samples), ``make scan``
   * - DR22
     - The test block drew 64 µA of the IP's 133 µA in normal operation.
     - minor
     - The gate-bias feed (a local mirror on one always-on VP finger), the replica pair, the step string, the
       servo and the follower run in codes 7 to 9 only, through the decoder's ``active`` pair. While idle,
       vgt is held at vdd and the replica pair holds the tail, so the sinks s7 and s8 stay saturated, because
       letting them collapse moved every output by up to 3.6% through the bank's shared gate lines
       (``doc/notes/test-wake-ramp.md``); they keep 40 µA of the saving. The tester waits out the settling on
       entering code 7.
     - ``supply_current``, ``pin_shift``, ``gmr`` (``testi_settle_us``), ``shares``
   * - DR23
     - The noise spectrum of ``tail_i1`` peaked at 10.3 pA/√Hz near 2 MHz, inside the modulator's band, and
       read 11.1 pA/√Hz at 100 kHz.
     - minor
     - The larger core devices lower the flicker share, and the capacitor on A takes out the peak that the
       core's inner loop made near the OTA's crossover; the bank's filter is 10.4 kΩ with its pole near 1 MHz.
     - ``noise_band`` (largest noise from 0.1 to 10 MHz) and ``output_noise`` at typical
   * - DR24
     - The benches simulate Yosys's netlist of the decoder, not the flow's routed one, and the flow's five input
       slew violations are read by no row.
     - minor
     - ``make`` runs the flow, and the benches simulate its final netlist converted with the kit's port order and
       checked against its DEF. The flow's 1.2 ns input transition (20 to 80%) is the benches' 2 ns edge, inside
       the Liberty's 2.5 ns, and its slew, capacitance and fanout violations are the row ``logic_drv``, held at 0.
     - ``flow`` (``logic_drv``, slack and route rows), ``logic``, every whole-IP bench
   * - DR25
     - Wider sinks at gm/ID 11 would still leave the DAC outputs out of compliance when slow and hot.
     - serious
     - As DR19: sinks near gm/ID 15 and pin switches with less drop, sized from one-stack and whole-IP runs of
       our own (``doc/notes/bank-low-compliance.md``).
     - ``compliance_margin`` at every corner and both temperature ends
   * - DR26
     - The σ(gm·R) budget counted the sinks' area twice, and a true σ of 1.1% passes a 30-sample row only about a
       quarter of the time.
     - serious
     - The sizes above aim at 0.8% by the model's shares, and the model's 1,000 samples are printed beside the
       30 transistor samples. The design reads 0.775% over 300 transistor samples, but the row's own 30 read
       1.042% once a layout change gave the core a new draw (``doc/notes/mismatch-draw.md``), so the margin is
       planned with M1 at three units.
     - ``gmr_mismatch`` (listed in ``signoff/pending``), ``model`` (``gmr_sigma_pct``)
   * - DR27
     - In the 3.3 V variant, level shifters with ``vddl`` absent settle at random and could tie the outputs
       together through TESTI.
     - serious
     - Planned for the variant: a ``vddl``-good detector holds every shifter on its safe side.
     - not built yet; the variant is listed in ``signoff/pending``
   * - DR28
     - ``make results`` needed 22 CPU-minutes, and the plan's changes would have pushed CI past its budget.
     - serious
     - The whole-IP transients took a 10 ns largest step, so they ran about 6,000 steps whatever the
       circuit did. They now take at most 100 ns with the settling times interpolated, which ran about four
       times faster and gave the same figures to the fifth digit. The model's block runs and its ``gmr`` deck
       run side by side, and ``make results`` builds in parallel and starts the flow first. The mismatch bench
       stays on ``.op`` and ``.ac``, and ``gmr`` shows that the ``.ac`` gm and the transient step agree.
       With every analog block extracted the main job takes 2 min 21 s again, because the test block's coupling
       capacitors triple the matrix factor time of each whole-IP deck; it is listed in ``signoff/pending``
       (``results_time``, ``doc/notes/results-time-extracted-test.md``). CI took 8 min 23 s and 9 min 29 s
       in the clean-clone runs of ae4e8f4 and ba25d25.
     - ``gm_agreement``; ``make results`` and ``.ci/run`` timed from a clean clone (README)
   * - DR29
     - The lv loads table would leave the 3.3 V variant's tails out of compliance.
     - minor
     - Planned for the variant: its own loads table with the driver's common mode at 1.2 V or more.
     - not built yet; the variant is listed in ``signoff/pending``
   * - DR30
     - The whole IP has no DC operating point at −40 °C: ``.op`` with its loads ends in NaN at five of eight
       points, because nodes of the idle test block are held by leakage alone.
     - serious
     - Every node between a power-down cut and an off device is tied to the rail on the far side of the cut, in
       the core, OTA, start-up, bank and test block, and s1 to s6 go to vss with pin switches of half the width
       (``doc/notes/powerdown-dc-paths.md``). A and B go to vdd and not to vss, which slowed the restart to
       1.8 µs. The ``op`` bench solves the whole IP with its loads in code 0,
       power-down and code 7 with no nodeset or shunt, and fails if any mode falls back to ngspice's transient
       operating point. ngspice reaches each mode by its default gmin stepping, not by Newton alone.
     - ``op`` (``dc_operating_point``) at every corner and both temperature ends; ``make crossed``
   * - DR31
     - The idle test block draws 40 µA, because s7 and s8 are held sinking from vdd.
     - minor
     - None forced. Keeping s7 and s8 saturated keeps the replica pair's tail on the clients' gate lines, and
       the datasheet states their current in code 0. The followers that held them are gone: the test block's
       gate line now sits at vdd while idle and the pair carries the tail (``doc/notes/test-wake-ramp.md``).
     - ``top`` (supply current), ``shares``
   * - DR32
     - The larger core devices left the OTA loop 5.5° over its limit at fast, −40 °C, before mismatch and the
       blocks not yet drawn.
     - minor
     - The project's row ``loop_mismatch`` holds each of 30 mismatch samples at fast, −40 °C to 45° on a deck of the
       extracted core, OTA, start-up and bank, which reads within 0.01° of ``loop`` without mismatch. The
       lowest sample gave 48.6° (``doc/datasheet.rst``). Planned with the macro: ``loop`` on the extracted macro.
     - ``loop_mismatch``; the macro's run is listed in ``signoff/pending`` (``loop_macro``)
   * - DR33
     - The drawn blocks' own rows read DC figures, which a capacitance-only extraction can't move.
     - minor
     - Each block's first row now reads a figure that its drawn capacitance moves: the core's loop margin with a
       lag-free stand-in for the OTA, the OTA's phase margin into the Miller capacitor, the injector's turn-off
       once VP settles and the sinks' settling after release. Extracted against schematic at typical they read
       65.5° and 65.6°, 67.6° and 68.6°, 13.6 ns and 10.4 ns, 0.651 µs and 0.641 µs. The two loop rows hold
       each block alone to 45°, a condition that the whole loop needs but that does not budget it
       (``doc/notes/block-loop-stand-in.md``). The blocks drawn in the same step got such rows from the start:
       the servo's and the follower's loop margins, and the test block's wake time into code 7.
     - ``core_loop``, ``ota_unity``, ``startup_turnoff``, ``bank_restart``, ``servo``, ``follow`` and
       ``test_block`` in the blocks' own configurations
   * - DR34
     - Two crossed runs stop on a time step too small at the client load's floating tail node.
     - minor
     - The loads keep the modulator's own DC path, the pair to drains held at their common mode. Each stop came
       while ``tail_i1`` sat on its pin with its sink connected, and a 1 GΩ path on the tail removed one stop
       and not the other, so the cause was the time step and not a floating node. The client's 200 fF of wire
       now sits on its source node, which had only device charge (``doc/notes/crossed-time-step.md``), and
       every crossed run completes.
     - ``make crossed``
   * - DR35
     - The flow's 50 port buffers would take the power-down current to about 2.5 µA at fast, 125 °C.
     - serious
     - The flow leaves the ports unbuffered, and two copies of ``run`` and placement without timing drive remove
       the five buffers that repair still added (``doc/notes/decoder-routed-buffers.md``). ``top`` prints the
       decoder's share through a copy of it, held by the row ``decoder_powerdown`` at 0.4 µA.
     - ``top`` (``powerdown_current``, ``decoder_powerdown``), ``shares``
   * - DR36
     - The kit's level shifter can't be held safe while ``vddl`` is absent in the 3.3 V variant.
     - serious
     - Planned for the variant: a cross-coupled shifter of our own whose latch node the ``vddl``-good hold
       reaches.
     - not built yet; the variant is listed in ``signoff/pending``
   * - DR37
     - CI would take 30 minutes once the loop's samples, the macro and the variant are in.
     - serious
     - The loop's samples run on a deck of the core, OTA, start-up and bank, 0.8 CPU-minutes for 30 against 5.2
       on the whole IP. Planned: the variant keeps celgm's corners.
     - ``.ci/run`` timed from a clean clone after each step (README)
   * - DR38
     - Magic's LEF gives the supplies no use.
     - minor
     - Planned for the macro: the assembly sets each label's port use and class, and a test reads the LEF.
     - not built yet; listed in ``signoff/pending`` (``macro``)
   * - DR39
     - The flow's pins lie on all four sides of the decoder.
     - minor
     - The flow places the 45 signal pins on the decoder's west edge, in the order of the blocks that they feed,
       and the build fails if a pin is off that edge or out of order.
     - ``make decode``; the macro's DRC and LVS once it is assembled
   * - DR40
     - The planted layout faults stop applying once the layout script is split into one file a block.
     - minor
     - Both patches were regenerated in the change that split the script into ``layout/rows.py`` and one file a
       block. ``dummy_drain`` now patches the rows module and ``rs_unit_short`` the core's file. The split itself
       left the four drawn blocks' GDS unchanged, which KLayout's layout comparison confirmed shape for shape.
     - the bank's and ``celgm``'s fault items
   * - DR41 to DR45
     - Flattening gm·R over PVT: M1 must move to about three times the client's density by its unit count,
       a lower core current fails the noise rows, whole R_S units can't set 20 µA with three M1 units, a ±1%
       row would have no margin, and the OTA's tail follows M1's width.
     - serious (DR45 minor)
     - Planned for the step that flattens gm·R: a rescan over M1's units, K and R_S, an own row at ±1.5%,
       and the OTA's tail chosen for both the regulation row and the loop.
     - not built yet; listed in ``signoff/pending`` (``gmr_flat``)
   * - DR46
     - The model's OTA mismatch shares were about 50 times too large, because it counted the OTA's offset as an
       offset at the core's gates.
     - minor
     - The model takes the OTA's offset as a drain difference, through the slope that the core fixture
       measures with ±5 mV at the OTA's input (``doc/notes/model-ota-offset.md``).
     - ``model`` (``drain_slope_pct_per_mv``, ``gmr_sigma_pct``); ``tests/test_model.py``
   * - DR47
     - The tester's read is judged at corners only, never under mismatch.
     - minor
     - Planned for the step that flattens gm·R: the model states σ of the read against a client, checked once
       against a few mismatch samples of ``gmr``.
     - not built yet; listed in ``signoff/pending`` (``gmr_flat``)
   * - DR48
     - In code 9 the tail servo had 39.4° at slow, −40 °C, and 7 of 30 mismatch samples had no margin.
     - serious
     - The code-9 load is seven of nd's units, so the shunt keeps its code-7 current.
     - ``servo_code9``, ``servo_code9_mismatch``
   * - DR49
     - Documents claimed more than their runs held: the outputs' move on waking, the decoder's power-down share,
       the tester's error and the rows' source.
     - minor
     - Each names its conditions; the source is read from the run.
     - ``tests/test_datasheet.py``
