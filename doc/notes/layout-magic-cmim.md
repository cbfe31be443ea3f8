# Magic's full DRC on the kit's cap_cmim

`make magic-drc` counted 4 errors on `celgm_bank`, all on its filter capacitor, then one cap_cmim of 50 x 50 um:
"Metal6 maximum width without slots < 30 (Slt.c)" over its TopMetal1 plate, and "MiM cap spacing to unrelated
metal6 < 0.6um (MIM.e)" along the four edges of the MIM. The kit's KLayout deck was clean on the same GDS.

Cause: both come from Magic's rule deck.

- Slt.c: the KLayout deck leaves MIM areas out of the rule, while Magic's skips it on Metal5 only, and Magic's own
  cap generator stops at 30 um a side.
- MIM.e: Magic reads the Vmim array as one contact that reaches 0.36 um (MIM.d) past the outer vias. TopMetal1
  beyond that outline is plain metal6 to Magic, and the rule counts it as unrelated to the MIM even where it is
  the plate itself. The PCell draws TopMetal1 0.42 um past the outer vias, so every size fails.

We checked this on single 22 x 22 um cells in Magic. The PCell's own cell gave 4 MIM.e errors. With its TopMetal1
redrawn 0.36, 0.30 or 0.20 um past the outer vias it was clean. A TopMetal1 lead leaving the MIM gave one MIM.e
error, and a TopVia2 and TopMetal2 lead from the plate gave none.

Fix:

- The schematics split the large capacitors into plates of at most 30 um a side (Xcf1 to Xcf4 of 25 um in the
  bank, Xcc1 to Xcc4 of 22 um in the core), which clears Slt.c.
- `layout/rows.py` redraws each cap_cmim's TopMetal1 to the outer vias plus 0.36 um (`plate()`), so it
  lies inside the MIM. The top plate leaves through a TopVia2 and a 2 um TopMetal2 lead, which comes down past
  the MIM onto a TopMetal1 island 1.64 um (TM1.b) from the plate and on through TopVia1 and Via4 to Via1 to a
  Metal1 pad.
- The cell keeps the PCell's MIM, Metal5 and Vmim, so Magic extracts a cap_cmim of the drawn w and l and netgen
  matches it.

`make magic-drc` now gives 0 errors on all four blocks, and `signoff run signoff/celgm_bank.toml` passes.
