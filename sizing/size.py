"""Size every listed device from its current, gm/ID and length.

Each block has a table sizing/BLOCK.csv with the columns
device,type,id_ua,gmid,l_um,w_um,ng. A row with id_ua and gmid is sized from
the gm/ID table of its type and length; a row with w_um is a fixed size (a
switch, a dummy or a device that no current defines). device may end in * to
cover repeated unit instances.
"""

import argparse
import csv
import sys
from bisect import bisect_left
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GRID_UM = 0.01
MIN_WIDTH_UM = 0.3


def load_table(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make gmid' first")
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            length = float(row["l_um"])
            table.setdefault(length, []).append((float(row["gmid"]), float(row["id_per_um"])))
    if not table:
        raise ValueError(f"{path} holds no points")
    return table


def current_density(curve, gmid):
    # strong to weak inversion: gm/ID rises as the density falls, so search the
    # monotonic part above the density of the peak
    peak = max(range(len(curve)), key=lambda index: curve[index][0])
    branch = sorted((g, density) for g, density in curve[peak:])
    values = [g for g, _ in branch]
    if not values[0] <= gmid <= values[-1]:
        raise ValueError(f"gm/ID {gmid} is outside {values[0]:.2f} to {values[-1]:.2f}")
    index = bisect_left(values, gmid)
    if values[index] == gmid:
        return branch[index][1]
    (g0, d0), (g1, d1) = branch[index - 1], branch[index]
    share = (gmid - g0) / (g1 - g0)
    return d0 * (d1 / d0) ** share


def size_row(row, tables):
    length = float(row["l_um"])
    fixed = row.get("w_um", "").strip()
    if fixed:
        return float(fixed), length
    kind = row["type"].strip()
    if kind not in tables:
        raise ValueError(f"{row['device']}: type must be n or p, not '{kind}'")
    table = tables[kind]
    if length not in table:
        raise ValueError(f"{row['device']}: l = {length} um is not a table length {sorted(table)}")
    density = current_density(table[length], float(row["gmid"]))
    width = round(round(float(row["id_ua"]) * 1e-6 / density / GRID_UM) * GRID_UM, 2)
    # the kit's narrowest device; such a row runs at a lower gm/ID than it asks for
    return max(width, MIN_WIDTH_UM), length


def read_block(block, tables, folder=ROOT / "sizing"):
    path = Path(folder) / f"{block}.csv"
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if not row.get("device"):
                raise ValueError(f"{path}: a row has no device")
            width, length = size_row(row, tables)
            rows.append(dict(row, w=width, l=length, ng=int(row.get("ng") or 1)))
    return rows


def all_sizes(gmid_folder=ROOT / "build/gmid", folder=ROOT / "sizing"):
    tables = {"n": load_table(Path(gmid_folder) / "nmos.csv"),
              "p": load_table(Path(gmid_folder) / "pmos.csv")}
    return {path.stem: read_block(path.stem, tables, folder) for path in sorted(Path(folder).glob("*.csv"))}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gmid", default=str(ROOT / "build/gmid"))
    parser.add_argument("--query", nargs=4, metavar=("TYPE", "ID_UA", "GMID", "L_UM"),
                        help="print the width of one device and stop")
    args = parser.parse_args()
    if args.query:
        kind, current, gmid, length = args.query
        table = load_table(Path(args.gmid) / ("nmos.csv" if kind == "n" else "pmos.csv"))
        row = dict(device="query", type=kind, id_ua=current, gmid=gmid, l_um=length, w_um="")
        print(size_row(row, {kind: table})[0])
        return
    try:
        blocks = all_sizes(args.gmid)
    except (OSError, ValueError) as error:
        sys.exit(f"size: {error}")
    print(f"{'block':<13} {'device':<10} {'type':<4} {'id_ua':>7} {'gm/ID':>6} {'w_um':>7} {'l_um':>6} {'ng':>3}")
    for block, rows in blocks.items():
        for row in rows:
            note = "  at the minimum width" if row["gmid"] and row["w"] == MIN_WIDTH_UM else ""
            print(f"{block:<13} {row['device']:<10} {row['type']:<4} {row['id_ua'] or '-':>7} "
                  f"{row['gmid'] or '-':>6} {row['w']:>7.2f} {row['l']:>6.2f} {row['ng']:>3}{note}")


if __name__ == "__main__":
    main()
