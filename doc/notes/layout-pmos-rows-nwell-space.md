# NW.b between the two PMOS rows of the OTA

The first `celgm_ota` layout had one error in the kit's KLayout deck, NW.b (NWell space or notch, same net,
0.62 um), between the mirror load row and the row of the power-down switch Xmh above it
(`signoff run signoff/celgm_ota.toml --only drc,lvs`). LVS matched.

Cause: rows were spaced by their tracks or by `ROW_GAP` (1.5 um), which was chosen for an NWell facing an NMOS
row. Each PMOS row draws its NWell 1 um past the row, so two PMOS rows need 2.62 um between them. With two
tracks below Xmh's row and one above the load row the gap came to 2.52 um, and the two NWells were 0.52 um apart.

Fix: `layout/rows.py` keeps two neighbouring PMOS rows at least `WELL_GAP` (twice `NWELL_MARGIN` plus
NW.b) apart. Blocks with a single PMOS row, such as `celgm_startup`, are drawn as before.
