import sys

sys.path.insert(0, "layout")
from netlist import cell_name, micron, read_subckt

# Substrate and well taps of every block; an ntap1 under 1 um fails NBL.a.
TAPS = {"ptap1": "1u", "ntap1": "1u"}

# spice and out come from klayout -rd
_, _, devices = read_subckt(spice)

wanted = {}
for device in devices:
    params = {"w": f"{micron(device.w)}u", "l": f"{micron(device.l)}u"}
    if device.pcell in ("nmos", "pmos"):
        params["ng"] = device.ng
    if device.pcell in ("rppd", "rhigh"):
        params["b"] = 0
    wanted[device.cell] = (device.pcell, params)
for tap, size in TAPS.items():
    wanted[cell_name(tap, 1e-6, 1e-6)] = (tap, {"w": size, "l": size})

layout = pya.Layout()
layout.technology_name = "sg13g2"

# One PCell at a time, each flattened into a cell named by its sizes, so that blocks that share
# a device share one cell and no PCell variant name (nmos$1) can clash between blocks.
for name, (pcell, params) in sorted(wanted.items()):
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"no PCell {pcell} in SG13_dev")
    if variant.bbox().empty():
        raise RuntimeError(f"PCell {pcell} {params} is empty")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    print(f"{name}: {pcell} {params}")

layout.write(out)
