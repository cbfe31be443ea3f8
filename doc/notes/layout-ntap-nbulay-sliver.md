# NBL.a at the well taps of the start-up layout

The first `celgm_startup` layout failed the kit's KLayout deck with four NBL.a errors (nBuLay narrower than
1.00 um), all at the edges of the two ntap1 cells in the PMOS row (`signoff run signoff/celgm_startup.toml`).
LVS matched.

Cause: the ntap1 PCell draws its own nBuLay, 0.24 um around its active. The deck also grows nBuLay under any
NWell wider than 3 um, 1 um inside the NWell's edge. The row's NWell ended at the ntap's own outline, so the two
nBuLay shapes overlapped only in part and left slivers under 1 um wide.

Fix: `layout/rows.py` draws each PMOS row's NWell 1 um past the row (`NWELL_MARGIN`). The grown nBuLay then
covers the ntap's own one completely. The next row is kept 1.5 um away (`ROW_GAP`) for NW.c and NBL.e.
