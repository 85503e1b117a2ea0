"""The fixed bus views: the Verilog models pass our Verilog check against the fixed library, each at the point that
its first line states."""

import re
from pathlib import Path

from ubet.checks import verilog

VIEWS = Path(__file__).resolve().parent / "cases" / "bus_views"
POINT = re.compile(r"// (\w+) from ubet_tt\.lib: delays at input slew (\d+\.\d+) ns and external load (\d+\.\d+) pF;")


def points():
    found = {}
    for model in sorted((VIEWS / "verilog").glob("*.v")):
        match = POINT.match(model.read_text())
        assert match and match.group(1) == model.stem, model
        found[model.stem] = (float(match.group(2)), float(match.group(3)))
    return found


def test_the_fixed_models_pass_the_verilog_check_with_their_ifnone_paths():
    chosen = points()
    assert sorted(chosen) == ["sg13g2_a21oi_1", "sg13g2_ebufn_2", "sg13g2_einvn_2", "sg13g2_inv_1", "sg13g2_mux2_1",
                              "sg13g2_nand2_1"]
    result = verilog.check(VIEWS / "verilog", VIEWS / "ubet_tt.lib", sorted(chosen), chosen)
    assert result.passed and result.messages == []
    # the a21oi's B1 and each pin of the mux have only conditional paths
    assert sorted({(row.cell, row.path) for row in result.rows if row.path.startswith("ifnone")}) == [
        ("sg13g2_a21oi_1", "ifnone (B1 => Y)"), ("sg13g2_mux2_1", "ifnone (A0 => X)"),
        ("sg13g2_mux2_1", "ifnone (A1 => X)"), ("sg13g2_mux2_1", "ifnone (S => X)")]
