"""Short tests of ubet.kit: the real kit at $PDK_ROOT/ihp-sg13g2, and small kits and snippets written here."""

import os
import re
from pathlib import Path

import pytest

from ubet import kit

ROOT = Path(__file__).resolve().parent.parent
CELLS_TOML = ROOT / "config" / "cells.toml"
CORNERS_TOML = ROOT / "config" / "corners.toml"

TRISTATE = ["sg13g2_ebufn_2", "sg13g2_ebufn_4", "sg13g2_ebufn_8",
            "sg13g2_einvn_2", "sg13g2_einvn_4", "sg13g2_einvn_8"]


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


# --- selection on the real kit ---------------------------------------------------------------

def test_cells_toml_selects_six_tristate_cells_then_mux_then_aoi(real_kit):
    chosen = real_kit.select(kit.load_cells(CELLS_TOML))
    assert chosen == TRISTATE + ["sg13g2_mux2_1", "sg13g2_a21oi_1"]


def test_liberty_selection_adds_the_mapping_cells_last(real_kit):
    chosen = real_kit.select(kit.load_cells(CELLS_TOML), liberty=True)
    assert chosen == TRISTATE + ["sg13g2_mux2_1", "sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1"]


def test_sighold_is_not_tristate(real_kit):
    assert "sg13g2_sighold" in real_kit.cells
    assert not real_kit.is_tristate("sg13g2_sighold")
    assert "sg13g2_sighold" not in real_kit.select(kit.load_cells(CELLS_TOML))


def test_made_up_cell_name_raises_naming_the_cell(real_kit):
    with pytest.raises(kit.KitError, match="nokit_inv_1"):
        real_kit.check_cell("nokit_inv_1")


def test_named_rule_with_made_up_cell_raises(real_kit):
    config = {"role": [{"name": "extra", "rule": "named", "cells": ["nokit_inv_1"]}]}
    with pytest.raises(kit.KitError, match="nokit_inv_1"):
        real_kit.select(config)


def test_pattern_that_matches_nothing_raises(real_kit):
    config = {"role": [{"name": "mux", "rule": "smallest", "pattern": r"nokit_mux2_\d+"}]}
    with pytest.raises(kit.KitError, match=r"role mux: no cell"):
        real_kit.select(config)


def test_unknown_rule_raises(real_kit):
    config = {"role": [{"name": "mux", "rule": "nokit", "pattern": r"sg13g2_mux2_\d+"}]}
    with pytest.raises(kit.KitError, match="unknown rule 'nokit'"):
        real_kit.select(config)


# --- a small kit written here ----------------------------------------------------------------

def write_kit(root, cells, skip=None):
    """A kit tree under root with the given cells {name: [(model, w), ...]}; skip leaves one file out."""
    library = root / "libs.ref" / kit.LIBRARY
    files = {
        "celllist": library / "doc" / f"{kit.LIBRARY}.celllist",
        "spice": library / "spice" / f"{kit.LIBRARY}.spice",
        "verilog": library / "verilog" / f"{kit.LIBRARY}.v",
        "spiceinit": root / "libs.tech" / "ngspice" / ".spiceinit",
        "lef": library / "lef" / f"{kit.LIBRARY}.lef",
    }
    spice, verilog, lef = [], [], []
    for name, devices in cells.items():
        spice.append(f".subckt {name} Z A VDD VSS")
        for i, (model, width) in enumerate(devices):
            rail = "VSS" if model.endswith("nmos") else "VDD"
            spice.append(f"X{i} Z A {rail} {rail} {model} w={width} l=0.13u ng=1 m=1")
        spice.append(".ends")
        verilog += [f"module {name} (Z, A);", "  output Z;", "  input A;", "  not (Z, A);", "endmodule"]
        lef += [f"MACRO {name}", "  SIZE 0.96 BY 3.78 ;", f"END {name}"]
    texts = {"celllist": "\n".join(cells) + "\n", "spice": "\n".join(spice) + "\n",
             "verilog": "\n".join(verilog) + "\n", "spiceinit": "* empty\n", "lef": "\n".join(lef) + "\n"}
    for key, path in files.items():
        if key == skip:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(texts[key])
    return files


def test_empty_folder_is_no_kit(tmp_path):
    with pytest.raises(kit.KitError, match=re.escape(f"kit file missing: {tmp_path}")):
        kit.Kit(root=tmp_path)


