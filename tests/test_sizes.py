import fnmatch
import re
import sys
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


# landing-driver copies in the bias block and the receiving diodes they copy
COPIES = {
    "XMC1*": ("input_stage", "XMB"), "XRC1*": ("input_stage", "XRB"),
    "XMC3*": ("output_stage", "XMND"), "XRC3*": ("output_stage", "XRND"),
    "XMC5*": ("input_stage", "XMBT"), "XRC5*": ("input_stage", "XRBT"),
    "XMC6*": ("output_stage", "XMPD"), "XRC6*": ("output_stage", "XRPD"),
    "XMC8*": ("bias", "XMPDB"),
}
# the trim line's copy is short on purpose, so it lands fast, and copies no device
NOT_COPIES = {"XMC7"}


def instances(path):
    found = {}
    for raw in path.read_text().splitlines():
        words = raw.split(";")[0].split()
        if words and words[0][0] in "Xx":
            params = {key: value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            model = [word for word in words if "=" not in word][-1]
            found[words[0]] = (model, params)
    return found


def test_every_landing_copy_equals_its_diode():
    bias = instances(ROOT / "cells/bias.sp")
    copies = [name for name in bias if re.fullmatch(r"X[MR]C\d+[A-Z]?", name) and name not in NOT_COPIES]
    assert copies
    for name in copies:
        patterns = [pattern for pattern in COPIES if fnmatch.fnmatch(name, pattern)]
        assert patterns, f"{name} copies no listed device"
        block, original = COPIES[patterns[0]]
        model, params = instances(ROOT / "cells" / f"{block}.sp")[original]
        copy_model, copy_params = bias[name]
        assert copy_model == model, f"{name} is not a {model} like {block} {original}"
        for key in ("w", "l", "ng"):
            assert copy_params.get(key, "1") == params.get(key, "1"), f"{name} {key} differs from {block} {original}"


def test_a_changed_diode_breaks_its_copies(tmp_path, monkeypatch):
    text = (ROOT / "cells/output_stage.sp").read_text().replace("XMND NB3 NB3 SND VSS sg13_hv_nmos w=5.06u",
                                                               "XMND NB3 NB3 SND VSS sg13_hv_nmos w=5.5u")
    assert "w=5.5u" in text
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in (ROOT / "cells").glob("*.sp"):
        (folder / path.name).write_text(path.read_text())
    (folder / "output_stage.sp").write_text(text)
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(AssertionError, match="XMC3A w differs"):
        test_every_landing_copy_equals_its_diode()
