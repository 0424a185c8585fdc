import os
import subprocess
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


# a narrow Metal1 line and a tie far off, for drawings that lack either layer
BASE = {"Metal1.drawing": [(-100, -100, -99, -99.8)],
        "Activ.drawing": [(-100, -90, -99, -89)], "pSD.drawing": [(-100.2, -90.2, -98.8, -88.8)]}


def draw(folder, shapes, name="case.gds", base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    if base:
        if "Activ.drawing" not in shapes:
            shapes = {**shapes, "Activ.drawing": BASE["Activ.drawing"],
                      "pSD.drawing": shapes.get("pSD.drawing", []) + BASE["pSD.drawing"]}
        if "Metal1.drawing" not in shapes:
            shapes = {**shapes, "Metal1.drawing": BASE["Metal1.drawing"]}
    for layer, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[layer])
        for x1, y1, x2, y2 in boxes:
            top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return path


def run(path, *options):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def lines_apart(layer, wide, other_width, space, run_length):
    # a wide line and a neighbour above it over the given run
    x1, y1, x2, y2 = wide
    top = y2 + space
    return {layer: [wide, (x1, top, x1 + run_length, top + other_width)]}


# layer numbers

@pytest.mark.skipif(not PROPERTIES.exists(), reason="no kit layer properties")
def test_layers_match_kit():
    sources = {}
    for entry in tree.parse(PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = tuple(int(part) for part in source.split("@")[0].split("/"))
    for name, numbers in rules.LAYERS.items():
        assert sources[name] == numbers, name


# LU.b

def tie_and_nplus(reach):
    # tie at x 0 to 1, N+ of the same height whose far edge lies reach um beyond the tie
    return {
        "Activ.drawing": [(0, 0, 1, 10), (1 + reach - 5, 0, 1 + reach, 10)],
        "pSD.drawing": [(-0.2, -0.2, 1.2, 10.2)],
    }


def test_lu_b_near(tmp_path):
    code, figures = run(draw(tmp_path, tie_and_nplus(15)))
    assert code == 0
    assert figures["lu_b_um"] == pytest.approx(15.0, abs=0.1)
    assert figures["lu_b_um"] <= rules.LU_B_UM


def test_lu_b_far(tmp_path):
    code, figures = run(draw(tmp_path, tie_and_nplus(30)))
    assert code == 0
    assert figures["lu_b_um"] == pytest.approx(30.0, abs=0.1)
    assert figures["lu_b_um"] > rules.LU_B_UM


def test_lu_b_corner(tmp_path):
    # N+ off the tie's corner: the distance is the diagonal
    shapes = {"Activ.drawing": [(0, 0, 1, 1), (13, 10, 16, 21)], "pSD.drawing": [(0, 0, 1, 1)]}
    code, figures = run(draw(tmp_path, shapes))
    assert figures["lu_b_um"] == pytest.approx((15 ** 2 + 20 ** 2) ** 0.5, abs=0.1)


@pytest.mark.parametrize("cover", ["NWell.drawing", "PWell.block", "nSD.block"])
def test_lu_b_ignores_diffusion_outside_nplus_in_pwell(tmp_path, cover):
    shapes = tie_and_nplus(15)
    shapes["Activ.drawing"].append((60, 0, 65, 10))
    shapes[cover] = [(58, -2, 67, 12)]
    code, figures = run(draw(tmp_path, shapes))
    assert figures["lu_b_um"] == pytest.approx(15.0, abs=0.1)


def test_lu_b_ignores_pplus_in_nwell(tmp_path):
    shapes = tie_and_nplus(30)
    shapes["Activ.drawing"].append((32, 0, 33, 10))
    shapes["pSD.drawing"].append((31.8, -0.2, 33.2, 10.2))
    shapes["NWell.drawing"] = [(31.6, -2, 35, 12)]
    code, figures = run(draw(tmp_path, shapes))
    assert figures["lu_b_um"] == pytest.approx(30.0, abs=0.1)


def two_ties(near, far, mirrored):
    # ties at both ends of a 100 um span, each with an N+ shape whose far edge lies near or far um
    # beyond it; mirrored turns the drawing half a turn about its centre
    shapes = {
        "Activ.drawing": [(0, 0, 1, 10), (1 + near - 5, 0, 1 + near, 10),
                          (99, 30, 100, 40), (99 - far, 30, 99 - far + 5, 40)],
        "pSD.drawing": [(-0.2, -0.2, 1.2, 10.2), (98.8, 29.8, 100.2, 40.2)],
    }
    if mirrored:
        shapes = {layer: [(100 - x2, 40 - y2, 100 - x1, 40 - y1) for x1, y1, x2, y2 in boxes]
                  for layer, boxes in shapes.items()}
    return shapes


@pytest.mark.parametrize("mirrored", [False, True])
def test_lu_b_of_several_ties_is_the_worst_nplus(tmp_path, mirrored):
    code, figures = run(draw(tmp_path, two_ties(9, 12, mirrored)))
    assert code == 0
    assert figures["lu_b_um"] == pytest.approx(12.0, abs=0.1)


def test_lu_b_without_tie(tmp_path):
    code, figures = run(draw(tmp_path, {"Activ.drawing": [(0, 0, 5, 10)]}))
    assert code != 0
    assert "lu_b_um" not in figures


# wide-line spacing

# layer, figure prefix, wide line, neighbour width, run, passing and failing space
WIDE_CASES = [("Metal1.drawing", "m1", (0, 0, 5, 1), 0.16, 5, 0.25, 0.2)]
WIDE_CASES += [(f"Metal{level}.drawing", f"m{level}", (0, 0, 2, 1), 0.2, 2, 0.25, 0.2) for level in (2, 3, 4, 5)]
WIDE_CASES += [("TopMetal2.drawing", "tm2", (0, 0, 60, 6), 2, 60, 6, 4)]


@pytest.mark.parametrize("layer, prefix, line, width, length, clear, close", WIDE_CASES)
@pytest.mark.parametrize("failing", [False, True])
def test_wide_line_space(tmp_path, layer, prefix, line, width, length, clear, close, failing):
    space = close if failing else clear
    code, figures = run(draw(tmp_path, lines_apart(layer, line, width, space, length)))
    assert code == 0
    assert figures[f"{prefix}_wide_space_violations"] == int(failing)
    assert figures["wide_space_violations"] == int(failing)
    assert figures[f"{prefix}_wide_space_um"] == pytest.approx(space, abs=1e-3)


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("space, count", [(0.7, 0), (0.5, 1)])
def test_metal_wide10(tmp_path, level, space, count):
    shapes = lines_apart(f"Metal{level}.drawing", (0, 0, 12, 12), 1, space, 12)
    code, figures = run(draw(tmp_path, shapes))
    assert code == 0
    assert figures[f"m{level}_wide10_space_violations"] == count
    assert figures[f"m{level}_wide_space_violations"] == 0
    assert figures["wide_space_violations"] == count
    assert figures[f"m{level}_wide10_space_um"] == pytest.approx(space, abs=1e-3)


@pytest.mark.parametrize("above, below, count", [(0.2, 0.3, 1), (0.3, 0.2, 1), (0.2, 0.22, 2), (0.22, 0.2, 2)])
def test_wide_line_between_two_neighbours(tmp_path, above, below, count):
    shapes = lines_apart("Metal2.drawing", (0, 0, 5, 1), 0.2, above, 5)
    shapes["Metal2.drawing"].append((0, -below - 0.2, 5, -below))
    code, figures = run(draw(tmp_path, shapes))
    assert code == 0
    assert figures["m2_wide_space_violations"] == count
    assert figures["wide_space_violations"] == count
    assert figures["m2_wide_space_um"] == pytest.approx(0.2, abs=1e-3)


def test_violations_add_over_layers(tmp_path):
    shapes = lines_apart("Metal1.drawing", (0, 0, 5, 1), 0.16, 0.2, 5)
    shapes.update(lines_apart("Metal3.drawing", (0, 0, 2, 1), 0.2, 0.2, 2))
    code, figures = run(draw(tmp_path, shapes))
    assert figures["m1_wide_space_violations"] == 1 and figures["m3_wide_space_violations"] == 1
    assert figures["wide_space_violations"] == 2


def test_both_lines_wide_count_once(tmp_path):
    shapes = lines_apart("Metal2.drawing", (0, 0, 5, 1), 1, 0.2, 5)
    code, figures = run(draw(tmp_path, shapes))
    assert figures["m2_wide_space_violations"] == 1


def test_short_run_not_counted(tmp_path):
    # a narrow line beside a wide one over 0.8 um, and two long narrow lines
    shapes = lines_apart("Metal2.drawing", (0, 0, 5, 1), 0.2, 0.2, 0.8)
    shapes["Metal2.drawing"] += [(0, 10, 5, 10.3), (0, 10.52, 5, 10.82)]
    code, figures = run(draw(tmp_path, shapes))
    assert code == 0
    assert figures["m2_wide_space_violations"] == 0
    assert figures["wide_space_violations"] == 0
    assert "m2_wide_space_um" not in figures


def test_no_pair_no_space_figure(tmp_path):
    shapes = lines_apart("Metal3.drawing", (0, 0, 5, 1), 0.2, 2.0, 5)
    code, figures = run(draw(tmp_path, shapes))
    assert figures["m3_wide_space_violations"] == 0
    assert "m3_wide_space_um" not in figures


# unreadable input

def test_missing_file(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0
    assert figures == {}


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    code, figures = run(path)
    assert code != 0
    assert figures == {}


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, figures = run(path)
    assert code != 0
    assert figures == {}


def nplus_and_wide_line():
    shapes = tie_and_nplus(15)
    shapes.update(lines_apart("Metal1.drawing", (0, 20, 5, 21), 0.16, 0.2, 5))
    return shapes


@pytest.mark.parametrize("missing", ["Metal1.drawing", "Activ.drawing"])
def test_drawing_without_metal1_or_diffusion(tmp_path, missing):
    shapes = nplus_and_wide_line()
    del shapes[missing]
    code, figures = run(draw(tmp_path, shapes, base=False))
    assert code != 0
    assert figures == {}


def test_drawing_on_other_layer_numbers(tmp_path):
    path = draw(tmp_path, nplus_and_wide_line(), base=False)
    code, figures = run(path)
    assert code == 0
    assert figures["lu_b_um"] == pytest.approx(15.0, abs=0.1) and figures["wide_space_violations"] == 1

    layout = db.Layout()
    layout.read(str(path))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layout.set_info(index, db.LayerInfo(info.layer + 200, info.datatype))
    layout.write(str(path))
    code, figures = run(path)
    assert code != 0
    assert figures == {}


# extracted netlist of the same layout

def labelled(folder, names):
    path = draw(folder, tie_and_nplus(15))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.layer(30, 25)
    for number, name in enumerate(names):
        top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(number, 0))))
    layout.write(str(path))
    return path


def netlist(folder, header):
    path = folder / "extracted.spice"
    path.write_text(f"* extracted\n{header}\nR1 A B 1k\n.ends\n")
    return path


def test_netlist_matches(tmp_path):
    path = labelled(tmp_path, ["A", "B"])
    code, figures = run(path, "--netlist", str(netlist(tmp_path, ".subckt top A\n+ B")))
    assert code == 0
    assert figures["lu_b_um"] == pytest.approx(15.0, abs=0.1)


@pytest.mark.parametrize("header", [".subckt other A B", ".subckt top A B C"])
def test_netlist_of_another_layout(tmp_path, header):
    path = labelled(tmp_path, ["A", "B"])
    code, figures = run(path, "--netlist", str(netlist(tmp_path, header)))
    assert code != 0
    assert figures == {}
