celgm tester procedure
======================

The tester reads celgm's gm·R at the TESTI pad as a ratio of three currents. Code 9 sends the test reference
current I_t to TESTI. Codes 7 and 8 send drain A of the replica pair while the step string applies the
differential input ΔV = I_t·R_t with one sign and then the other, so drain A's current moves by gm·ΔV between the
two codes. R_t is made of the same rppd unit as the product's resistance R, with R = 22·R_t, so

   gm·R = 22·(I7 − I8)/I9

and neither the absolute resistance nor the absolute current has to be known. The same pad reads each of the six
outputs in codes 1 to 6.

The figures here come from the CI sign-off run of commit d4dcb2e on a clean clone, with every analog block
extracted (capacitance only) and the decoder's kit cells from their SPICE netlists. The drift over temperature and supply that the limits allow for comes from the model.

Set-up
------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.20 V
     - any value from 1.08 to 1.32 V serves; the limits below are for 1.20 V
   * - Temperature
     - 27 °C
     - the limits below are for 27 °C
   * - ``pd``
     - low
     -
   * - TESTI, codes 7 to 9
     - held at 0.8 V
     - through at most 1 kΩ and 20 pF, as in the benches
   * - TESTI, codes 1 to 6
     - held at 0.5 to 0.8 V
     -
   * - Outputs not selected
     - on their loads, or held at 0.5 to 0.8 V
     - each output must stay above its compliance (datasheet)

Sequence
--------

1. Ramp the supply and wait 20 µs. Every output settles within 2 µs of the supply passing 1.08 V in the ``top``
   bench, at every corner.
2. For each code in the order 7, 8, 9 and then 1 to 6: set TSEL, wait, and average TESTI's current over at
   least 2 µs. The wait is 10 µs after entering code 7, because the test block wakes there and its servo brings
   the replica pair's tail to its level over a few microseconds, and 2 µs after every other change of code. In
   the ``gmr`` bench TESTI's current settles within 0.01% of its final value in 6.4 µs or less after
   each change of code (code 7 sets the figure, at fast, −40 °C), at every corner and temperature end.
3. Compute gm·R = 22·(I7 − I8)/I9 and compare it and each current with the limits below.
4. Assert PD and read the supply current after 20 µs.

I7 − I8 is about a tenth of I7 (1.11 µA of 11.1 µA at typical), so a current error that differs between codes 7 and 8 counts ten
times in gm·R. An error of 1 nA in I7 alone moves gm·R by about 0.09%. I7 and I8 must therefore be read on the
same range, and the meter's resolution should be 0.1 nA or better.

Error of the measurement
------------------------

The tester's reading differs from the gm·R that the modulator sees, the client's gm on ``tail_i1`` times R, because
the replica pair is not the client pair: its tail comes from the test reference sink, its drains sit at TESTI and at
drain A's follower rather than at the client's common mode, and ΔV is a finite step. The ``gmr`` bench computes both
figures in the same run at every corner:

.. include:: tester_error.rst

The own row ``tester_error`` holds this error within ±1% at every corner and temperature end.

This is the systematic error at the corners alone. It holds neither the device noise of the reading nor
mismatch. ngspice's transient is noiseless, and a single reading averaged over 2 µs still scatters by a part of
the tabled error, which has not been estimated. Mismatch between the replica pair and the client is not yet in
the model or a row (``signoff/pending``), and in 8 mismatch samples of the ``gmr`` deck at typical the tester read
−1.12 to +0.80% from each sample's own client (``signoff sim``, commit dd7d35f).

Limits
------

A part must meet these at 27 °C and 1.20 V. The gm·R limits are ±6% of the typical 1.2252, narrowed by the part's
own drift over temperature and supply and by the tester's error in the table above, and by nothing else. The drift
is taken from the model's records at the three corners. A part inside the limits stays within ±6% at every
temperature and supply only as far as the reading's noise and the pair's mismatch against the client allow.

.. include:: tester_limits.rst

A part outside a limit is rejected. The limits on the output currents include the process corners at 27 °C and
four standard deviations of mismatch; they screen for gross faults, and the specification's own accuracy rows are
met by design, not by this test.