@pytest.mark.parametrize("missing", ["celllist", "spice", "verilog", "spiceinit", "lef"])
def test_missing_kit_file_raises_naming_it(tmp_path, missing):
    files = write_kit(tmp_path, {"nokit_inv_1": [("sg13_lv_nmos", "1u")]}, skip=missing)
    with pytest.raises(kit.KitError, match=re.escape(str(files[missing]))):
        kit.Kit(root=tmp_path)


N, P = "sg13_lv_nmos", "sg13_lv_pmos"
# (fewer transistors but wider) against (more transistors but narrower): the count decides
FEWER = {"winner": [(N, "10u"), (P, "10u")], "loser": [(N, "0.2u"), (P, "0.2u"), (N, "0.2u"), (P, "0.2u")]}
# equal count, unequal total width: the width decides
NARROWER = {"winner": [(N, "1u"), (P, "1u")], "loser": [(N, "1u"), (P, "1.5u")]}


@pytest.mark.parametrize("case", [FEWER, NARROWER], ids=["fewer-transistors", "less-width"])
@pytest.mark.parametrize("winner_first", [True, False], ids=["winner-listed-first", "winner-listed-second"])
def test_smallest_takes_fewest_transistors_then_least_width(tmp_path, case, winner_first):
    winner, loser = ("nokit_mux2_1", "nokit_mux2_2") if winner_first else ("nokit_mux2_2", "nokit_mux2_1")
    write_kit(tmp_path, dict(sorted({winner: case["winner"], loser: case["loser"]}.items())))
    small = kit.Kit(root=tmp_path)
    assert small.cells == ["nokit_mux2_1", "nokit_mux2_2"]
    config = {"role": [{"name": "mux", "rule": "smallest", "pattern": r"nokit_mux2_\d+"}]}
    assert small.select(config) == [winner]


# --- device sizes ----------------------------------------------------------------------------

SCALE = {"u": 1e-6, "n": 1e-9}


def plain_number(text):
    match = re.fullmatch(r"([0-9.]+)([un])", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def test_device_sizes_of_ebufn_2_match_its_subcircuit_text(real_kit):
    text = real_kit.spice_path.read_text()
    block = re.search(r"^\.subckt sg13g2_ebufn_2 .*?^\.ends", text, re.S | re.M | re.I).group(0)
    expected = set()
    for line in block.splitlines():
        match = re.match(r"^X\S+(?: \S+){4} (sg13_lv_(n|p)mos) .*\bw=(\S+) l=(\S+) ng=(\d+)", line)
        if match:
            expected.add((match.group(2) + "mos", plain_number(match.group(3)),
                          plain_number(match.group(4)), int(match.group(5))))
    assert len(expected) == 4        # two nMOS and two pMOS sizes, as the kit draws them
    found = real_kit.devices(["sg13g2_ebufn_2"])
    assert len(found) == len(expected)
    for device, (kind, width, length, fingers) in zip(found, sorted(expected)):
        assert device.kind == kind
        assert device.width == pytest.approx(width, rel=1e-12)
        assert device.length == pytest.approx(length, rel=1e-12)
        assert device.fingers == fingers


@pytest.mark.parametrize("line, complaint", [
    ("XN0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2", "has m = 2"),
    ("XN0 Z A VSS VSS sg13_lv_nmos l=0.13u ng=1", "has no 'w'"),
    ("XN0 Z A VSS VSS sg13_lv_nmos w=1u ng=1", "has no 'l'"),
], ids=["m=2", "no-w", "no-l"])
def test_devices_of_refuses(line, complaint):
    circuit = kit.read_subcircuits(f".subckt nokit_inv_1 Z A VDD VSS\n{line}\n.ends\n")["nokit_inv_1"]
    with pytest.raises(kit.KitError, match=f"nokit_inv_1: instance XN0 {complaint}"):
        kit.devices_of(circuit)


@pytest.mark.parametrize("text, value", [
    ("0.13u", 0.13e-6), ("1e-6", 1e-6), ("2meg", 2e6), ("5f", 5e-15)])
def test_spice_number(text, value):
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-15)


def test_garbled_spice_number_raises():
    with pytest.raises(kit.KitError, match=re.escape("'1.3.u'")):
        kit.spice_number("1.3.u")


# --- Verilog primitives ----------------------------------------------------------------------

