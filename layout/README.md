# Layout

Each drawn block is built from the kit's PCells at the sizes in its SPICE subcircuit, so a size changed in
`spice/` reaches the GDS with `make layout` and no edit here. `scripts/pcells.py` runs once a block in KLayout
(`klayout -zz`) and writes every distinct device of the subcircuit, plus a 1 um ptap1 and ntap1, as a flat cell
named by its sizes (`pmos_w8_l2`, `nmos_w0p15_l10`, `rppd_w2_l5`, `pmos_w12_l2_ng3`, `cmim_w25_l25`) to
`build/gds/devices/celgm_BLOCK.gds`. `layout/draw.py BLOCK` reads those cells with gdstk, places them in rows,
wires them in Metal1 and Metal2 and writes `build/gds/celgm_BLOCK.gds`. Layers come from the kit's `sg13g2.lyp`
and wire sizes from the PCell library's rule table. Every shape is a rectangle.

| Target | Does |
|---|---|
| `make layout` | device cells and GDS of every block in `LAYOUT_BLOCKS` |
| `make magic-drc` | Magic's full DRC on each block's GDS, with the count per block (`scripts/magic_drc.sh`); fails on any error |
| `make layout-png` | `doc/layout_BLOCK.png` from the GDS (`scripts/layout_png.py`), committed |
| `signoff run signoff/celgm_BLOCK.toml` | the kit's KLayout DRC, LVS against the schematic, extraction and the block's row |

## Drawing a block

A block is a file `layout/BLOCK.py` with one function, `draw(block)`, of the `Block` object in `layout/rows.py`,
which every block shares. It names its rows from the bottom up, each as
the SPICE instance names left to right, with `tap` where the row's substrate or well tap goes and `dummy` where a
dummy device goes:

```python
def draw(block):
    block.row(["tap", "Xmk3", "Xmkc", "Xmk2", "tap"], gates="up")
    block.row(["tap", "Xmclr", "Xmk1", "tap"])
    block.row(["tap", "Xms", "Xmsc", "Xmi", "Xmic", "tap"])
```

Then the block is added to `LAYOUT_BLOCKS` in the Makefile, and `signoff/celgm_startup.toml` is copied for its own
configuration. Every device of the subcircuit must be placed exactly once, and the script stops otherwise. Nets,
ports and labels need no work in the function:

- A row holds one kind: NMOS, rppd and rhigh on the substrate, PMOS, or cap_cmim. Its bulk net (the last net of each
  device) must be one net, which its taps carry. PMOS rows get an NWell that reaches 1 um past the row.
- A MOS has its gate contact on one side of the row (`gates="down"` by default, `"up"` for PMOS rows) and its
  source and drain strips leave on the other. Fingers (`ng`) alternate source and drain from the left.
- A `dummy` is a copy of the nearest MOS of its row with every terminal on the bulk net. LVS drops it as a
  shorted device.
- A resistor (rppd or rhigh) stands upright with its first net on the gate side. `flip` names resistors that are turned end for end,
  so that a series chain can alternate and each net between two units lands on one side. In a row given
  `lying=True` the resistors run along the row with both ends away from the gate side.
- Every net gets one Metal2 track on each side of each row where it has a terminal, and each terminal a straight
  Metal1 stub to that track. Tracks of one net on different sides are joined by a Metal1 jumper beside the rows.
  A row given `shared=True` takes one set of tracks with the row below for the nets that both have on their
  facing sides.
- Every port of the subcircuit is labelled on Metal2 (text and pin) at the block's left edge, where the parent
  connects.

Things the function must still take care of:

- Taps close enough for latch-up: any N+ or P+ active within 20 um of its tap (LU.a, LU.b). Long rows need `tap`
  entries in between, or rows of taps as in the bank.
- Matched devices are drawn as separate SPICE instances (as `Xm2_1` to `Xm2_16`), and their order in the row is the
  matching pattern. The script does not interdigitate by itself.

## Capacitors

A cap_cmim row has no taps or dummies, and its cells stand 0.6 um apart because the Metal5 bottom plates are wide
metal (M5.f). The PCell's TopMetal1 is redrawn to the outer Vmim vias plus 0.36 um, inside the MIM, because
Magic counts any TopMetal1 beyond that outline as metal unrelated to the MIM (MIM.e,
`doc/notes/layout-magic-cmim.md`). Each capacitor gets two Metal1 pads beyond its upper edge, or its lower edge in
a row with `gates="up"`:

- the top plate through a TopVia2 and a 2 um TopMetal2 lead, then TopVia2 onto a TopMetal1 island 1.64 um from
  the plate, TopVia1 and Via4 to Via1;
