"""Our Z capacitance check on results built here, and on ngspice runs of sg13g2_ebufn_2 with the driver off and on."""

import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import jinja2
import pytest

from ubet import decks, kit
from ubet.checks import z_capacitance
from ubet.checks.z_capacitance import CheckError, Row
from ubet.timing import capacitance
from ubet.timing.cells import tristate_cell

ROOT = Path(__file__).resolve().parent.parent
TIMING_TOML = ROOT / "config" / "timing.toml"
TEMPLATE = ROOT / "src" / "ubet" / "templates" / "zcap.sp.j2"
FAULT = ROOT / "tests" / "faults" / "z_capacitance_driver_on.patch"
BOUND = 1.5
CELL = "sg13g2_ebufn_2"
THRESHOLDS = {"rise": 0.5, "fall": 0.5}
with open(TIMING_TOML, "rb") as handle:
    BOUND_FF = tomllib.load(handle)["checks"]["z_capacitance_bound_ff"]


def result(rise=(5.0, 5.0), fall=(5.0, 5.0), ac=(5.0, 5.0), ac_fall=None, cell="case_a"):
    """Figures given in fF, stored in pF as the measurement stores them; ac holds both edges unless ac_fall is
    given."""
    ac_fall = ac if ac_fall is None else ac_fall
    return {"cell": cell, "a_levels": {str(level): {"rise_pf": 1e-3 * rise[level], "fall_pf": 1e-3 * fall[level],
                                                    "ac_rise_pf": 1e-3 * ac[level], "ac_fall_pf": 1e-3 * ac_fall[level]}
                                       for level in (0, 1)}}


def failing(rows):
    return [(row.cell, row.a_level, row.edge) for row in rows if not row.passed]


def written(rows):
    return [(row.cell, row.a_level, row.edge) for row in rows if row.written]


# rows

def test_rows_are_in_ff_in_cell_level_and_edge_order():
    rows, passed = z_capacitance.check({"case_b": result(cell="case_b"),
                                        "case_a": result(rise=(5.2, 4.6), fall=(4.9, 5.3), ac=(5.0, 4.8),
                                                         ac_fall=(5.1, 4.7))}, BOUND)
    assert passed
    assert [(row.cell, row.a_level, row.edge) for row in rows] == [
        (cell, level, edge) for cell in ("case_a", "case_b") for level in ("0", "1") for edge in ("rise", "fall")]
    assert rows[0] == Row("case_a", "0", "rise", pytest.approx(5.2), pytest.approx(5.0), pytest.approx(0.2), 1.5,
                          True, True)
    assert rows[3] == Row("case_a", "1", "fall", pytest.approx(5.3), pytest.approx(4.7), pytest.approx(0.6), 1.5,
                          True, True)
    assert rows[1].difference_ff == pytest.approx(-0.2) and not rows[1].written
    assert written(rows) == [("case_a", "0", "rise"), ("case_a", "1", "fall"), ("case_b", "0", "rise"),
                             ("case_b", "0", "fall"), ("case_b", "1", "rise"), ("case_b", "1", "fall")]


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above", "below"])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_bound_on_each_edge_and_level(level, edge, sign, factor, passes):
    # the other level of that edge is smaller, so the moved row is the written one
    transient = {"rise": [5.0, 5.0], "fall": [5.0, 5.0]}
    transient[edge][1 - level] = 3.0
    ac = {"rise": [5.0, 5.0], "fall": [5.0, 5.0]}
    ac[edge][level] = 5.0 - sign * factor * BOUND
    rows, passed = z_capacitance.check({"case_a": result(rise=transient["rise"], fall=transient["fall"],
                                                         ac=ac["rise"], ac_fall=ac["fall"])}, BOUND)
    assert passed is passes
    assert ("case_a", str(level), edge) in written(rows)
    assert ("case_a", str(1 - level), edge) not in written(rows)
    assert [key for key in failing(rows) if key in written(rows)] == ([] if passes else [("case_a", str(level), edge)])


@pytest.mark.parametrize("order", ["a fails", "b fails"])
def test_unequal_cells_in_both_orders_fail_only_the_missed_row(order):
    def good(cell):
        return result(rise=(5.4, 4.7), fall=(4.8, 5.2), cell=cell)

    def bad(cell):
        return result(fall=(5.0, 6.6), cell=cell)

    if order == "a fails":
        cells = {"case_a": bad("case_a"), "case_b": good("case_b")}
    else:
        cells = {"case_a": good("case_a"), "case_b": bad("case_b")}
    rows, passed = z_capacitance.check(cells, BOUND)
    assert not passed
    assert failing(rows) == [("case_a" if order == "a fails" else "case_b", "1", "fall")]


