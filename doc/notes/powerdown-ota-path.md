# 16 uA in power-down through the OTA

Moving the core's power-down pull-down of A from vss to the foot (so that MP1's path is cut by the short foot)
raised the power-down supply current of the `top` bench to 16.1 uA at typical and 8.3 uA at the fast corner.

Cause: with the foot off, A floats up, and A is the gate of the OTA's input device and tail. VP is pulled to vdd
in power-down, so current flowed from vdd through the VP pull-up, the OTA's inverting input device and its tail
to vss, and no device in that path was off.

Fix: the OTA's tail has its own short foot, held off by run. The `top` bench (schematic) then gives 0.75 uA at the fast corner,
of which 0.06 uA is the core's and 0.003 uA the OTA's.
