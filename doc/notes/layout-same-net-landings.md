# Dummy stubs broke M1.b and V1.b on one vss track

With the short above fixed, KLayout's DRC still gave 13 M1.b and 4 V1.b errors on the bank, at (0.585, 66.405),
(3.595, 66.405), (42.385, 66.405) and next to them. LVS matched.

Cause: the vss track between the sink units and their cascodes is reached from below by the dummy units'
strips and from above by the dummy cascodes' strips. On the common pitch those strips are only 0.37 um apart in
x, so two vss via pads sat 0.08 um apart on one track, with their vias 0.18 um apart. Metal of one net must keep
the spacing rules too.

Fix: stubs of one net that land on one track less than 0.47 um apart are joined by a Metal1 bar over both pads,
and the second via is left out where the two would break V1.b. The start-up and OTA layouts had no such pair and
their GDS did not change.