def module(gate):
    text = f"module nokit_ebufn_1 (Z, A, TE_B);\n  output Z;\n  input A, TE_B;\n  {gate}\nendmodule\n"
    return kit.read_primitives(text)["nokit_ebufn_1"]


def test_bufif0_with_signal_enable_is_tristate():
    found = module("bufif0 (Z, A, TE_B);")
    assert found.outputs == {"Z"}
    assert found.gates == (("bufif0", ("Z", "A", "TE_B")),)
    assert kit.drives_tristate(found)


def test_bufif0_with_constant_enable_is_not_tristate():
    found = module("bufif0 (Z, A, 1'b0);")
    assert found.gates == (("bufif0", ("Z", "A", "1'b0")),)
    assert not kit.drives_tristate(found)


def test_bufif0_with_strengths_and_instance_name_is_read():
    found = module("bufif0 (strong0,strong1) b(Z, A, TE_B);")
    assert found.gates == (("bufif0", ("Z", "A", "TE_B")),)
    assert kit.drives_tristate(found)


# --- corners ---------------------------------------------------------------------------------

def test_five_corners_at_1v2_and_27c():
    corners = kit.load_corners(CORNERS_TOML)
    assert [c.name for c in corners] == ["tt", "ss", "ff", "sf", "fs"]
    for corner in corners:
        assert corner.vdd == 1.2
        assert corner.temperature == 27.0
        assert (str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"),
                f"mos_{corner.process}") in corner.libraries


def test_unknown_corner_raises():
    with pytest.raises(kit.KitError, match="no corner named nokit"):
        kit.load_corners(CORNERS_TOML, ["tt", "nokit"])


def test_models_path_with_unset_variable_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("NOKIT_MODELS", raising=False)
    path = tmp_path / "corners.toml"
    path.write_text('models = "$NOKIT_MODELS/models"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\n'
                    'vdd = 1.2\ntemp = 27\nlibraries = [["cornerMOSlv.lib", "mos_tt"]]\n')
    with pytest.raises(kit.KitError, match="unset variable"):
        kit.load_corners(path)


# --- LEF sizes and drive ---------------------------------------------------------------------

LEF = """PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE CoreSite
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN A
  END A
END nokit_inv_1

MACRO nokit_ebufn_2
  SIZE 4.8 BY 3.78 ;
END nokit_ebufn_2
"""


def test_lef_sizes_skip_property_definitions_and_sites():
    assert kit.read_lef_sizes(LEF) == {"nokit_inv_1": (0.96, 3.78), "nokit_ebufn_2": (4.8, 3.78)}


@pytest.mark.parametrize("text, complaint", [
    (LEF.replace("SIZE 4.8 BY 3.78 ;", "SIZE 4.8 3.78 ;"), "is not 'SIZE w BY h ;'"),
    (LEF.replace("SIZE 4.8 BY 3.78 ;", "SIZE 4.8 BY x ;"), "is not a number pair"),
    (LEF.replace("  SIZE 4.8 BY 3.78 ;\n", ""), "MACRO nokit_ebufn_2 has no SIZE"),
    (LEF.replace("END nokit_ebufn_2\n", ""), "MACRO nokit_ebufn_2 has no END"),
    (LEF.replace("END PROPERTYDEFINITIONS\n", ""), "PROPERTYDEFINITIONS has no END"),
    (LEF.replace("  SIZE 4.8 BY 3.78 ;\n", "  SIZE 4.8 BY 3.78 ;\n  SIZE 4.8 BY 3.78 ;\n"), "second SIZE"),
], ids=["no BY", "not a number", "no SIZE", "no END", "open definitions", "two sizes"])
def test_garbled_lef_fails(text, complaint):
    with pytest.raises(kit.KitError, match=re.escape(complaint)):
        kit.read_lef_sizes(text, "nokit.lef")


def test_area_of_ebufn_2_is_its_lef_size(real_kit):
    # 4.8 um by 3.78 um in the kit's LEF
    assert real_kit.area("sg13g2_ebufn_2") == pytest.approx(18.144, rel=1e-12)


def test_drive_comes_from_the_name(real_kit):
    assert [real_kit.drive(c) for c in ("sg13g2_ebufn_2", "sg13g2_einvn_8", "sg13g2_mux2_1")] == [2, 8, 1]


def test_area_of_a_made_up_cell_fails(real_kit):
    with pytest.raises(kit.KitError, match="nokit_ebufn_2 is not a cell"):
        real_kit.area("nokit_ebufn_2")
