import fnmatch
import re
from pathlib import Path

import pytest

from sizing import size

ROOT = Path(__file__).resolve().parent.parent
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def scale(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]


def devices(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        models = [word for word in words if word in MOS]
        if words[0][0] in "Xx" and models:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (models[0], scale(params["w"]), scale(params["l"]), int(params.get("ng", 1)))
    return found


def test_every_block_table_matches_its_netlist():
    try:
        blocks = size.all_sizes()
    except FileNotFoundError as error:
        pytest.fail(str(error))
    assert blocks, "no sizing tables"
    for block, rows in blocks.items():
        netlist = devices(ROOT / "cells" / f"{block}.sp")
        covered = set()
        for row in rows:
            names = fnmatch.filter(netlist, row["device"])
            assert names, f"{block}: {row['device']} is in the table but not in the netlist"
            for name in names:
                model, width, length, fingers = netlist[name]
                assert model.endswith("nmos" if row["type"] == "n" else "pmos"), f"{block}: {name} type"
                assert width == pytest.approx(row["w"], abs=1e-6), f"{block}: {name} w"
                assert length == pytest.approx(row["l"], abs=1e-6), f"{block}: {name} l"
                assert fingers == row["ng"], f"{block}: {name} ng"
                covered.add(name)
        assert not set(netlist) - covered, f"{block}: not in the sizing table: {sorted(set(netlist) - covered)}"


def test_a_size_off_the_table_is_caught(tmp_path):
    (tmp_path / "demo.csv").write_text("device,type,id_ua,gmid,l_um,w_um,ng\nXM1,n,10,12,2.0,,1\n")
    rows = size.all_sizes(folder=tmp_path)["demo"]
    doubled = rows[0]["w"] * 2
    (tmp_path / "demo.sp").write_text(f".subckt demo A B\nXM1 A B B B sg13_hv_nmos w={doubled}u l=2u ng=1\n.ends\n")
    assert devices(tmp_path / "demo.sp")["XM1"][1] != pytest.approx(rows[0]["w"], abs=1e-6)


def test_a_length_off_the_grid_fails(tmp_path):
    (tmp_path / "demo.csv").write_text("device,type,id_ua,gmid,l_um,w_um,ng\nXM1,n,10,12,2.5,,1\n")
    with pytest.raises(ValueError, match="table length"):
        size.all_sizes(folder=tmp_path)


def test_a_gmid_out_of_reach_fails(tmp_path):
    (tmp_path / "demo.csv").write_text("device,type,id_ua,gmid,l_um,w_um,ng\nXM1,p,10,60,1.0,,1\n")
    with pytest.raises(ValueError, match="outside"):
        size.all_sizes(folder=tmp_path)


def test_width_scales_with_current():
    tables = {"n": size.load_table(ROOT / "build/gmid/nmos.csv")}
    row = dict(device="X", type="n", id_ua="10", gmid="12", l_um="1.0", w_um="")
    single = size.size_row(row, tables)[0]
    double = size.size_row(dict(row, id_ua="20"), tables)[0]
    assert double == pytest.approx(2 * single, abs=0.02)