@pytest.mark.parametrize("missed", ["0", "1"])
def test_unequal_levels_in_both_orders_fail_only_the_missed_level(missed):
    rise = (7.0, 5.0) if missed == "0" else (5.0, 7.0)
    rows, passed = z_capacitance.check({"case_a": result(rise=rise)}, BOUND)
    assert not passed
    assert failing(rows) == [("case_a", missed, "rise")]


@pytest.mark.parametrize("order", ["larger at 0", "larger at 1"])
def test_only_the_level_of_the_larger_figure_is_gated(order):
    """The smaller level lies 3 fF under its AC figure, as a lagging internal node leaves it, and is not written."""
    rise, ac = ((7.0, 3.0), (6.5, 6.0)) if order == "larger at 0" else ((3.0, 7.0), (6.0, 6.5))
    rows, passed = z_capacitance.check({"case_a": result(rise=rise, ac=ac, fall=(6.0, 6.0), ac_fall=(6.0, 6.0))},
                                       BOUND)
    larger, smaller = ("0", "1") if order == "larger at 0" else ("1", "0")
    assert passed
    assert ("case_a", larger, "rise") in written(rows) and ("case_a", smaller, "rise") not in written(rows)
    assert failing(rows) == [("case_a", smaller, "rise")]


def test_equal_figures_at_both_levels_are_both_gated():
    rows, passed = z_capacitance.check({"case_a": result(rise=(7.0, 7.0), ac=(7.0, 5.0), ac_fall=(5.0, 5.0))}, BOUND)
    assert not passed
    assert ("case_a", "1", "rise") in written(rows)
    assert failing(rows) == [("case_a", "1", "rise")]


def test_driver_left_on_fails_although_the_mean_of_rise_and_fall_equals_the_ac_figure():
    rows, passed = z_capacitance.check({"case_a": result(rise=(6.6, 5.0), fall=(3.4, 5.0))}, BOUND)
    assert not passed
    assert [key for key in failing(rows) if key in written(rows)] == [("case_a", "0", "rise")]


@pytest.mark.parametrize("factor, passes", [(1.001, True), (0.999, False)], ids=["above", "under"])
def test_ac_figure_must_exceed_twice_the_bound(factor, passes):
    value = 2.0 * BOUND * factor
    rows, passed = z_capacitance.check({"case_a": result(rise=(value, 0.5 * value), fall=(value, 0.5 * value),
                                                         ac=(value, 5.0))}, BOUND)
    assert passed is passes
    assert [key for key in failing(rows) if key in written(rows)] == (
        [] if passes else [("case_a", "0", "rise"), ("case_a", "0", "fall")])


@pytest.mark.parametrize("figures", [
    {"rise": (-0.1, 5.0)}, {"fall": (5.0, -0.1)}, {"rise": (0.0, 5.0)},
    {"ac": (5.0, -5.0), "rise": (5.0, -5.0), "fall": (5.0, -5.0)}, {"ac": (5.0, -5.0)},
], ids=["negative-rise", "negative-fall", "zero-rise", "negative-ac", "negative-ac-not-written"])
def test_negative_figures_fail_on_any_row(figures):
    rows, passed = z_capacitance.check({"case_a": result(**figures)}, BOUND)
    assert not passed


# missing and garbled input

@pytest.mark.parametrize("change, message", [
    (lambda r: r["a_levels"].pop("1"), "case_a: no figures at A level 1"),
    (lambda r: r["a_levels"].update({0: r["a_levels"].pop("0")}), "case_a: no figures at A level 0"),
    (lambda r: r["a_levels"].update({"2": r["a_levels"]["0"]}), r"case_a: unknown A levels \['2'\]"),
    (lambda r: r["a_levels"]["0"].pop("fall_pf"), "case_a A=0: no fall figure"),
    (lambda r: r["a_levels"]["1"].pop("rise_pf"), "case_a A=1: no rise figure"),
    (lambda r: r["a_levels"]["1"].pop("ac_rise_pf"), "case_a A=1: no ac_rise figure"),
    (lambda r: r["a_levels"]["0"].pop("ac_fall_pf"), "case_a A=0: no ac_fall figure"),
    (lambda r: r["a_levels"]["0"].update({"rise_pf": "5 fF"}), "case_a A=0 rise: '5 fF' is not a number"),
    (lambda r: r["a_levels"]["0"].update({"fall_pf": None}), "case_a A=0 fall: None is not a number"),
    (lambda r: r["a_levels"]["1"].update({"ac_fall_pf": math.nan}), "case_a A=1 ac_fall: nan is not a finite number"),
    (lambda r: r["a_levels"]["1"].update({"rise_pf": math.inf}), "case_a A=1 rise: inf is not a finite number"),
    (lambda r: r["a_levels"]["1"].update({"rise_pf": True}), "case_a A=1 rise: True is not a number"),
    (lambda r: r["a_levels"].update({"1": [5.0, 5.0, 5.0]}), "case_a A=1: .* is not a dict of figures"),
    (lambda r: r["a_levels"].clear(), "case_a: no figures at A level 0, 1"),
    (lambda r: r.pop("a_levels"), "case_a: no A levels"),
    (lambda r: r.update({"cell": "nokit"}), "case_a: the result is of 'nokit'"),
], ids=["no-level-1", "number-key", "extra-level", "no-fall", "no-rise", "no-ac-rise", "no-ac-fall", "text", "none",
        "nan", "inf", "bool", "list", "no-levels", "absent", "other-cell"])
