# Jumper shorted k1 to vss through a substrate tap

After the start-up layout was folded into three rows, KLayout's DRC was clean but LVS failed: "11 nets in the
layout, 12 in the schematic; port vss also has 2 sg13_lv_nmos source/drain". Magic's own extraction of the GDS
showed Xmk1 and Xmk2 with vss where k1 belongs.

Cause: the vertical Metal1 jumper that joins k1's two tracks was placed right of what the code took for the
rows' outlines, but the row boxes were stored as (left, bottom, top, right) while the code read them as
(x0, y0, x1, y1). The jumper ran over the right-hand ptap1 of the bottom row. Metal1 that overlaps is one shape,
so DRC had nothing to report.

Fix: every box in the jumpers' obstacle list is (x0, y0, x1, y1). A short of this kind is seen only by LVS, so
each layout change is checked with `signoff run --only drc,lvs`, not with DRC alone.
