# The OTA held VP low at a second operating point

With MP1 and MP2 widened to four 10/2 um fingers, `make scan` found the core at 170 to 370 uA in 8 of 19 cases, with
V(B) 0.2 V above V(A) and VP near 0.2 V.

Cause: the OTA's tail is mirrored from A, so a large core current gives a large tail. The 2/2 um mirror load could
not carry half of it, both input devices went into triode with their drains at the tail node, and the output stayed
low while B was above A. The first cut's 10/2 um MP1 limited the core current enough to hide this.

Fix: the load became 10/4 um, near MP1's current density. The scan with the operating point started at VP = 0.2 V
finds only the regulated point; a 6 um load still fell into the second point. The same density also puts the diode
node within 30 mV of VP, which keeps the systematic offset under 2 mV.