- the bottom plate through a Metal5 tab and Via4 to Via1, 3 um to the right of the top plate's lead.

Two facing rows of capacitors are kept 2 um apart (TM2.b). Plates must be at most 30 um a side, or Magic reports
Slt.c on the TopMetal1. LVS still sees a cap_cmim of the drawn w and l, top plate first.

## Blocks

| Block | Rows, bottom up |
|---|---|
| `celgm_startup` | the weak pull-down chain, Xmk1 and the clear switch, the sense and injector PMOS with the sense cut's tie |
| `celgm_ota` | power-down cut and the tail's three series devices, the input pair common-centroid over two rows (dummy A B, B A dummy, then dummy B A, A B dummy), mirror load, the power-down switch with its five ties |
| `celgm_bank` | two rows of two 25 um filter plates facing each other, ptaps, two rows of sink units, ptaps, the nine cascodes, ptaps, two rows of sink units, ptaps, the NMOS cuts and bias with the filter's four rppd units, the feed and bias PMOS with the bias cut's tie |
| `celgm_core` | the nulling resistor's ten units, the two Miller plates facing them, two rows of four plates on A, R_S with the power-down NMOS, six rows of three M1 or M2 units, MP1 and MP2 common-centroid over two rows, and Xmvp with the ties of A and B |
| `celgm_servo` | two rows of two 22 um Miller plates facing each other, the mirror load with its dummies, Xmb, the shunt and its limiter with the nulling resistor lying at the end, the five ties, the PMOS input pair with its dummies in a well on the tail, the head cut beside the tail-bias pair with its dummies |
| `celgm_follow` | the foot cut and the tail beside the input pair with its dummies, the mirror load with its dummies, the four ties, the four source fingers, the Miller plate |
| `celgm_test` | the linger's four plates and the delay plate, the target's four plates facing them, the divider, linger, delay and bias resistors with the divider's switches and the logic's NMOS, the logic's, cut, dump and polarity PMOS with Xrepp, the replica pair over two rows (dummy A B A B A dummy, then dummy B A B A B dummy) with R_t, four units of the code 9 load, the feed's copies and diode among the load's other three and the polarity NMOS beside them, the feed's twelve fingers and three diodes, the mux NMOS and PMOS on one shared channel with the step and reference switches first, and Xcopy alone at the top |

In the core, a unit of M1 or M2 is nine devices in one row. The six rows hold three units each, with M1's two
units in the middle column of the two middle rows, so M1 and M2 have one centroid. Every other unit of R_S and of
the nulling resistor is flipped. In the bank the four units of each sink and of the reference sit at (c, r) and
(8 − c, 3 − r) of a 9 by 4 array, so every sink shares the reference's centroid and a linear gradient cancels for
each output. In the test block the replica pair has five units a side, which two rows of five can't
share exactly: the checkerboard gives both sides one centroid along the rows, and puts them a fifth of the row
pitch apart across them.

## Checking a block

The block's row in its own configuration and the LVS match are the test of a layout change. DRC alone does not
see a short, because overlapping metal of two nets is one legal shape (`doc/notes/layout-jumper-short.md`). A
scratch copy of the configuration under `build/` can point at a resized copy of the subcircuit, with
`layout/draw.py BLOCK --spice ... --devices ... --out ...`, to try a size change before the schematic takes it.

Magic extracts the body of every rppd as a net of its own, which signoff ties to ground through 1e15 ohm
(`Rfloat`). The body's capacitance to the substrate therefore reaches neither end of the resistor in simulation
(26 fF on the core's Xrz, under 2 fF on each R_S unit).

Results of `signoff run signoff/celgm_BLOCK.toml` and `make magic-drc` in the CI run of commit d4dcb2e. Wiring is
the sum of the capacitors in the extracted netlist:

| Block | Size | DRC (KLayout, Magic) | LVS | Wiring |
|---|---|---|---|---|
| `celgm_startup` | 29.8 um x 23.7 um | 0, 0 | match | 50 fF |
| `celgm_ota` | 66.9 um x 59.6 um | 0, 0 | match | 300 fF |
| `celgm_bank` | 76.0 um x 190.6 um | 0, 0 | match | 1001 fF |
| `celgm_core` | 109.5 um x 220.9 um | 0, 0 | match | 991 fF |
| `celgm_test` | 115.8 um x 245.5 um | 0, 0 | match | 1850 fF |
| `celgm_servo` | 49.9 um x 99.3 um | 0, 0 | match | 167 fF |
| `celgm_follow` | 25.7 um x 62.3 um | 0, 0 | match | 83 fF |
