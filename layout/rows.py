import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import Device, cell_name, read_subckt

if "PDK_ROOT" not in os.environ:
    sys.exit("PDK_ROOT is not set")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"


# KIT LAYERS AND RULES
def kit_layers():
    table = {}
    for properties in ElementTree.parse(KIT / "tech/sg13g2.lyp").getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name] = (int(layer), int(datatype))
    return table


LAYERS = kit_layers()
RULES = json.loads((KIT / "python/sg13g2_pycell_lib/sg13g2_tech.json").read_text())["techParams"]

ACTIV = LAYERS["Activ.drawing"]
POLY = LAYERS["GatPoly.drawing"]
CONT = LAYERS["Cont.drawing"]
METAL1 = LAYERS["Metal1.drawing"]
VIA1 = LAYERS["Via1.drawing"]
METAL2 = LAYERS["Metal2.drawing"]
METAL2_PIN = LAYERS["Metal2.pin"]
METAL2_TEXT = LAYERS["Metal2.text"]
NWELL = LAYERS["NWell.drawing"]
VIA2 = LAYERS["Via2.drawing"]
METAL3 = LAYERS["Metal3.drawing"]
VIA3 = LAYERS["Via3.drawing"]
METAL4 = LAYERS["Metal4.drawing"]
VIA4 = LAYERS["Via4.drawing"]
METAL5 = LAYERS["Metal5.drawing"]
TOPVIA1 = LAYERS["TopVia1.drawing"]
TOPMETAL1 = LAYERS["TopMetal1.drawing"]
TOPVIA2 = LAYERS["TopVia2.drawing"]
TOPMETAL2 = LAYERS["TopMetal2.drawing"]
MIM = LAYERS["MIM.drawing"]
VMIM = LAYERS["Vmim.drawing"]

# WIRE SIZES
STUB = RULES["M1_a"]                                  # vertical Metal1
PAD = RULES["V1_a"] + 2 * RULES["V1_c1"]              # Metal1 around a via
TRACK = 0.30                                          # horizontal Metal2, via plus 0.055 each side
PITCH = TRACK + RULES["Mn_b"]
MARGIN = 0.5                                          # row edge to its nearest track
TRACK_MIN = 0.6                                       # keeps a lone track over Mn.d's area
DEVICE_GAP = 0.5
TAP_GAP = 1.0                                         # an ntap's nBuLay keeps NBL.e and NBL.f
# The deck grows nBuLay under any NWell over 3 um wide, 1 um inside its edge. The NWell reaches
# 1 um past the row, so an ntap1's own nBuLay falls inside that one and leaves no sliver (NBL.a).
NWELL_MARGIN = 1.0
ROW_GAP = NWELL_MARGIN + 0.5                          # NWell (NW.c) and nBuLay (NBL.e) to the next row
WELL_GAP = 2 * NWELL_MARGIN + RULES["NW_b"]           # between two PMOS rows' NWells
GATE_CONT = RULES["Cnt_a"]
GATE_ENCLOSURE = RULES["Cnt_d"]
# The gate contact sits far enough under the active that its Metal1 pad keeps M1.b from the
# source and drain strips, which end at the active's edge.
GATE_CONT_TOP = -(RULES["M1_b"] + (PAD - GATE_CONT) / 2)

# MIM PLATE LEADS
# Magic reads the Vmim array as one contact that reaches MIM.d past the outer vias, and takes any
# TopMetal1 beyond it, even the PCell's own plate edge, for metal unrelated to the MIM (MIM.e). The
# top plate is redrawn to that outline and leaves the MIM on TopMetal2.
PLATE_OVERLAP = RULES["Mim_d"]
STACK_PAD = 0.40                                      # Metal2 to Metal4 around a via, over Mn.d's area
ISLAND = 0.80                                         # Metal5 around a Via4 or TopVia1
TOP_ISLAND = RULES["TV2_a"] + 2 * RULES["TV2_c"]      # TopMetal1 around a TopVia2
TOP_LEAD = RULES["TM2_a"]
LEAD_PITCH = 3.0                                      # top plate lead to bottom plate tab
PLATE_GAP = RULES["Mn_f"]                             # bottom plates are wide Metal5 (M5.f)


