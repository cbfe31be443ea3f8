# Mirrored rows of a common-centroid pair can't share tracks

The OTA's input pair, drawn as dummy A B tap B A dummy over B A tap A B, and the core's MP1 and MP2 rows, drawn the
same way, stopped `layout/rows.py` with "rows 1 and 2 can't share tracks for ['d1', 'out']" (and for `a` and `b`
in the core) when the upper row was given `shared=True`.

Cause: in a shared channel, where an upper stub of one net comes near a lower stub of another, the other's track
must lie below. A common-centroid pattern puts A over B in one column and B over A in another, so each net must lie
below the other.

Fix: the second row of each pair has its own tracks. A row of cap_cmim also holds one bulk net (the second plate),
so the Miller plates (VP to nz) and the filter plates on A (A to vss) stand in rows of their own.
