import argparse
import math
import os
import sys

import gdstk
import klayout.db as db

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL3_TEXT = (30, 25)

POWER = ("VSS", "VDD")
TRACK_WIDTH = {"power": 0.8, "signal": 0.3}
TRACK_GAP = 1.0
COLUMN_WIDTH = {"power": 2.0, "signal": 0.4}
COLUMN_GAP = 1.2
UNIT_GAP = 1.0
BLOCK_GAP = 2.5
SEGMENT_GAP = 1.2
CAP_GAP = 4.0
ROW_GAP = 2.0
ROW_WIDTH = 165.0
SEGMENT_LENGTH = 40.0
# wells on different nets, with margin over the 0.62 um enclosure in thick oxide (NW.c1, NW.e1)
# and the 1.8 um space (NW.b1)
WELL_ENCLOSURE = 0.8
WELL_SPACE = 2.0
WELL_GAP = 2 * WELL_ENCLOSURE + WELL_SPACE
# LU.a: every P+ area in a well within 20 um of its tie
TIE_REACH = 15.0

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def micron(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# netlist

class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params

    @property
    def kind(self):
        if self.model.startswith("sg13_hv_nmos"):
            return "nmos"
        if self.model.startswith("sg13_hv_pmos"):
            return "pmos"
        if self.model == "rppd":
            return "resistor"
        if self.model == "cap_cmim":
            return "cap"
        raise ValueError(f"{self.name}: no drawing for model {self.model}")


def read_subcircuit(path, name):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)

    ports, devices, inside = None, [], False
    for text in lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        plain = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = plain[-1]
        if model == "cparasitic":
            continue
        devices.append(Device(plain[0], model, plain[1:-1], params))
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


# kit cells

class Kit:
    def __init__(self, folder, library):
        klayout_tech = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
        sys.path.append(klayout_tech + "/python")
        sys.path.append(klayout_tech + "/python/pycell4klayout-api/source/python")
        import sg13g2_pycell_lib  # noqa: F401
        self.source = db.Library.library_by_name("SG13_dev")
        self.folder = folder
        self.library = library
        self.cells = {}
        os.makedirs(folder, exist_ok=True)

    def cell(self, pcell, **params):
        key = pcell + "_" + "_".join(f"{name}{value}" for name, value in sorted(params.items()))
        key = key.replace(".", "p")
        if key in self.cells:
            return self.cells[key]

        # one pcell a layout, flattened, then read back by gdstk
        layout = db.Layout()
        layout.dbu = 0.001
        declaration = self.source.layout().pcell_declaration(pcell)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        variant = layout.create_cell(pcell, "SG13_dev", values)
        top = layout.create_cell(key)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)
        path = os.path.join(self.folder, key + ".gds")
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(path, options)

        cell = next(c for c in gdstk.read_gds(path).cells if c.name == key)
        cell.filter([(63, 0)])
        self.library.add(cell)
        self.cells[key] = cell
        return cell


def shapes(cell, layer):
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted(found, key=lambda b: (b[0][0], b[0][1]))


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# blocks in local coordinates: references, shapes, pins (net, x, y, side, style)

class Block:
    def __init__(self):
        self.references = []
        self.boxes = []
        self.pins = []
        self.width = 0.0
        self.anchored = False
        self.wells = []

    def place(self, other, dx):
        for cell, x, y in other.references:
            self.references.append((cell, x + dx, y))
        for layer, x1, y1, x2, y2 in other.boxes:
            self.boxes.append((layer, x1 + dx, y1, x2 + dx, y2))
        for net, x, y, side, style in other.pins:
            self.pins.append((net, x + dx, y, side, style))
        for x1, y1, x2, y2 in other.wells:
            self.wells.append((x1 + dx, y1, x2 + dx, y2))


