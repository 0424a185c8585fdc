import argparse
import os

import gdstk

from drawing import (BLOCK_GAP, CAP_GAP, COLUMN_GAP, COLUMN_WIDTH, METAL3, METAL3_TEXT, POWER, ROW_GAP, WELL_GAP,
                     Block, Kit, Row, box, cap_block, draw_row, matched_mos, matched_wells, own_well,
                     read_subcircuit, resistors, single_mos, snap)

# rows from bottom to top: (kind, what the row holds), a tuple being a matched set and a list the
# devices that share a well on VDD. The capacitor rows are centred on one line, xp side left and
# xn side right, and the others end at the channel.
ROWS = [
    ("cap", ["XCA1", "XCA2", "XCA4", "XCA3"]),
    ("cap", ["XCS1A", "XCS1B", "XCT1A", "XCT2A", "XCS2B", "XCS2A"]),
    ("cap", ["XCS1C", "XCS1D", "XCT1B", "XCT2B", "XCS2D", "XCS2C"]),
    ("resistor", [("XRP1A", "XRP2A", "XRP1B", "XRP2B", "XRP1C", "XRP2C", "XRP1D", "XRP2D"),
                  ("XRN1A", "XRN2A", "XRN1B", "XRN2B")]),
    ("pmos", [["XMXP3", "XMF1", "XMG1", "XMR1", "XMSP1", "XMXP1", "XMC1A", "XMC1B", "XMC1C", "XMC1D"],
              ("XMP1A", "XMP2A", "XMP1B", "XMP2B", "XMP1C", "XMP2C", "XMP1D", "XMP2D"),
              ["XMC2D", "XMC2C", "XMC2B", "XMC2A", "XMR3", "XMXP2", "XMSP2", "XMR2", "XMG2", "XMF2", "XMXP4"]]),
    ("nmos", ["XMXN3", "XMA1", "XML1", "XMK1A", "XMK1B", "XMQ1", "XMSN1", "XMXN2",
              ("XMN1A", "XMN2A", "XMN1B", "XMN2B"),
              "XMSN2", "XMQ2", "XMK2B", "XMK2A", "XML2", "XMA2", "XMXN4"]),
]

# fingers a unit for the mos sets, segments a device for the rppd sets (80 um and 76 um)
UNITS = {"XMP1A": 2, "XMN1A": 1, "XRP1A": 6, "XRN1A": 10}

# the mirror gates and the nmos mirror inputs set the pole, so their columns come first
CRITICAL = ("XP", "XN", "YP", "YN")


def row_blocks(kit, kind, items, by_name):
    blocks = []
    for item in items:
        if isinstance(item, str):
            device = by_name[item]
            if kind == "cap":
                block = cap_block(kit, device)
                block.kind, block.bulk = "cap", None
            else:
                block = single_mos(kit, device)
            blocks.append(block)
            continue
        members = [by_name[name] for name in item]
        if isinstance(item, list):
            blocks.append(own_well(kit, [single_mos(kit, device) for device in members], "VDD"))
            continue
        units = UNITS[item[0]]
        if kind == "resistor":
            blocks.append(resistors(kit, members, units))
        elif kind == "pmos":
            # the units' wells sit on their own sources, so each run of units takes a well of its own
            blocks.extend(matched_wells(kit, members, units))
        else:
            blocks.extend(matched_mos(kit, members, units, 1))
    gap = WELL_GAP if any(block.wells for block in blocks) else CAP_GAP if kind == "cap" else BLOCK_GAP
    return blocks, gap


def shift(row, right, share):
    shifted = Block()
    shifted.place(row.content, snap((right - row.width) * share))
    shifted.width = right
    row.content = shifted


def build(netlist, cell_name, output):
    ports, devices = read_subcircuit(netlist, cell_name)
    by_name = {device.name: device for device in devices}
    placed = [name for _, items in ROWS for item in items for name in ([item] if isinstance(item, str) else item)]
    missing = sorted(set(by_name) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"the rows leave out {missing} or hold a device twice")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(os.path.join(os.path.dirname(output) or ".", "pcells"), library)

    # rows in the order given, each block where the list puts it
    rows = []
    for kind, items in ROWS:
        blocks, gap = row_blocks(kit, kind, items, by_name)
        for block in blocks:
            block.anchored, block.critical = True, False
        rows.append(Row(kind, blocks, gap))
    right = max(row.width for row in rows)
    for row in rows:
        row.build(kit, row.width)
        shift(row, right, 0.5 if row.kind == "cap" else 1.0)

    # one metal3 column a net that leaves its row side, and one a port
    places = {}
    for index, row in enumerate(rows):
        for net, _, _, side, _ in row.content.pins:
            places.setdefault(net, set()).add((index, side))
        if row.bulk is not None:
            places.setdefault(row.bulk, set()).add((index, "tie"))
    wired = [net for net in places if len(places[net]) > 1 or net in ports]
    ordered = [net for net in CRITICAL + POWER if net in wired]
    ordered += [net for net in ports if net not in ordered] + sorted(net for net in wired if net not in ordered + ports)
    x = right + 4.0
    columns = {}
    for net in ordered:
        style = "power" if net in POWER else "signal"
        x += COLUMN_WIDTH[style] / 2
        columns[net] = (snap(x), COLUMN_WIDTH[style])
        x += COLUMN_WIDTH[style] / 2 + COLUMN_GAP + (0.6 if style == "power" else 0.0)

    top = gdstk.Cell(cell_name)
    library.add(top)
    column_points = {net: [] for net in columns}
    y = 0.0
    for row in rows:
        extent = draw_row(gdstk.Cell("trial"), kit, row, 0.0, columns, {net: [] for net in columns})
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="cells/mirrors.sp")
    parser.add_argument("--cell", default="mirrors")
    parser.add_argument("--out", default="build/gds/mirrors.gds")
    arguments = parser.parse_args()
    build(arguments.netlist, arguments.cell, arguments.out)


if __name__ == "__main__":
    main()
