# A smaller VNB filter resistor raised the output noise

The sinks at gm/ID 15 turn the filter resistor's thermal noise into about 2 pA/rtHz at the output, twice what it
gave at gm/ID 8, and `noise` at typical read 9.69 pA/rtHz at 1 MHz (bank share 3.79, VP share 8.92). We halved
the resistor to 1.3 kOhm in a scratch copy of the extracted run, expecting less resistor noise. The output rose to
9.94 pA/rtHz.

Cause: with 2.6 kOhm and 14.8 pF the filter's pole sat at 4 MHz and did nothing at 1 MHz. VP's noise, which the
feed copies into the reference, is the larger part of the output noise, and a smaller resistor only moved the
pole further out. The bank share fell to 3.67 pA/rtHz, but VP's share rose from 8.92 to 9.23 pA/rtHz.

Fix: four 2.6 kOhm units in series (10.4 kOhm) put the pole at 1.0 MHz. The same scratch run gave 7.82 pA/rtHz at
1 MHz (VP share 6.78, bank share 3.89), and the peak of 10.0 pA/rtHz near 1.6 MHz fell to 6.8. The resistor's
own noise is unfiltered below the pole, so the output at 100 kHz rose from 11.19 to 11.63 pA/rtHz.