def mos_unit(kit, kind, finger_width, length, fingers, drain, gate, source):
    pcell = "nmosHV" if kind == "nmos" else "pmosHV"
    cell = kit.cell(pcell, w=um(finger_width * fingers), l=um(length), ng=str(fingers))
    unit = Block()
    unit.references.append((cell, 0.0, 0.0))
    unit.width = max(b[1][0] for b in shapes(cell, ACTIV))
    unit.height = max(b[1][1] for b in shapes(cell, ACTIV))
    unit.oxide = shapes(cell, THICKGATEOX)[0]

    for index, strip in enumerate(shapes(cell, METAL1)):
        x = (strip[0][0] + strip[1][0]) / 2
        unit.pins.append((source if index % 2 == 0 else drain, x, strip[1][1], "top", "m1"))

    # gate bar below the channel
    fingers_x = [(b[0][0] + b[1][0]) / 2 for b in shapes(cell, GATPOLY)]
    poly = shapes(cell, GATPOLY)
    unit.boxes.append((GATPOLY, poly[0][0][0], -0.80, poly[-1][1][0], -0.18))
    for x in fingers_x:
        unit.boxes.append((CONT, x - 0.08, -0.62, x + 0.08, -0.46))
    unit.boxes.append((METAL1, fingers_x[0] - 0.2, -0.74, fingers_x[-1] + 0.2, -0.34))
    unit.pins.append((gate, fingers_x[len(fingers_x) // 2], -0.74, "bottom", "m1"))
    return unit


def resistor_segment(kit, width, length, first, second, top_first):
    cell = kit.cell("rppd", w=um(width), l=um(length))
    segment = Block()
    segment.references.append((cell, 0.0, 0.0))
    segment.width = width
    bottom, top = sorted(shapes(cell, METAL1), key=lambda b: b[0][1])
    x = width / 2
    bottom_net, top_net = (second, first) if top_first else (first, second)
    segment.pins.append((bottom_net, x, bottom[0][1], "bottom", "m1"))
    segment.pins.append((top_net, x, top[1][1], "top", "m1"))
    return segment


def cap_block(kit, device):
    width, length = micron(device.params["w"]), micron(device.params["l"])
    cell = kit.cell("cmim", w=um(width), l=um(length))
    plate = shapes(cell, METAL5)[0]
    block = Block()
    block.references.append((cell, -plate[0][0], -plate[0][1]))
    block.width = plate[1][0] - plate[0][0]
    # the stacks start 1.5 um above the bottom plate to clear its wide-metal spacing
    start = plate[1][1] - plate[0][1] + 1.5
    block.pins.append((device.nets[0], 0.25 * block.width, start, "top", "topmetal1"))
    block.pins.append((device.nets[1], 0.75 * block.width, start, "top", "metal5"))
    return block


def pattern(count, units):
    if units % 2:
        raise ValueError("a common-centroid set needs an even number of units a device")
    order = list(range(count))
    return (order + order[::-1]) * (units // 2)


def matched_mos(kit, devices, fingers_per_unit, rows):
    first = devices[0]
    kind = first.kind
    length = micron(first.params["l"])
    fingers = int(first.params.get("ng", "1"))
    for device in devices:
        if (micron(device.params["w"]), micron(device.params["l"]), int(device.params.get("ng", "1"))) != (
            micron(first.params["w"]), length, fingers):
            raise ValueError(f"{device.name} does not match {first.name}")
    if fingers % fingers_per_unit:
        raise ValueError(f"{first.name}: {fingers} fingers do not split into units of {fingers_per_unit}")
    finger_width = snap(micron(first.params["w"]) / fingers)
    bulk = first.nets[3]

    # two rows take ABBA over BAAB, and line up at the left edge of their rows
    units = fingers // fingers_per_unit
    if units % rows:
        raise ValueError(f"{first.name}: {units} units do not split into {rows} rows")
    half = pattern(len(devices), units // rows)
    sequences = [half] if rows == 1 else [half, [len(devices) - 1 - item for item in half]]

    blocks = []
    for sequence in sequences:
        block = Block()
        x = 0.0
        for item in ["dummy"] + sequence + ["dummy"]:
            if item == "dummy":
                unit = mos_unit(kit, kind, finger_width, length, 1, bulk, bulk, bulk)
            else:
                drain, gate, source, _ = devices[item].nets
                unit = mos_unit(kit, kind, finger_width, length, fingers_per_unit, drain, gate, source)
            block.place(unit, x)
            x += unit.width + UNIT_GAP
        block.width = x - UNIT_GAP

        # one thick-oxide area over the set, because the units sit closer than its spacing
        (x1, y1), (x2, y2) = unit.oxide
        block.boxes.append((THICKGATEOX, x1, y1, block.width + (x2 - unit.width), y2))
        block.kind = kind
        block.bulk = bulk
        block.anchored = rows > 1
        blocks.append(block)
    return blocks


def well_tie(kit, height, net):
    # an ntap strip as tall as the channel, its metal1 led up to the tracks like a source
    cell = kit.cell("ntap1", w=um(1.0), l=um(height))
    tie = Block()
    tie.references.append((cell, 0.0, 0.0))
    tie.width = 1.0
    metal = shapes(cell, METAL1)[0]
    tie.pins.append((net, 0.5, metal[1][1], "top", "m1"))
    return tie


def own_well(kit, parts, bulk):
    # parts side by side in one well on the bulk net, each after a tie strip within reach
    block = Block()
    height = max(part.height for part in parts)
    x, reach = 0.0, None
    for part in parts:
        if reach is None or x + part.width > reach:
            tie = well_tie(kit, height, bulk)
            block.place(tie, x)
            x += tie.width
            reach = x + TIE_REACH
            x += UNIT_GAP
        block.place(part, x)
        x += part.width + UNIT_GAP
    block.width = x - UNIT_GAP
    (x1, y1), (x2, y2) = parts[-1].oxide
    block.boxes.append((THICKGATEOX, x1, y1, block.width + (x2 - parts[-1].width), y2))
    block.wells.append((-WELL_ENCLOSURE, -WELL_ENCLOSURE, block.width + WELL_ENCLOSURE, height + WELL_ENCLOSURE))
    block.kind = "pmos"
    block.bulk = bulk
    return block


def matched_wells(kit, devices, fingers_per_unit):
    # a common-centroid set of pmos whose wells sit on nets of their own (their sources): each run
    # of one device's units takes a well and a tie, and the end dummies join the end wells
    first = devices[0]
    length = micron(first.params["l"])
    fingers = int(first.params.get("ng", "1"))
    for device in devices:
        if device.kind != "pmos":
            raise ValueError(f"{device.name}: only pmos sit in wells of their own")
        if (micron(device.params["w"]), micron(device.params["l"]), int(device.params.get("ng", "1"))) != (
                micron(first.params["w"]), length, fingers):
            raise ValueError(f"{device.name} does not match {first.name}")
    if fingers % fingers_per_unit:
        raise ValueError(f"{first.name}: {fingers} fingers do not split into units of {fingers_per_unit}")
    finger_width = snap(micron(first.params["w"]) / fingers)

    runs = []
    for item in pattern(len(devices), fingers // fingers_per_unit):
        if runs and runs[-1][0] == item:
            runs[-1][1] += 1
        else:
            runs.append([item, 1])

    blocks = []
    for index, (item, count) in enumerate(runs):
        drain, gate, source, bulk = devices[item].nets
        dummy = mos_unit(kit, "pmos", finger_width, length, 1, bulk, bulk, bulk)
        parts = [mos_unit(kit, "pmos", finger_width, length, fingers_per_unit, drain, gate, source)
                 for _ in range(count)]
        if index == 0:
            parts.insert(0, dummy)
        if index == len(runs) - 1:
            parts.append(dummy)
        block = own_well(kit, parts, bulk)
        block.anchored = True
        blocks.append(block)
    return blocks


def single_mos(kit, device):
    fingers = int(device.params.get("ng", "1"))
    finger_width = snap(micron(device.params["w"]) / fingers)
    drain, gate, source, bulk = device.nets
    block = mos_unit(kit, device.kind, finger_width, micron(device.params["l"]), fingers, drain, gate, source)
    block.kind = device.kind
    block.bulk = bulk
    return block


def segment_count(device):
    return max(1, math.ceil(micron(device.params["l"]) / SEGMENT_LENGTH))


def resistors(kit, devices, count):
    # segments of the set interleave in common centroid, joined in series through the tracks
    width = micron(devices[0].params["w"])
    order = pattern(len(devices), count) if len(devices) > 1 else [0] * count
    placed = [0] * len(devices)
    block = Block()
    x = 0.0
    for item in order:
        device = devices[item]
        index = placed[item]
        placed[item] += 1
        length = snap(micron(device.params["l"]) / count)
        first = device.nets[0] if index == 0 else f"{device.name}.{index}"
        second = device.nets[1] if index == count - 1 else f"{device.name}.{index + 1}"
        block.place(resistor_segment(kit, width, length, first, second, index % 2 == 1), x)
        x += width + SEGMENT_GAP
    block.width = x - SEGMENT_GAP
    block.kind = "resistor"
    block.bulk = devices[0].nets[2]
    return block


# rows

def critical(block):
    return int(block.critical)


def fill_rows(blocks, gap, critical_last):
    # a stacked half opens a row, critical blocks share rows only with the blocks that fit
    # nowhere else, and every block takes the first row it fits in
    def width(row):
        return sum(block.width for block in row) + gap * (len(row) - 1)

    rows = [[block] for block in blocks if block.anchored]
    critical_rows = []
    for block in sorted((b for b in blocks if not b.anchored), key=critical, reverse=True):
        pool = critical_rows if critical(block) else rows + critical_rows
        for row in pool:
            if width(row) + gap + block.width <= ROW_WIDTH:
                row.append(block)
                break
        else:
            (critical_rows if critical(block) else rows).append([block])
    return rows + critical_rows if critical_last else critical_rows + rows


class Row:
    def __init__(self, kind, blocks, gap):
        self.kind = kind
        self.blocks = blocks
        self.gap = gap
        self.width = sum(block.width for block in blocks) + gap * (len(blocks) - 1)
        own = [block for block in blocks if block.wells]
        if own:
            # blocks in wells of their own may sit on different bulk nets, but never beside a shared well
            if kind != "pmos":
                raise ValueError(f"a {kind} row holds blocks in wells of their own")
            if len(own) < len(blocks):
                raise ValueError("a pmos row mixes blocks in wells of their own with a shared well")
            if gap < WELL_GAP:
                raise ValueError(f"wells on different nets need a gap of {WELL_GAP} um, not {gap}")
            self.bulk = None
            return
        bulks = {block.bulk for block in blocks}
        if len(bulks) > 1:
            raise ValueError(f"a {kind} row mixes bulk nets {sorted(bulks)}")
        self.bulk = bulks.pop()

    def build(self, kit, right):
        # anchored blocks from the left edge, the rest against the channel with critical ones last
        self.content = Block()
        x = 0.0
        for block in (b for b in self.blocks if b.anchored):
            self.content.place(block, x)
            x += block.width + self.gap
        rest = sorted((b for b in self.blocks if not b.anchored), key=critical)
        x = right - sum(block.width for block in rest) - self.gap * (len(rest) - 1)
        for block in rest:
            self.content.place(block, x)
            x += block.width + self.gap
        self.content.width = right
        if self.kind == "nmos":
            self.add_ties(kit)

    def add_ties(self, kit):
        # tie pieces between the gate bars and the gate tracks, in the gaps that the gate
        # stubs leave, so that no device is much more than its finger width from a tie
        height = 0.78
        stubs = sorted(x for net, x, y, side, style in self.content.pins if side == "bottom")
        edges = [-2.0] + stubs + [self.content.width + 2.0]
        top = -1.3
        for left, right in zip(edges, edges[1:]):
            start = snap(left + (0.7 if left in stubs else 0.0))
            end = snap(right - (0.7 if right in stubs else 0.0))
            length = snap(end - start)
            if length < 1.0:
                continue
            cell = kit.cell("ptap1", w=um(length), l=um(height))
            self.content.references.append((cell, start, top - height))
            self.content.pins.append((self.bulk, (start + end) / 2, top - height / 2, "bottom", "m1"))


def assign_tracks(pins, columns):
    # left-edge packing: nets whose spans do not overlap share a track
    spans = {}
    for net, x, *_ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in columns:
            spans[net] = (spans[net][0], max(spans[net][1], columns[net][0]))
    tracks = []
    power = [net for net in POWER if net in spans]
    for net in power:
        tracks.append({"nets": [net], "end": spans[net][1], "style": "power"})
    for net in sorted((n for n in spans if n not in power), key=lambda n: spans[n]):
        low = spans[net][0]
        for track in tracks:
            if track["style"] == "signal" and track["end"] + 1.0 < low:
                track["nets"].append(net)
                track["end"] = spans[net][1]
                break
        else:
            tracks.append({"nets": [net], "end": spans[net][1], "style": "signal"})
    return tracks, spans


def via_stack(cell, x, y, top):
    # metal2 up to the given metal, pads 0.4 um square
    layers = [(VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)]
    for via, metal in layers[:top]:
        square(cell, via, x, y, 0.19)
        square(cell, metal, x, y, 0.4 if metal != METAL5 else 0.8)


def draw_row(top, kit, row, y0, columns, column_points):
    content = row.content
    for cell, x, y in content.references:
        top.add(gdstk.Reference(cell, (snap(x), snap(y0 + y))))
    for layer, x1, y1, x2, y2 in content.boxes:
        box(top, layer, x1, y0 + y1, x2, y0 + y2)

    bottom_pins = [p for p in content.pins if p[3] == "bottom"]
    top_pins = [p for p in content.pins if p[3] == "top"]
    device_top = max(p[2] for p in top_pins)
    device_bottom = min([p[2] for p in bottom_pins] + [0.0])

    result = {"bottom": y0 + device_bottom, "top": y0 + device_top}
    for side, pins, edge, sign in (("top", top_pins, device_top, 1), ("bottom", bottom_pins, device_bottom, -1)):
        if not pins:
            continue
        tracks, spans = assign_tracks(pins, columns)
        y = edge + sign * 0.8
        track_of = {}
        for track in tracks:
            width = TRACK_WIDTH[track["style"]]
            y += sign * width / 2
            for net in track["nets"]:
                track_of[net] = y
                low, high = spans[net]
                box(top, METAL2, low - 0.3, y0 + y - width / 2, high + 0.3, y0 + y + width / 2)
                if net in columns:
                    column_points[net].append(y0 + y)
                    square(top, VIA2, columns[net][0], y0 + y, 0.19)
            y += sign * (width / 2 + TRACK_GAP)
        result[side] = y0 + y - sign * TRACK_GAP

        for net, x, start, _, style in pins:
            x = snap(x)
            ty = y0 + track_of[net]
            if style == "m1":
                low, high = sorted((y0 + start, ty))
                box(top, METAL1, x - 0.08, low, x + 0.08, high)
                square(top, METAL1, x, ty, 0.4)
                square(top, VIA1, x, ty, 0.19)
            elif style == "metal5":
                box(top, METAL5, x - 0.5, y0 + start - 1.6, x + 0.5, ty + 0.4)
                via_stack(top, x, ty, 3)
            elif style == "topmetal1":
                box(top, TOPMETAL1, x - 0.9, y0 + start - 3.0, x + 0.9, ty + 0.9)
                square(top, TOPVIA1, x, ty, 0.42)
                via_stack(top, x, ty, 3)

    # wells of blocks that carry their own ties
    for x1, y1, x2, y2 in content.wells:
        box(top, NWELL, x1, y0 + y1, x2, y0 + y2)

    # substrate or well ties below the bottom tracks
    if row.kind == "resistor" or (row.kind == "pmos" and not content.wells):
        height = 0.78 if row.kind == "resistor" else 1.0
        tie_bottom = result["bottom"] - 0.8 - height
        draw_tie(top, kit, row, tie_bottom, height, columns, column_points)
        result["bottom"] = tie_bottom
        if row.kind == "pmos":
            box(top, NWELL, -1.6, tie_bottom - 0.6, row.content.width + 1.6, y0 + device_top + 0.8)
    return result


def draw_tie(top, kit, row, bottom, height, columns, column_points):
    pcell = "ptap1" if row.kind != "pmos" else "ntap1"
    tie = kit.cell(pcell, w=um(snap(row.content.width + 2.0)), l=um(height))
    top.add(gdstk.Reference(tie, (snap(-1.0), snap(bottom))))
    middle = bottom + height / 2
    column_x = columns[row.bulk][0]
    box(top, METAL1, -1.0 + 0.3, middle - 0.25, column_x + 0.3, middle + 0.25)
    square(top, VIA1, column_x, middle, 0.19)
    square(top, METAL2, column_x, middle, 0.4)
    square(top, VIA2, column_x, middle, 0.19)
    column_points[row.bulk].append(middle)


class Plan:
    """What a block's own script states: its matched sets and the nets whose rows meet."""

    def __init__(self, matched_mos=(), matched_resistors=(), critical=()):
        self.matched_mos = list(matched_mos)
        self.matched_resistors = list(matched_resistors)
        self.critical = tuple(critical)


def build(netlist, cell_name, output, plan):
    ports, devices = read_subcircuit(netlist, cell_name)
    by_name = {device.name: device for device in devices}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(os.path.join(os.path.dirname(output) or ".", "pcells"), library)

    used = set()
    groups = {"nmos": [], "pmos": [], "resistor": [], "cap": []}
    for names, fingers_per_unit, rows in plan.matched_mos:
        members = [by_name[name] for name in names]
        for block in matched_mos(kit, members, fingers_per_unit, rows):
            groups[block.kind].append(block)
        used.update(names)
    for names in plan.matched_resistors:
        members = [by_name[name] for name in names]
        count = max(segment_count(member) for member in members)
        count += count % 2
        groups["resistor"].append(resistors(kit, members, count))
        used.update(names)
    for device in devices:
        if device.name in used:
            continue
        if device.kind in ("nmos", "pmos"):
            groups[device.kind].append(single_mos(kit, device))
        elif device.kind == "resistor":
            groups["resistor"].append(resistors(kit, [device], segment_count(device)))
        else:
            block = cap_block(kit, device)
            block.kind = "cap"
            block.bulk = None
            groups["cap"].append(block)

    for blocks in groups.values():
        for block in blocks:
            block.critical = any(pin[0] in plan.critical for pin in block.pins)

    rows = []
    for kind, gap in (("cap", CAP_GAP), ("resistor", BLOCK_GAP), ("nmos", BLOCK_GAP), ("pmos", BLOCK_GAP)):
        # critical rows go last among the nmos rows and first among the pmos rows, so that they meet
        blocks = groups[kind]
        for bulk in dict.fromkeys(block.bulk for block in blocks):
            same = [block for block in blocks if block.bulk == bulk]
            rows.extend(Row(kind, members, gap) for members in fill_rows(same, gap, kind != "pmos"))

    # rows end at the channel
    right = max(row.width for row in rows)
    for row in rows:
        row.build(kit, right)

    # one metal3 column a net that leaves its row side, and one a port
    places = {}
    for row_index, row in enumerate(rows):
        for net, _, _, side, _ in row.content.pins:
            places.setdefault(net, set()).add((row_index, side))
        if row.kind != "cap":
            places.setdefault(row.bulk, set()).add((row_index, "tie"))
    global_nets = [net for net in places if len(places[net]) > 1 or net in ports]
    for port in ports:
        if port not in places:
            raise ValueError(f"port {port} has no device")
    ordered = [n for n in plan.critical if n in global_nets] + [n for n in POWER if n in global_nets]
    ordered += [n for n in ports if n not in ordered] + sorted(n for n in global_nets if n not in ordered + ports)
    x = max(row.content.width for row in rows) + 4.0
    columns = {}
    for net in ordered:
        style = "power" if net in POWER else "signal"
        width = COLUMN_WIDTH[style]
        x += width / 2
        columns[net] = (snap(x), width)
        x += width / 2 + COLUMN_GAP + (0.6 if style == "power" else 0.0)

    top = gdstk.Cell(cell_name)
    library.add(top)
    column_points = {net: [] for net in columns}
    y = 0.0
    for row in rows:
        # a dry run gives the row's extent
        trial = gdstk.Cell("trial")
        extent = draw_row(trial, kit, row, 0.0, columns, {net: [] for net in columns})
        y0 = y - extent["bottom"]
        draw_row(top, kit, row, y0, columns, column_points)
        y = y0 + extent["top"] + ROW_GAP

    for net, (x, width) in columns.items():
        points = column_points[net]
        box(top, METAL3, x - width / 2, min(points) - 0.3, x + width / 2, max(points) + 0.3)
        if net in ports:
            top.add(gdstk.Label(net, (snap(x), snap((min(points) + max(points)) / 2)),
                                layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    keep = gdstk.Library(name=cell_name, unit=1e-6, precision=1e-9)
    for cell in top.dependencies(True):
        keep.add(cell)
    keep.add(top)
    keep.write_gds(output)
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"{cell_name}: {len(devices)} devices, {x2 - x1:.1f} x {y2 - y1:.1f} um, {output}")
