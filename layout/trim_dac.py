import argparse
import os

import gdstk

from drawing import (BLOCK_GAP, COLUMN_GAP, COLUMN_WIDTH, GATPOLY, METAL1, METAL3, METAL3_TEXT, POWER, ROW_GAP,
                     THICKGATEOX, UNIT_GAP, Block, Kit, Row, box, draw_row, micron, mos_unit, read_subcircuit,
                     single_mos, snap)

# the array: odd rows and columns, so the lone bit-0 unit takes the centre slot
ROWS = 5
COLUMNS = 23
ARRAY = ("XMU", "XMD_", "XMSP", "XMSN")


def groups(devices):
    # unit sinks by bit, and the diode units
    units = {}
    for device in devices:
        if device.name.startswith("XMU"):
            bit, _ = device.name[3:].split("_")
            units.setdefault(f"bit{bit}", []).append(device.name)
        elif device.name.startswith("XMD_"):
            units.setdefault("diode", []).append(device.name)
    return units


def arrangement(units):
    # point symmetry about the centre slot: the first half is dealt out so that each group is
    # spread evenly over it, and the second half is its mirror image
    slots = ROWS * COLUMNS
    centre = slots // 2
    pairs = {name: len(members) // 2 for name, members in units.items()}
    pairs["spare"] = centre - sum(pairs.values())
    if pairs["spare"] < 0 or len(units["bit0"]) != 1:
        raise ValueError("the units do not fill the array's half around its centre")

    half, dealt = [], dict.fromkeys(pairs, 0)
    for index in range(centre):
        name = max(pairs, key=lambda group: pairs[group] * (index + 1) / centre - dealt[group])
        half.append(name)
        dealt[name] += 1
    order = half + ["bit0"] + half[::-1]

    taken = {name: iter(members) for name, members in units.items()}
    return [[next(taken[name]) if name != "spare" else None for name in order[row * COLUMNS:(row + 1) * COLUMNS]]
            for row in range(ROWS)]


def short_gate(part):
    # the gate bar becomes a head of 1 um under the contact. Along the whole 10 um channel it
    # added about 60 fF to NBT, which must land within the wake-up window
    gate = next(pin for pin in part.pins if pin[3] == "bottom")
    part.boxes = [(layer, max(x1, gate[1] - 0.5), y1, min(x2, gate[1] + 0.5), y2) if layer == GATPOLY
                  else (layer, x1, y1, x2, y2) for layer, x1, y1, x2, y2 in part.boxes]


def diode(part, net):
    # a diode unit joins its drain to its own gate bar in metal1, so that NBT needs no track
    # above the rows, which added about 0.2 pF
    drain = next(pin for pin in part.pins if pin[0] == net and pin[3] == "top")
    gate = next(pin for pin in part.pins if pin[0] == net and pin[3] == "bottom")
    part.pins.remove(drain)
    part.boxes.append((METAL1, drain[1] - 0.08, gate[2], drain[1] + 0.08, drain[2] - 0.5))
    part.boxes.append((METAL1, gate[1] - 0.2, gate[2], drain[1] + 0.08, gate[2] + 0.4))
    return part


def slot(kit, unit, switches, width):
    # the switches flank their unit, so that a unit sits at its slot centre as a diode unit does
    # and the narrow diode slots leave every group's centroid in the array centre
    block = Block()
    x = 0.0
    for device in switches[:1] + [unit] + switches[1:]:
        part = single_mos(kit, device)
        short_gate(part)
        if device.nets[0] == device.nets[1]:
            diode(part, device.nets[0])
        block.place(part, x)
        x += part.width + UNIT_GAP
    block.width = width
    return block


def dummy(kit, reference, bulk):
    finger = micron(reference.params["w"])
    return mos_unit(kit, "nmos", finger, micron(reference.params["l"]), 1, bulk, bulk, bulk)


def array_rows(kit, grid, by_name):
    reference = by_name[grid[ROWS // 2][COLUMNS // 2]]
    bulk = reference.nets[3]
    probe = single_mos(kit, by_name["XMSP0_0"])
    unit_width = dummy(kit, reference, bulk).width
    width = unit_width + 2 * (UNIT_GAP + probe.width)

    rows = []
    for names in grid:
        block = Block()
        x = 0.0
        for position, name in enumerate([None] + names + [None]):
            if name is None:
                # dummies close the row at both ends and fill its spare slots
                part = dummy(kit, reference, bulk)
                if 0 < position <= COLUMNS:
                    part.width = width
            else:
                # a diode unit takes no switch place
                if name.startswith("XMU"):
                    switches = [by_name[name.replace("XMU", prefix)] for prefix in ("XMSP", "XMSN")]
                    part = slot(kit, by_name[name], switches, width)
                else:
                    part = slot(kit, by_name[name], [], unit_width)
            block.place(part, x)
            x += part.width + UNIT_GAP
        block.width = x - UNIT_GAP

        # one thick-oxide area over the row, as in the matched sets
        (x1, y1), (x2, y2) = part.oxide
        block.boxes.append((THICKGATEOX, x1, y1, block.width + (x2 - part.width), y2))
        block.kind, block.bulk, block.anchored, block.critical = "nmos", bulk, True, False
        rows.append(Row("nmos", [block], UNIT_GAP))
    return rows


def small_row(kit, kind, devices):
    blocks = []
    for device in devices:
        block = single_mos(kit, device)
        block.critical = False
        blocks.append(block)
    row = Row(kind, blocks, BLOCK_GAP)
    row.build(kit, row.width)
    return row


def draw_shifted(top, kit, row, y0, columns, column_points, dx):
    # a short row sits against the columns with its well and tie only as wide as itself
    local = {net: (x - dx, width) for net, (x, width) in columns.items()}
    scratch = gdstk.Cell("scratch")
    extent = draw_row(scratch, kit, row, y0, local, column_points)
    for polygon in scratch.polygons:
        top.add(polygon.translate(dx, 0))
    for reference in scratch.references:
        reference.origin = (snap(reference.origin[0] + dx), reference.origin[1])
        top.add(reference)
    return extent


def build(netlist, cell_name, output):
    ports, devices = read_subcircuit(netlist, cell_name)
    by_name = {device.name: device for device in devices}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(os.path.join(os.path.dirname(output) or ".", "pcells"), library)

    grid = arrangement(groups(devices))
    rows = array_rows(kit, grid, by_name)
    right = rows[0].width
    for row in rows:
        row.build(kit, right)
    rest = [device for device in devices if not device.name.startswith(ARRAY)]
    short = [small_row(kit, kind, [d for d in rest if d.kind == kind]) for kind in ("nmos", "pmos")]

    # one metal3 column a net that leaves its row side, and one a port
    places = {}
    for index, row in enumerate(rows + short):
        for net, _, _, side, _ in row.content.pins:
            places.setdefault(net, set()).add((index, side))
        places.setdefault(row.bulk, set()).add((index, "tie"))
    wired = [net for net in places if len(places[net]) > 1 or net in ports]
    ordered = [net for net in POWER if net in wired]
    ordered += [net for net in ports if net not in ordered] + sorted(net for net in wired if net not in ordered + ports)
    x = right + 4.0
    columns = {}
    for net in ordered:
        style = "power" if net in POWER else "signal"
        x += COLUMN_WIDTH[style] / 2
        columns[net] = (snap(x), COLUMN_WIDTH[style])
        x += COLUMN_WIDTH[style] / 2 + COLUMN_GAP + (0.6 if style == "power" else 0.0)

    # array rows at one pitch, so the centroid holds across rows too
    extents = [draw_row(gdstk.Cell("trial"), kit, row, 0.0, columns, {net: [] for net in columns}) for row in rows]
    pitch = max(e["top"] for e in extents) - min(e["bottom"] for e in extents) + ROW_GAP
    top = gdstk.Cell(cell_name)
    library.add(top)
    column_points = {net: [] for net in columns}
    start = -min(e["bottom"] for e in extents)
    for index, row in enumerate(rows):
        draw_row(top, kit, row, start + index * pitch, columns, column_points)
    y = start + (len(rows) - 1) * pitch + max(e["top"] for e in extents) + ROW_GAP
    for row in short:
        dx = snap(right - row.content.width)
        trial = draw_shifted(gdstk.Cell("trial"), kit, row, 0.0, columns, {net: [] for net in columns}, dx)
        y0 = y - trial["bottom"]
        draw_shifted(top, kit, row, y0, columns, column_points, dx)
        y = y0 + trial["top"] + ROW_GAP

    # a port that no device uses (EN) still gets its pin, a short piece of its column
    middle = y / 2
    for net, (x, width) in columns.items():
        points = column_points[net] or [middle - 1.0, middle + 1.0]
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="cells/trim_dac.sp")
    parser.add_argument("--cell", default="trim_dac")
    parser.add_argument("--out", default="build/gds/trim_dac.gds")
    arguments = parser.parse_args()
    build(arguments.netlist, arguments.cell, arguments.out)


if __name__ == "__main__":
    main()
