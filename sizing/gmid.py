"""Generate gm/ID tables of the sg13_hv devices with ngspice."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = [0.45, 0.5, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0]
WIDTH_UM = 5.0
VDS = 0.6

DECK = """gm/ID sweep {device} l={length}u
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
X1 d g s s sg13_hv_{device} w={width}u l={length}u ng=1
Vd d 0 {vd}
Vg g 0 0
Vs s 0 {vs}
.control
set num_threads=1
dc Vg {start} {stop} {step}
let id = {sign}i(Vd)
wrdata {out} id
.endc
.end
"""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech/ngspice/.spiceinit").is_file():
        sys.exit(f"gmid: no ngspice set-up under {kit}")
    return kit


def sweep(device, length, corner, temp, folder):
    # pmos: source at 3.3 V, gate swept down from the source
    out = folder / f"{device}_{length}.txt"
    if device == "nmos":
        fields = dict(vd=VDS, vs=0, start=0.2, stop=1.8, step=0.005, sign="-")
    else:
        fields = dict(vd=3.3 - VDS, vs=3.3, start=1.5, stop=3.1, step=0.005, sign="")
    deck = DECK.format(device=device, length=length, width=WIDTH_UM, corner=corner,
                       temp=temp, out=out, **fields)
    path = folder / f"{device}_{length}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    if run.returncode != 0 or not out.is_file():
        sys.exit(f"gmid: ngspice failed on {path}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    points = []
    for line in out.read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 2:
            vg, current = float(parts[0]), float(parts[1])
            points.append((vg if device == "nmos" else 3.3 - vg, current))
    points.sort()
    rows = []
    for (v0, i0), (v1, i1), (v2, i2) in zip(points, points[1:], points[2:]):
        if min(i0, i1, i2) <= 0:
            continue
        gm = (i2 - i0) / (v2 - v0)
        rows.append((length, round(v1, 4), i1 / WIDTH_UM, gm / i1))
    if not rows:
        sys.exit(f"gmid: no points in {out}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()

    kit = kit_root()
    target = Path(args.out)
    target.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        for device in ("nmos", "pmos"):
            rows = []
            for length in LENGTHS_UM:
                rows += sweep(device, length, args.corner, args.temp, folder)
            with open(target / f"{device}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs", "id_per_um", "gmid"])
                writer.writerows(rows)
            print(f"gmid: {len(rows)} points of sg13_hv_{device} in {target / (device + '.csv')}")


if __name__ == "__main__":
    main()
