# M5.f between the bank's filter plates

The first bank layout with four 25 um plates, two in each row, had 4 errors in Magic's full DRC, "Metal5 > 10.0um
with runlength > 10.0um spacing to unrelated m5 < 0.6 (M5.f)", between the two plates of each row
(`scripts/magic_drc.sh` on a scratch GDS, before `signoff run`).

Cause: a row places its cells 0.5 um apart (`DEVICE_GAP`), measured at the cell outline, which for a cap_cmim is
its Metal5 bottom plate, 26.2 um wide. Metal5 wider than 10 um needs 0.6 um to other Metal5 along a run of more
than 10 um. Magic's rule does not look at nets, so plates that are all on vss still count as unrelated.

Fix: the cells of a cap_cmim row are placed `PLATE_GAP` (Mn_f, 0.6 um) apart. Magic and the KLayout deck are
both clean on the bank and on the core, whose four 22 um plates share one row.
