import argparse
import math
import os
import sys

import klayout.db as db

# layer numbers of the kit's layer properties (name, gds layer, datatype)
LAYERS = {
    "Activ.drawing": (1, 0),
    "pSD.drawing": (14, 0),
    "nSD.block": (7, 21),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub.drawing": (60, 0),
    "IND.drawing": (27, 0),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
}

LU_B_UM = 20.0
CIRCLE_POINTS = 256
TOLERANCE_UM = 0.01

# wide-line spacing: name, layer, width above, run above, space (um), kit rule
SPACING = [
    ("m1_wide", "Metal1.drawing", 0.3, 1.0, 0.22, "M1.e"),
    ("m1_wide10", "Metal1.drawing", 10.0, 10.0, 0.6, "M1.f"),
]
for level in range(2, 6):
    SPACING.append((f"m{level}_wide", f"Metal{level}.drawing", 0.39, 1.0, 0.24, f"M{level}.e"))
    SPACING.append((f"m{level}_wide10", f"Metal{level}.drawing", 10.0, 10.0, 0.6, f"M{level}.f"))
# TM2.bR is a recommended rule in the kit's deck, run only when recommended rules are asked for
SPACING.append(("tm2_wide", "TopMetal2.drawing", 5.0, 50.0, 5.0, "TM2.bR"))


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})")
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def substrate(layout, top, layer):
    # the kit's pwell: outside NWell and PWell.block, less the 1 nm rim of DigiSub
    digisub = region(layout, top, "DigiSub.drawing")
    rim = digisub - digisub.sized(-1)
    return layer - region(layout, top, "NWell.drawing") - region(layout, top, "PWell.block") - rim


def grown(ties, distance, dbu):
    # disc of the given radius with its corners on the circle, so a growth never reaches beyond it
    radius = distance / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    disc = db.Polygon(points)
    result = db.Region()
    for polygon in ties.each():
        result.insert(polygon.minkowski_sum(disc, False))
    result.merge()
    return result


def lu_b(layout, top):
    # N+ diffusion as the kit derives it: Activ not under pSD or nSD.block, in pwell. ThickGateOx
    # takes no part in it, so the sg13_hv_nmos diffusions count like thin-oxide ones
    activ = region(layout, top, "Activ.drawing")
    psd = region(layout, top, "pSD.drawing")
    nplus = substrate(layout, top, activ - psd - region(layout, top, "nSD.block"))
    ties = substrate(layout, top, activ & psd)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise LayoutError("N+ diffusion but no substrate tie")

    # bisection on the radius of the grown ties, until every point of N+ is covered. The kit's deck
    # flags only N+ shapes that no grown tie touches at all, which is looser
    dbu = layout.dbu
    both = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(both.width(), both.height()) * dbu + 1.0
    while high - low > TOLERANCE_UM:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing(layout, top, layer, width, run, space):
    # the kit's form: the layer against its own parts wider than the width (an opening by half
    # of it), over a projected run above the given one
    drawn = region(layout, top, layer)
    metal = drawn - region(layout, top, "IND.drawing") if layer == "TopMetal2.drawing" else drawn
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None

    # unshielded, because the drawn copy of a wide line shields it, so two wide lines facing each
    # other would go unseen (as they do in the kit's deck, which has this form)
    def pairs(limit):
        return drawn.separation_check(
            wide, round(limit / layout.dbu), False, db.Region.Euclidian, None,
            round(run / layout.dbu) + 1, None, False)

    # a space reported from both sides counts once
    markers = pairs(space).polygons(1)
    markers.merge()
    near = [pair.distance() * layout.dbu for pair in pairs(2 * space).each()]
    return markers.count(), (min(near) if near else None)


def subcircuit_ports(path, name):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    for text in lines:
        words = text.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    return None


def check_netlist(layout, top, path):
    # the netlist extracted from this layout holds the top cell, with every port labelled in it
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such netlist")
    ports = subcircuit_ports(path, top.name)
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {top.name}")
    labels = {shape.text_string for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    missing = [port for port in ports if port not in labels]
    if missing:
        raise LayoutError(f"{top.name}: ports {' '.join(missing)} of {path} have no label in the layout")


def measure(path, netlist=None):
    layout, top = load(path)

    # a drawing on other layer numbers measures nothing and would pass
    for name in ("Metal1.drawing", "Activ.drawing"):
        if region(layout, top, name).is_empty():
            number, datatype = LAYERS[name]
            raise LayoutError(f"{path}: nothing on {name} ({number}/{datatype})")

    if netlist:
        check_netlist(layout, top, netlist)
    figures = []
    distance = lu_b(layout, top)
    if distance is not None:
        figures.append(("lu_b_um", f"{distance:.2f}"))
    else:
        print(f"{path}: no N+ diffusion in pwell, LU.b not measured", file=sys.stderr)

    total = 0
    for name, layer, width, run, space, _ in SPACING:
        count, nearest = wide_spacing(layout, top, layer, width, run, space)
        total += count
        figures.append((f"{name}_space_violations", str(count)))
        if nearest is not None:
            figures.append((f"{name}_space_um", f"{nearest:.3f}"))
    figures.append(("wide_space_violations", str(total)))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/input_stage.gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the same layout")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.gds, arguments.netlist)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
