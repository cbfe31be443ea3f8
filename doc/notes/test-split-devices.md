# Capacitors and resistors of the test block split for the layout

Three kinds of device in `spice/celgm_test.spice` could not be drawn as they were:

- The 36 um plates Xstayc and Xtargetc (2 pF each) are over Magic's 30 um limit (Slt.c,
  `layout-magic-cmim.md`). Each is now four 18 um plates in parallel. Their area is the same and their perimeter
  doubles, which adds 0.3% (5.8 fF) of the kit's edge term.
- The 150 um rhigh units Xstayr1, Xstayr2 and Xdelayr would make a row 150 um tall, or 450 um long lying down.
  Each is now four 37.5 um units in series, which stand upright in the row of the divider's 35 um units. The
  three new joints of each add 960 Ohm of contact resistance to its 486 kOhm, 0.2%.
- The WIRE section (18 capacitors, 60 fF) is gone; the extraction gives the wiring.

`bench/test_block.sp` measures the two delays that these devices set, at half the supply: `late` after `keep` on
waking, and `keep` after `active` on idling. Schematic runs before and after the change:

| Corner | late_us before | late_us after | linger_us before | linger_us after |
|---|---|---|---|---|
| typ | 0.369 | 0.369 | 1.267 | 1.273 |
| slow | 0.351 | 0.350 | 1.265 | 1.270 |
| fast | 0.335 | 0.336 | 1.120 | 1.126 |

Both stay within 0.5%, inside the 0.3 to 0.6 us and the 1.3 us that the subcircuit's comments give.
