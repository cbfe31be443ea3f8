# Shared tracks shorted fd to vc

The first bank layout with shared tracks failed LVS: "27 nets in the layout, 28 in the schematic; unmatched nets
of the layout: net@(2.53,92.315) (10 sg13_lv_nmos gate, 3 sg13_lv_nmos source/drain, 3 sg13_lv_pmos
source/drain); unmatched nets of the schematic: fd (1 sg13_lv_nmos source/drain, 2 sg13_lv_pmos source/drain), vc
(10 sg13_lv_nmos gate, 2 sg13_lv_nmos source/drain, 1 sg13_lv_pmos source/drain)".

Cause: a row given `shared=True` takes one channel of tracks with the row below. The stubs of a net that both
rows have reach into that channel from above and from below, so they overlap in height. The first version ordered
those nets by x alone, which put vc's track above fd's between the power-down row and the PMOS row. Xpf3's drain
stub (fd, down from x = 12.92 um) and Xdc's drain stub (vc, up from x = 13.10 um) then ran over the same height
0.18 um apart, and their via pads merged.

Fix: `build()` orders the nets of both rows so that where an upper stub of one net comes within 0.47 um (a via pad
and M1.b) of a lower stub of another net, the other net's track lies lower. The two stubs then end before they
meet. If no such order exists, `layout/rows.py` stops and names the nets, and the row order has to change.
