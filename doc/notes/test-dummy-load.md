# PMOS diode as the replica's dummy load starved the tail

A diode-connected PMOS (10 um / 2 um) as the dummy load of the replica pair left drain B only 11 mV above the tail
at the slow corner and pulled the tail sink s7 to 0.338 V; in code 9 the operating point was not valid (plain
ngspice fixture of the test block with ideal 20 uA sinks).

Cause: the diode's V_SG at 10 uA and slow-cold leaves no room between vdd and the pair's source.

Fix: the dummy load is vdd through a short PMOS switch (2 um / 0.3 um, 25 mV at 10 uA), which also cuts the pair's
path in power-down.