RESISTORS = ("rppd", "rhigh")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def extent(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


class Row:
    def __init__(self, items, kind, gates, shared=False):
        self.items = items
        self.kind = kind
        self.shared = shared                          # one set of tracks with the row below
        self.sign = -1 if gates == "up" else 1        # rows are drawn gates down, then mirrored
        self.y = 0.0                                  # baseline: bottom of every active
        self.shapes = []                              # (layer, x0, y0, x1, y1) in the row's frame
        self.references = []                          # (cell, x, y) in the row's frame
        self.terminals = []                           # (net, x, y, side) in the row's frame
        self.low = self.high = 0.0
        self.left = self.right = 0.0

    def lift(self, y):
        return self.y + self.sign * y


class Block:
    def __init__(self, name, spice, devices):
        self.name = name
        _, self.ports, parts = read_subckt(spice, name)
        self.devices = {device.name: device for device in parts}
        self.library = {cell.name: cell for cell in gdstk.read_gds(devices).cells}
        self.plates = set()
        self.rows = []

    def cell(self, name):
        if name not in self.library:
            raise SystemExit(f"{self.name}: no cell {name} among the device cells; run make layout")
        return self.library[name]

    def width(self, name):
        (left, _), (right, _) = self.cell(self.devices[name].cell).bounding_box()
        return right - left

    # PLACEMENT
    def row(self, names, gates=None, kind=None, pitch=None, shared=False, flip=(), lying=False):
        """Devices left to right; 'tap' places the row's substrate or well tap, 'dummy' a copy of
        the nearest device with every terminal on the bulk net. With a pitch, each entry is centred
        in a slot of that width, so rows of one pitch line up. A shared row has one set of tracks
        with the row below for the nets that both rows have on their facing sides. Resistors named
        in flip have their first net away from the gate side, and lying resistors run along the
        row with both ends away from it."""
        parts = [name for name in names if name not in ("tap", "dummy")]
        unknown = [name for name in parts if name not in self.devices]
        if unknown:
            raise SystemExit(f"{self.name}: no device {', '.join(unknown)} in the subcircuit")
        models = {self.devices[name].pcell for name in parts} | ({kind} if kind else set())
        if len(models) > 1 and models <= {"nmos", *RESISTORS}:
            models = {"nmos"} if "nmos" in models else {"rppd"}   # all on the substrate
        if len(models) != 1 or not models <= {"nmos", "pmos", "cmim", *RESISTORS}:
            raise SystemExit(f"{self.name}: a row holds one kind of MOS, resistor or cmim, not {sorted(models)}")
        kind = models.pop()
        if kind == "cmim" and len(parts) != len(names):
            raise SystemExit(f"{self.name}: a cmim row has no taps or dummies")
        if set(flip) - set(parts) or any(self.devices[name].pcell not in RESISTORS for name in flip):
            raise SystemExit(f"{self.name}: flip names resistors of the row, not {sorted(flip)}")
        if shared and not self.rows:
            raise SystemExit(f"{self.name}: the first row has no row below to share tracks with")
        row = Row(names, kind, gates or ("up" if kind == "pmos" else "down"), shared)
        members = [self.devices[name] for name in parts] or [
            device for device in self.devices.values() if device.pcell == kind]
        bulk = {device.nets[-1] for device in members}
        if len(bulk) != 1:
            raise SystemExit(f"{self.name}: bulk nets {sorted(bulk)} in one row")
        bulk = bulk.pop()
        tap = cell_name("ntap1" if kind == "pmos" else "ptap1", 1e-6, 1e-6)

        entries = []
        for index, name in enumerate(names):
            if name == "tap":
                entries.append((name, None, self.cell(tap)))
                continue
            device = self.devices[name] if name != "dummy" else self.dummy(names, index, bulk)
            cell = self.cell(device.cell)
            if device.pcell == "cmim":
                self.plate(cell)
            if device.pcell in RESISTORS and lying:
                cell = self.lying(cell)
            entries.append((name, device, cell))

        cursor, previous, edge = 0.0, None, 0.0
        for name, device, cell in entries:
            (left, bottom), (right, top) = cell.bounding_box()
            gap = TAP_GAP if "tap" in (name, previous) else PLATE_GAP if kind == "cmim" else DEVICE_GAP
            if pitch:
                start = cursor + (pitch - (right - left)) / 2
                cursor += pitch
                if previous is not None and start - edge < gap - 1e-6:
                    raise SystemExit(f"{self.name}: pitch {pitch} puts {name} {start - edge:.2f} um from "
                                     f"{previous}, under {gap} um")
            else:
                start = cursor + (gap if previous is not None else 0.0)
                cursor = start + right - left
            x, edge = start - left, start + right - left
            # Actives line up on the baseline; a resistor's or capacitor's outline starts there
            if device is not None and device.pcell in ("cmim", *RESISTORS):
                y = -bottom
            else:
                y = -extent(cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]))[1]
            row.references.append((cell, x, y))
            row.low, row.high = min(row.low, bottom + y), max(row.high, top + y)
            previous = name
            if device is None:
                metal = extent(cell.get_polygons(layer=METAL1[0], datatype=METAL1[1]))
                row.terminals.append((bulk, x + (metal[0] + metal[2]) / 2, y + metal[3], 1))
            elif device.pcell in RESISTORS:
                self.resistor(row, device, cell, x, y, name in flip)
            elif device.pcell == "cmim":
                self.mim(row, device, cell, x, y)
            else:
                self.mos(row, device, cell, x, y)
        row.left, row.right = 0.0, cursor
        self.rows.append(row)

    def dummy(self, names, index, bulk):
        """The nearest device of the row, right before left, with all its terminals on bulk."""
        for distance in range(1, len(names)):
            for other in (index + distance, index - distance):
                if 0 <= other < len(names) and names[other] not in ("tap", "dummy"):
                    model = self.devices[names[other]]
                    if model.pcell not in ("nmos", "pmos"):
                        raise SystemExit(f"{self.name}: a dummy copies a MOS, not {model.name}")
                    return Device(f"dummy{index}", model.model, [bulk] * 4, model.params)
        raise SystemExit(f"{self.name}: a dummy needs a device in its row")

    def resistor(self, row, device, cell, x, y, flipped):
        ends = [polygon.bounding_box() for polygon in cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])]
        if len(ends) != 2:
            raise SystemExit(f"{device.name}: {len(ends)} Metal1 ends")
        start, end = sorted(ends, key=lambda box: (round(box[0][1], 3), box[0][0]))
        first, second = device.nets[1::-1] if flipped else device.nets[:2]
        lying = end[0][0] - start[0][0] > end[0][1] - start[0][1]
        if lying:
            row.terminals.append((first, x + (start[0][0] + start[1][0]) / 2, y + start[1][1], 1))
        else:
            row.terminals.append((first, x + (start[0][0] + start[1][0]) / 2, y + start[0][1], -1))
        row.terminals.append((second, x + (end[0][0] + end[1][0]) / 2, y + end[1][1], 1))

    def lying(self, cell):
        """A copy of a resistor turned to run along the row."""
        name = f"{cell.name}_lying"
        if name not in self.library:
            self.library[name] = cell.copy(name, rotation=-math.pi / 2)
        return self.library[name]

    def mos(self, row, device, cell, x, y):
        drain, gate, source, _ = device.nets
        strips = {}
        for polygon in cell.get_polygons(layer=METAL1[0], datatype=METAL1[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            strips[round(x0, 3)] = (x0, x1, y1)
        if len(strips) != device.ng + 1:
            raise SystemExit(f"{device.name}: {len(strips)} Metal1 strips for {device.ng} gates")
        for index, key in enumerate(sorted(strips)):
            x0, x1, y1 = strips[key]
            row.terminals.append((source if index % 2 == 0 else drain, x + (x0 + x1) / 2, y + y1, 1))

        # Gate contact under the active, joined to every finger
        gates = [polygon.bounding_box() for polygon in cell.get_polygons(layer=POLY[0], datatype=POLY[1])]
        poly_left = x + min(box[0][0] for box in gates)
        poly_right = x + max(box[1][0] for box in gates)
        poly_bottom = y + min(box[0][1] for box in gates)
        centre = snap((poly_left + poly_right) / 2)
        cont_top = GATE_CONT_TOP
        cont_bottom = cont_top - GATE_CONT
        middle = (cont_top + cont_bottom) / 2
        head = GATE_CONT / 2 + GATE_ENCLOSURE
        row.shapes += [
            (POLY, min(poly_left, centre - head), cont_bottom - GATE_ENCLOSURE,
             max(poly_right, centre + head), cont_top + GATE_ENCLOSURE),
            (CONT, centre - GATE_CONT / 2, cont_bottom, centre + GATE_CONT / 2, cont_top),
            (METAL1, centre - PAD / 2, middle - PAD / 2, centre + PAD / 2, middle + PAD / 2),
        ]
        for box in gates:
            row.shapes.append((POLY, x + box[0][0], cont_top, x + box[1][0], poly_bottom + 0.01))
        row.low = min(row.low, cont_bottom - GATE_ENCLOSURE, middle - PAD / 2)
        row.terminals.append((gate, centre, middle, -1))

    def mim(self, row, device, cell, x, y):
        """Leads from both plates to Metal1 pads above the capacitor's upper edge: the top plate
        through TopMetal2 and a stack down from a TopMetal1 island, the bottom plate through a
        Metal5 tab."""
        plate = extent(cell.get_polygons(layer=METAL5[0], datatype=METAL5[1]))
        upper = extent(cell.get_polygons(layer=TOPMETAL1[0], datatype=TOPMETAL1[1]))
        top_x = upper[0] + TOP_LEAD / 2
        bottom_x = top_x + LEAD_PITCH
        if bottom_x + ISLAND / 2 > plate[2]:
            raise SystemExit(f"{self.name}: {device.name} is too narrow for both plate leads")
        pad_y = upper[3] + RULES["TM1_b"] + TOP_ISLAND / 2
        inner_y = upper[3] - TOP_LEAD / 2
        cut = RULES["TV2_a"] / 2
        shapes = [
            (TOPVIA2, top_x - cut, inner_y - cut, top_x + cut, inner_y + cut),
            (TOPMETAL2, top_x - TOP_LEAD / 2, inner_y - TOP_LEAD / 2, top_x + TOP_LEAD / 2, pad_y + TOP_LEAD / 2),
            # Bottom plate tab, its Via4 clear of the MIM (MIM.i)
            (METAL5, bottom_x - ISLAND / 2, plate[3] - ISLAND, bottom_x + ISLAND / 2, pad_y + ISLAND / 2),
        ]
        shapes += self.stack(top_x, pad_y, TOPVIA2) + self.stack(bottom_x, pad_y, VIA4)
        row.shapes += [(layer, x + x0, y + y0, x + x1, y + y1) for layer, x0, y0, x1, y1 in shapes]
        row.high = max(row.high, y + max(shape[4] for shape in shapes))
        row.terminals.append((device.nets[0], x + top_x, y + pad_y, 1))
        row.terminals.append((device.nets[1], x + bottom_x, y + pad_y, 1))

    def plate(self, cell):
        """The PCell's TopMetal1 redrawn to the outline of Magic's MIM contact."""
        if cell.name in self.plates:
            return
        plates = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == TOPMETAL1]
        if not plates:
            raise SystemExit(f"{cell.name}: no TopMetal1 plate")
        vias = extent(cell.get_polygons(layer=VMIM[0], datatype=VMIM[1]))
        cell.remove(*plates)
        rectangle(cell, TOPMETAL1, vias[0] - PLATE_OVERLAP, vias[1] - PLATE_OVERLAP,
                  vias[2] + PLATE_OVERLAP, vias[3] + PLATE_OVERLAP)
        self.plates.add(cell.name)

    @staticmethod
    def stack(x, y, top):
        """Vias from TOP down to a Metal1 pad, one above the other, each with its metal below."""
        levels = [(TOPVIA2, RULES["TV2_a"], TOPMETAL1, TOP_ISLAND), (TOPVIA1, RULES["TV1_a"], METAL5, ISLAND),
                  (VIA4, RULES["V1_a"], METAL4, STACK_PAD), (VIA3, RULES["V1_a"], METAL3, STACK_PAD),
                  (VIA2, RULES["V1_a"], METAL2, STACK_PAD), (VIA1, RULES["V1_a"], METAL1, PAD)]
        vias = [via for via, *_ in levels]
        shapes = []
        for via, cut, metal, pad in levels[vias.index(top):]:
            shapes.append((via, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2))
            shapes.append((metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
        return shapes

    # ROUTING
    def build(self):
        placed = [name for row in self.rows for name in row.items if name not in ("tap", "dummy")]
        missing = sorted(set(self.devices) - set(placed))
        twice = sorted({name for name in placed if placed.count(name) > 1})
        if missing or twice:
            raise SystemExit(f"{self.name}: not placed {missing}, placed twice {twice}")

        # One track for each net on each side of each row, nearest first by x
        channels = {}
        for index, row in enumerate(self.rows):
            for net, x, _, side in row.terminals:
                nets = channels.setdefault((index, side * row.sign), [])
                if net not in nets:
                    nets.append(net)
        for nets in channels.values():
            nets.sort(key=lambda net: min(x for row in self.rows for n, x, *_ in row.terminals if n == net))

        # A shared row's tracks join those above the row below, bottom up: the lower row's own nets,
        # the nets of both, then the upper row's own. Only stubs of the nets of both overlap in
        # height, so where an upper stub of one comes near a lower stub of another, the other's
        # track goes below.
        for index, row in enumerate(self.rows):
            if row.shared:
                lower, upper = channels.pop((index - 1, 1), []), channels.pop((index, -1), [])
                both = [net for net in lower if net in upper]
                below = {net: set() for net in both}
                for net, x, _, side in row.terminals:
                    if side * row.sign < 0 and net in below:
                        below[net] |= {other for other, other_x, _, other_side in self.rows[index - 1].terminals
                                       if other_side * self.rows[index - 1].sign > 0 and other in below
                                       and other != net and abs(other_x - x) < PAD + RULES["M1_b"]}
                ordered = []
                while len(ordered) < len(both):
                    ready = [net for net in both if net not in ordered and below[net] <= set(ordered)]
                    if not ready:
                        raise SystemExit(f"{self.name}: rows {index - 1} and {index} can't share tracks "
                                         f"for {sorted(set(both) - set(ordered))}; reorder a row")
                    ordered.append(ready[0])
                channels[(index - 1, 1)] = ([net for net in lower if net not in upper] + ordered
                                            + [net for net in reversed(upper) if net not in lower])

        def depth(count):
            return MARGIN + (count - 1) * PITCH if count else 0.0

        # Rows bottom up, each channel's tracks between them
        tracks = {}
        bottom = depth(len(channels.get((0, -1), []))) + MARGIN
        for index, row in enumerate(self.rows):
            below = channels.get((index, -1), [])
            low, high = sorted((row.sign * row.low, row.sign * row.high))
            row.y = bottom - low
            for order, net in enumerate(below):
                tracks.setdefault(net, []).append(row.y + low - MARGIN - order * PITCH)
            above = channels.get((index, 1), [])
            for order, net in enumerate(above):
                tracks.setdefault(net, []).append(row.y + high + MARGIN + order * PITCH)
            following = channels.get((index + 1, -1), []) if index + 1 < len(self.rows) else []
            gap = depth(len(above)) + depth(len(following)) + (PITCH if above and following else 0)
            spacing = ROW_GAP
            if index + 1 < len(self.rows) and row.kind == self.rows[index + 1].kind == "pmos":
                spacing = WELL_GAP
            if index + 1 < len(self.rows) and row.kind == self.rows[index + 1].kind == "cmim":
                spacing = RULES["TM2_b"]                # facing TopMetal2 leads
            bottom = row.y + high + max(gap + MARGIN, spacing)

        top = gdstk.Cell(self.name)
        for row in self.rows:
            for cell, x, y in row.references:
                top.add(gdstk.Reference(cell, (snap(x), snap(row.lift(y))), x_reflection=row.sign < 0))
            for layer, x0, y0, x1, y1 in row.shapes:
                rectangle(top, layer, x0, row.lift(y0), x1, row.lift(y1))
            if row.kind == "pmos":
                rectangle(top, NWELL, row.left - NWELL_MARGIN, row.lift(row.low) - row.sign * NWELL_MARGIN,
                          row.right + NWELL_MARGIN, row.lift(row.high) + row.sign * NWELL_MARGIN)

        # Stubs from each terminal to its net's track on that side
        spans = {net: [] for net in tracks}
        metal = []                                    # (x0, y0, x1, y1) of Metal1 that jumpers avoid
        for row in self.rows:
            low, high = sorted((row.lift(row.low), row.lift(row.high)))
            metal.append((row.left, low, row.right, high))
        landings = {}
        for index, row in enumerate(self.rows):
            for net, x, y, side in row.terminals:
                start = row.lift(y)
                direction = side * row.sign
                track = min((level for level in tracks[net]), key=lambda level: (
                    (level - start) * direction < 0, abs(level - start)))
                rectangle(top, METAL1, x - STUB / 2, start, x + STUB / 2, track)
                landings.setdefault((net, track), []).append(x)
                spans[net].append((x, track))
                metal.append((x - PAD / 2, min(start, track) - PAD / 2, x + PAD / 2, max(start, track) + PAD / 2))

        # Landings of one net closer than Metal1's spacing are joined by a bar, and share one via
        # where two would break Via1's spacing
        for (net, level), xs in landings.items():
            drawn = None
            for x in sorted(xs):
                if drawn is not None and x - drawn < PAD + RULES["M1_b"]:
                    rectangle(top, METAL1, drawn - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
                    if x - drawn < RULES["V1_a"] + RULES["V1_b"]:
                        continue
                self.via(top, x, level)
                drawn = x

        # Jumpers join a net's tracks in different channels, in the first free column left or
        # right of all Metal1 across their height, on the side that adds less Metal2
        for net in sorted(tracks, key=lambda net: min(x for x, _ in spans[net])):
            levels = sorted(set(tracks[net]))
            if len(levels) < 2:
                continue
            low, high = levels[0] - PAD / 2 - RULES["M1_b"], levels[-1] + PAD / 2 + RULES["M1_b"]
            across = [box for box in metal if box[1] < high and box[3] > low]
            clearance = RULES["M1_b"] + PAD / 2
            sides = [min(box[0] for box in across) - clearance, max(box[2] for box in across) + clearance]
            column = snap(min(sides, key=lambda x: sum(
                max(0, x - max(xs)) + max(0, min(xs) - x)
                for xs in ([x for x, y in spans[net] if y == level] for level in levels))))
            rectangle(top, METAL1, column - STUB / 2, levels[0], column + STUB / 2, levels[-1])
            for level in levels:
                self.via(top, column, level)
                spans[net].append((column, level))
            metal.append((column - PAD / 2, levels[0] - PAD / 2, column + PAD / 2, levels[-1] + PAD / 2))

        # Ports reach the left edge, where the parent connects
        left = min(box[0] for box in metal) - MARGIN
        for port in self.ports:
            if port not in tracks:
                raise SystemExit(f"{self.name}: port {port} has no terminal")
            level = min(tracks[port])
            spans[port].append((left + TRACK / 2, level))
            rectangle(top, METAL2_PIN, left, level - TRACK / 2, left + TRACK_MIN, level + TRACK / 2)
            top.add(gdstk.Label(port, (snap(left + TRACK / 2), snap(level)),
                                layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))

        for net, points in spans.items():
            for level in set(tracks[net]):
                xs = [x for x, y in points if y == level]
                if not xs:
                    continue
                x0, x1 = min(xs) - TRACK / 2, max(xs) + TRACK / 2
                if x1 - x0 < TRACK_MIN:
                    x0, x1 = (x0 + x1 - TRACK_MIN) / 2, (x0 + x1 + TRACK_MIN) / 2
                rectangle(top, METAL2, x0, level - TRACK / 2, x1, level + TRACK / 2)

        library = gdstk.Library("celgm", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        return library

    def via(self, cell, x, y):
        rectangle(cell, METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        half = RULES["V1_a"] / 2
        rectangle(cell, VIA1, x - half, y - half, x + half, y + half)
