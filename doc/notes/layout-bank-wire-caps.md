# Bank device cells refused the wiring capacitors

The first `make build/gds/devices/celgm_bank.gds` stopped before any PCell was made: "spice/celgm_bank.spice:
Cw_fd is not a kit device; ideal elements can't be drawn" (`layout/netlist.py`).

Cause: the subcircuit still held its WIRE section, fifteen ideal capacitors to vss (`Cw_fd` to `Cw_n8`, 90 fF in
all, 30 fF each on vnb and vc) that stood in for the wiring before the block was drawn. They have no PCell, and
signoff's LVS fails on ideal elements as well.

Fix: the section was removed from `spice/celgm_bank.spice`. The wiring now comes from the extraction
(`parasitics = "c"` in `signoff/celgm_bank.toml`). With the four filter plates of 25 um it comes to 298 fF in all,
with 77 fF from vnb and 31 fF from vc to vss. A run on the schematic alone sees no wiring capacitance in the bank.