def test_missing_or_garbled_result_fails(change, message):
    bad = result()
    change(bad)
    with pytest.raises(CheckError, match=message):
        z_capacitance.check({"case_b": result(cell="case_b"), "case_a": bad}, BOUND)


@pytest.mark.parametrize("results", [{}, None, [], "case_a", {"case_a": None}, {"case_a": [1.0]}],
                         ids=["empty", "none", "list", "text", "none-result", "list-result"])
def test_empty_or_unreadable_input_fails(results):
    with pytest.raises(CheckError):
        z_capacitance.check(results, BOUND)


@pytest.mark.parametrize("bound", [0.0, -1.5, math.nan, math.inf, "1.5", None, True])
def test_garbled_bound_fails(bound):
    with pytest.raises(CheckError, match="bound"):
        z_capacitance.check({"case_a": result()}, bound)


# ngspice runs of one cell

@pytest.fixture(scope="module")
def cell_inputs(tmp_path_factory):
    real_kit = kit.Kit()
    corner = kit.load_corners(TIMING_TOML, ["tt"])[0]
    build = tmp_path_factory.mktemp("zcap")
    header, netlist = capacitance.inputs(real_kit, corner, CELL, build)
    return build, real_kit, corner, tristate_cell(real_kit, CELL), header, netlist


def measure(cell_inputs, name, enable_level=None):
    build, real_kit, corner, cell, header, netlist = cell_inputs
    return capacitance.measure_z(build / name, cell, corner, header, netlist, real_kit.spiceinit_path,
                                 THRESHOLDS, enable_level=enable_level)


def report(rows):
    return "; ".join(f"{row.cell} A={row.a_level} {row.edge}: {row.transient_ff:.3f} against {row.ac_ff:.3f} fF"
                     for row in rows)


def test_driver_off_passes_with_the_stated_bound(cell_inputs):
    results = measure(cell_inputs, "off")
    rows, passed = z_capacitance.check({CELL: results}, BOUND_FF)
    assert passed, report(rows)
    assert len(rows) == 4 and len([row for row in rows if row.written]) == 2
    smallest = min(min(row.transient_ff, row.ac_ff) for row in rows if row.written)
    assert BOUND_FF < 0.5 * smallest, report(rows)


def test_driver_on_by_the_template_enable_level_fails(cell_inputs):
    cell = cell_inputs[3]
    results = measure(cell_inputs, "on", enable_level=cell.enable_on)
    assert results["enable_level"] == 0
    rows, passed = z_capacitance.check({CELL: results}, BOUND_FF)
    assert not passed
    assert all(abs(row.difference_ff) > 100.0 for row in rows), report(rows)


def test_driver_on_patch_applies_and_fails_the_check(cell_inputs, tmp_path, monkeypatch):
    assert FAULT.read_text().startswith("Deliberate test bug, not a fix")
    copy = tmp_path / "src" / "ubet" / "templates" / "zcap.sp.j2"
    copy.parent.mkdir(parents=True)
    shutil.copy(TEMPLATE, copy)
    applied = subprocess.run(["patch", "-p1"], input=FAULT.read_text(), text=True, cwd=tmp_path, capture_output=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "venable {{ enable }} 0 dc 0\n" in copy.read_text()

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(copy.parent), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    monkeypatch.setattr(decks, "ENVIRONMENT", environment)
    results = measure(cell_inputs, "patched")
    assert "\nvenable te_b 0 dc 0\n" in (cell_inputs[0] / "patched" / "deck.sp").read_text()
    rows, passed = z_capacitance.check({CELL: results}, BOUND_FF)
    assert not passed
    assert all(not row.passed for row in rows if row.written), report(rows)
