"""The OpenSTA view: its writer on records made here, and our check with OpenSTA on a small library of ours."""

import copy
import os
import re
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ubet import kit
from ubet.checks import opensta
from ubet.checks import sta_view as view_check
from ubet.checks.sta_view import CheckError, Row
from ubet.timing import header as header_module
from ubet.views import liberty, sta_view
from ubet.views.sta_view import StaViewError

ROOT = Path(__file__).resolve().parent.parent
CAPTURED = ROOT / "tests" / "cases" / "sta_view" / "ebufn_2.txt"
SCRIPT = ROOT / "sta" / "dcalc.tcl"
TIMING_TOML = ROOT / "config" / "timing.toml"
SHIPPED = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RUN = "test run: records made in tests/test_sta_view.py, no simulator"
CELL = "case_ebufn_2"
LOGIC = "case_buf_1"
Z_RISE, Z_FALL = 0.0047121, 0.0057647
TYPES = ("combinational", "three_state_enable", "three_state_disable")

# Axes of each group and edge. Every table is d + a s + b l + c s l + e s^2 + f l^2 with its own d, so no two
# corners of a table are equal and the bilinear lookup is not exact between grid points.
AXES = {
    ("combinational", "rise"): ([0.02, 0.1, 0.5], [0.002, 0.03, 0.3]),
    ("combinational", "fall"): ([0.03, 0.12, 0.6], [0.004, 0.05, 0.32]),
    ("three_state_enable", "rise"): ([0.015, 0.2, 0.7], [0.003, 0.04, 0.25]),
    ("three_state_enable", "fall"): ([0.025, 0.15, 0.55], [0.002, 0.06, 0.28]),
    ("three_state_disable", "rise"): ([0.02, 0.3, 0.65], [0.002, 0.08, 0.3]),
    ("three_state_disable", "fall"): ([0.01, 0.25, 0.6], [0.003, 0.07, 0.26]),
}
COEFFICIENTS = {"delay_ns": (0.2, 0.9, 0.3, 0.1, 0.4), "transition_ns": (0.15, 1.1, 0.2, 0.05, 0.6),
                "energy_pj": (0.001, 0.0005, 0.0002, 0.0001, 0.0003)}
# off the grid of every table above; the last pair lies in the last interval of both axes of each
POINTS = [(0.0431, 0.0123), (0.2213, 0.0457), (0.4213, 0.2017)]

# the arcs that OpenSTA reports for a buffer with an active-low enable
BUFFER_ARCS = {"A ^ -> Z ^": ("combinational", "rise"), "A v -> Z v": ("combinational", "fall"),
               "TE_B v -> Z Z1": ("three_state_enable", "rise"), "TE_B v -> Z Z0": ("three_state_enable", "fall"),
               "TE_B ^ -> Z 0Z": ("three_state_disable", "rise"), "TE_B ^ -> Z 1Z": ("three_state_disable", "fall")}


def values(key, offset, slews, loads):
    a, b, c, e, f = COEFFICIENTS[key]
    return [[round(offset + a * s + b * l + c * s * l + e * s * s + f * l * l, 6) for l in loads] for s in slews]


def edge_table(timing_type, edge, number):
    slews, loads = AXES[(timing_type, edge)]
    return {"slews_ns": slews, "loads_pf": loads, "delay_ns": values("delay_ns", 0.011 + 0.007 * number, slews, loads),
            "transition_ns": values("transition_ns", 0.005 + 0.003 * number, slews, loads)}


def energy_table(timing_type, edge, number):
    slews, loads = AXES[(timing_type, edge)]
    return {"slews_ns": slews, "loads_pf": loads, "energy_pj": values("energy_pj", 0.004 + 0.0003 * number, slews,
                                                                        loads)}


def tristate_record():
    arcs = []
    for number, (timing_type, related, sense) in enumerate((("combinational", "A", "positive_unate"),
                                                             ("three_state_enable", "TE_B", "negative_unate"),
                                                             ("three_state_disable", "TE_B", "positive_unate"))):
        energy = None
        if timing_type != "three_state_disable":
            energy = {edge: energy_table(timing_type, edge, 2 * number + side)
                      for side, edge in enumerate(("rise", "fall"))}
        arcs.append({"related_pin": related, "pin": "Z", "timing_type": timing_type, "timing_sense": sense,
                     "when": "", "sdf_cond": "", "energy": energy,
                     **{edge: edge_table(timing_type, edge, 2 * number + side)
                        for side, edge in enumerate(("rise", "fall"))}})
    return {"cell": CELL, "corner": "tt", "area_um2": 17.5321, "function": "A", "three_state": "TE_B", "output": "Z",
            "pins": {"A": input_pin(0.0020913, 0.0021962), "TE_B": input_pin(0.0036217, 0.0032905),
                     "Z": {"direction": "output", "capacitance_pf": 0.0052384, "rise_capacitance_pf": Z_RISE,
                           "fall_capacitance_pf": Z_FALL}},
            "arcs": arcs, "leakage": leakage()}


def logic_record():
    arc = {"related_pin": "A", "pin": "X", "timing_type": "combinational", "timing_sense": "positive_unate",
           "when": "", "sdf_cond": "", "rise": edge_table("combinational", "rise", 7),
           "fall": edge_table("combinational", "fall", 8),
           "energy": {"rise": energy_table("combinational", "rise", 7),
                      "fall": energy_table("combinational", "fall", 8)}}
    return {"cell": LOGIC, "corner": "tt", "area_um2": 5.4432, "function": "A", "three_state": None, "output": "X",
            "pins": {"A": input_pin(0.0016044, 0.0015718), "X": {"direction": "output"}}, "arcs": [arc],
            "leakage": {"cell_leakage_power": 150.5, "states": [{"when": "!A", "value": 120.25},
                                                                  {"when": "A", "value": 180.75}]}}


def input_pin(rise, fall):
    low, high = sorted((rise, fall))
    return {"direction": "input", "capacitance_pf": round(0.5 * (rise + fall), 7), "rise_capacitance_pf": rise,
            "fall_capacitance_pf": fall, "rise_capacitance_range_pf": [round(0.97 * rise, 7), rise],
            "fall_capacitance_range_pf": [round(0.98 * fall, 7), fall]}


def leakage():
    states = [("!A&!TE_B", 186.5), ("!A&TE_B", 140.25), ("A&!TE_B", 290.0), ("A&TE_B", 330.75)]
    return {"cell_leakage_power": sum(value for _, value in states) / 4,
            "states": [{"when": when, "value": value} for when, value in states]}


@pytest.fixture(scope="module")
def header():
    return header_module.read(os.path.expandvars(SHIPPED))


@pytest.fixture(scope="module")
def corner():
    return kit.load_corners(TIMING_TOML, ["tt"])[0]


@pytest.fixture
def records():
    return [tristate_record(), logic_record()]


@pytest.fixture(scope="module")
def written(tmp_path_factory, header, corner):
    """The library and its OpenSTA view from the records made here."""
    folder = tmp_path_factory.mktemp("written")
    records = [tristate_record(), logic_record()]
    library = liberty.write(folder / "ubet_tt.lib", header, corner, records, RUN)
    view = sta_view.write(folder / "ubet_tt.sta.lib", header, corner, records, RUN)
    return library, view


@pytest.fixture(scope="module")
def good(written, tmp_path_factory):
    library, view = written
    return view_check.check(library, view, [CELL], {CELL: POINTS}, tmp_path_factory.mktemp("good"), SCRIPT)


def plain(value):
    return str(getattr(value, "value", value)).strip('"')


def tables(text, cell):
    """(group kind, related pin, timing type, table group) -> {index_1, index_2, values} as written text."""
    library = parse_liberty(text)
    found = {}
    for pin in library.get_group("cell", cell).get_groups("pin"):
        for kind in ("timing", "internal_power"):
            for group in pin.get_groups(kind):
                key = (kind, plain(group["related_pin"]), plain(group["timing_type"]) if kind == "timing" else "")
                for table in group.groups:
                    found[key + (table.group_name,)] = {
                        "index_1": plain(table["index_1"][0]).split(", "),
                        "index_2": plain(table["index_2"][0]).split(", "),
                        "values": [plain(row) for row in table["values"]]}
    return found


def cell_text(text, cell):
    match = re.search(r"\n  cell \(" + cell + r"\) \{\n.*?\n  \}\n", text, re.S)
    assert match
    return match.group(0)


# the writer

def test_index_is_raised_by_the_z_capacitance_of_its_edge_at_one_point(header, corner, records):
    view = sta_view.shifted(records)[0]
    combinational = view["arcs"][0]
    # 0.03 + 0.0047121 and 0.05 + 0.0057647, by hand
    assert combinational["rise"]["loads_pf"][1] == 0.0347121
    assert combinational["fall"]["loads_pf"][1] == 0.0557647
    assert combinational["energy"]["rise"]["loads_pf"][1] == 0.0347121
    assert combinational["energy"]["fall"]["loads_pf"][1] == 0.0557647

    written = tables(liberty.render(header, corner, sta_view.shifted(records), RUN), CELL)
    for group in ("cell_rise", "rise_transition"):
        assert written[("timing", "A", "combinational", group)]["index_2"] == ["0.0067121", "0.0347121", "0.3047121"]
    for group in ("cell_fall", "fall_transition"):
        assert written[("timing", "A", "combinational", group)]["index_2"] == ["0.0097647", "0.0557647", "0.3257647"]
    assert written[("internal_power", "A", "", "rise_power")]["index_2"][1] == "0.0347121"
    assert written[("internal_power", "A", "", "fall_power")]["index_2"][1] == "0.0557647"


def test_every_written_index_less_z_is_the_library_index(header, corner, records):
    library = tables(liberty.render(header, corner, records, RUN), CELL)
    view = tables(liberty.render(header, corner, sta_view.shifted(records), RUN), CELL)
    assert sorted(view) == sorted(library) and len(library) == 16
    for key, table in library.items():
        capacitance = Decimal(str(Z_RISE if key[-1].startswith(("cell_rise", "rise_")) else Z_FALL))
        assert [Decimal(text) - capacitance for text in view[key]["index_2"]] == [
            Decimal(text) for text in table["index_2"]], key
        assert view[key]["index_1"] == table["index_1"] and view[key]["values"] == table["values"], key


def test_capacitance_is_added_as_written(header, corner, records):
    """A Z capacitance beyond 7 decimals is added as the library writes it."""
    records[0]["pins"]["Z"]["rise_capacitance_pf"] = 0.00471214999
    view = sta_view.shifted(records)[0]
    assert view["arcs"][0]["rise"]["loads_pf"] == [0.0067121, 0.0347121, 0.3047121]


def test_logic_cells_are_unchanged(header, corner, records):
    view = sta_view.shifted(records)
    assert view[1] == logic_record()
    assert cell_text(liberty.render(header, corner, view, RUN), LOGIC) == cell_text(
        liberty.render(header, corner, records, RUN), LOGIC)


def remove(key):
    def change(record):
        del record["pins"]["Z"][key]
    return change


def set_z(key, value):
    def change(record):
        record["pins"]["Z"][key] = value
    return change


@pytest.mark.parametrize("change, message", [
    (remove("rise_capacitance_pf"), "has no rise_capacitance_pf"),
    (remove("fall_capacitance_pf"), "has no fall_capacitance_pf"),
    (lambda record: record["pins"].pop("Z"), "no pin entry of the tri-state output 'Z'"),
    (set_z("rise_capacitance_pf", None), "rise_capacitance_pf is not a number"),
    (set_z("fall_capacitance_pf", "0.0057647"), "fall_capacitance_pf is not a number"),
    (set_z("rise_capacitance_pf", 0.0), "is not positive as written"),
    (set_z("fall_capacitance_pf", -0.0057647), "is not positive as written"),
    (set_z("rise_capacitance_pf", float("nan")), "is not finite"),
], ids=["no-rise", "no-fall", "no-pin", "rise-none", "fall-text", "rise-zero", "fall-negative", "rise-nan"])
def test_tristate_output_without_z_capacitance_fails(records, change, message):
    change(records[0])
    with pytest.raises(StaViewError, match=re.escape(message)) as error:
        sta_view.shifted(records)
    assert CELL in str(error.value)


def test_table_without_loads_fails(records):
    del records[0]["arcs"][1]["energy"]["fall"]["loads_pf"]
    with pytest.raises(StaViewError, match="case_ebufn_2: arc 1 energy fall: no loads_pf"):
        sta_view.shifted(records)


@pytest.mark.parametrize("records", [[], None, "case"])
def test_missing_records_fail(records):
    with pytest.raises(StaViewError, match="no cell records"):
        sta_view.shifted(records)


def test_library_from_the_same_records_is_unchanged(tmp_path, header, corner, records):
    before = liberty.render(header, corner, records, RUN, notes=["a note of the library"])
    kept = copy.deepcopy(records)
    path = sta_view.write(tmp_path / "ubet_tt.sta.lib", header, corner, records, RUN,
                          notes=["a note of the library"])
    assert records == kept
    assert liberty.render(header, corner, records, RUN, notes=["a note of the library"]) == before
    assert path.read_text() == liberty.render(header, corner, sta_view.shifted(records), RUN,
                                              notes=list(sta_view.NOTES) + ["a note of the library"])


def test_view_comment_says_what_the_view_is_and_keeps_the_library_notes(tmp_path, header, corner, records):
    text = sta_view.write(tmp_path / "view.lib", header, corner, records, RUN, notes=["a note of the library"])
    comment = text.read_text().split("*/")[0]
    lines = [line.removeprefix(" * ") for line in comment.splitlines() if line.strip()]
    assert lines[-len(sta_view.NOTES) - 1:] == list(sta_view.NOTES) + ["a note of the library"]
    assert "the driver's own included" in comment and "signoff's arcs check does not judge this view" in comment
    assert "raised by its rise_capacitance" in comment and "by its fall_capacitance" in comment
    assert "time with this view; characterise and judge with the library" in comment


# the report

def captured():
    return CAPTURED.read_text()


def test_captured_report_parses():
    runs = view_check.parse(captured(), "captured")
    assert list(runs) == [0] and list(runs[0]) == ["A", "TE_B"]
    arcs = {**runs[0]["A"], **runs[0]["TE_B"]}
    assert sorted(arcs) == sorted(BUFFER_ARCS)
    assert (arcs["A ^ -> Z ^"]["delay"], arcs["A ^ -> Z ^"]["slew"]) == (Decimal("0.224428"), Decimal("0.153659"))
    assert (arcs["TE_B ^ -> Z 1Z"]["delay"], arcs["TE_B ^ -> Z 1Z"]["slew"]) == (Decimal("0.037560"),
                                                                                Decimal("0.048366"))
    assert (arcs["TE_B v -> Z Z0"]["delay"], arcs["TE_B v -> Z Z0"]["slew"]) == (Decimal("0.173698"),
                                                                                Decimal("0.106520"))
    assert {label: arc["arc_type"] for label, arc in arcs.items()} == {
        label: view_check.ARC_TYPES[kind] for label, (kind, _) in BUFFER_ARCS.items()}
    assert {arc["cell"] for arc in arcs.values()} == {"sg13g2_ebufn_2"}
    found = view_check.found_arcs(runs, 0, "sg13g2_ebufn_2", BUFFER_ARCS, "captured")
    assert sorted(found) == sorted(BUFFER_ARCS)


def without_arc(text, label):
    changed, count = re.subn(re.escape(label) + r"\n.*?\.{10,}\n", "", text, flags=re.S)
    assert count == 1
    return changed


@pytest.mark.parametrize("label", sorted(BUFFER_ARCS))
def test_report_missing_an_arc_fails(label):
    runs = view_check.parse(without_arc(captured(), label), "captured")
    with pytest.raises(CheckError, match=re.escape(f"arcs missing: {label}; arcs not in the library: none")):
        view_check.found_arcs(runs, 0, "sg13g2_ebufn_2", BUFFER_ARCS, "captured")


def test_report_of_another_cell_or_run_fails():
    runs = view_check.parse(captured(), "captured")
    with pytest.raises(CheckError, match="reported of cell 'sg13g2_ebufn_2'"):
        view_check.found_arcs(runs, 0, "nokit", BUFFER_ARCS, "captured")
    with pytest.raises(CheckError, match="no report from A"):
        view_check.found_arcs(runs, 1, "sg13g2_ebufn_2", BUFFER_ARCS, "captured")


def test_report_with_an_arc_not_in_the_library_fails():
    expected = {label: kind for label, kind in BUFFER_ARCS.items() if label != "TE_B ^ -> Z 1Z"}
    runs = view_check.parse(captured(), "captured")
    with pytest.raises(CheckError, match=re.escape("arcs missing: none; arcs not in the library: TE_B ^ -> Z 1Z")):
        view_check.found_arcs(runs, 0, "sg13g2_ebufn_2", expected, "captured")


@pytest.mark.parametrize("old, new, message", [
    ("Delay = 0.224428", "Delay = 0.22x428", "Delay '0.22x428' is not a number of 6 decimals"),
    ("Delay = 0.224428", "Delay = nan", "Delay 'nan' is not a number"),
    ("Delay = 0.224428", "Delay = ", "unparsed line 'Delay ='"),
    ("Slew = 0.153659", "Slew = 0.15366", "Slew '0.15366' is not a number of 6 decimals"),
    ("Slew = 0.153659", "Slew = 1.53659e-01", "Slew '1.53659e-01' is not a number"),
    ("Table value = 0.224428", "Table value = 0.2244.28", "Table value '0.2244.28' is not a number"),
    ("0.174000 | 0.185798     0.251068", "0.174000 | 0.185798     0.25106x", "unparsed line"),
    ("Arc type: combinational", "Arc type: combinational\nnokit ignored this line", "unparsed line"),
    ("Delay = 0.224428\n", "", "A ^ -> Z ^ has no delay"),
    ("Slew = 0.153659\n", "", "A ^ -> Z ^ has no slew"),
    ("Delay = 0.224428\n", "Delay = 0.224428\nDelay = 0.224428\n", "A ^ -> Z ^ has a second Delay"),
    ("ubet: end of runs\n", "", "no end line"),
    ("ubet: end of runs\n", "ubet: end of runs\nDelay = 0.224428\n", "follows the end line"),
    ("ubet: run 0 from TE_B", "ubet: run 0 from A", "run 0 from A is given twice"),
    ("ubet: run 0 from A\n", "", "comes before the first run"),
    ("A v -> Z v", "TE_B v -> Z v", "arc 'TE_B v -> Z v' in the report from A"),
    ("Cell: sg13g2_ebufn_2\nArc sense: positive_unate\nArc type: combinational\nA ^ -> Z ^",
     "A ^ -> Z ^", "without its Cell and Arc type lines"),
], ids=["delay-letter", "delay-nan", "delay-empty", "slew-digits", "slew-exponent", "table-value", "row",
        "unknown-line", "no-delay", "no-slew", "two-delays", "no-end", "after-end", "run-twice", "before-run",
        "wrong-pin", "no-context"])
def test_garbled_report_fails(old, new, message):
    text = captured()
    assert old in text
    with pytest.raises(CheckError, match=re.escape(message)):
        view_check.parse(text.replace(old, new, 1), "captured")


def test_warning_and_error_lines_are_found():
    text = "ubet: run 0 from A\nWarning 1294: view.lib line 427, port NOKIT not found.\nError: 1398 nokit\nDelay"
    assert opensta.problems(text) == ["Warning 1294: view.lib line 427, port NOKIT not found.",
                                         "Error: 1398 nokit"]
    assert opensta.problems(captured()) == []


# the library's arcs and the points

def groups_of(senses, related=("A", "TE_B", "TE_B"), table=None):
    table = table or {"slews_ns": [0.1, 0.2, 0.6], "loads_pf": [0.01, 0.05, 0.25]}
    return {timing_type: {CELL: {"related_pin": pin, "timing_sense": sense, "rise": table, "fall": table}}
            for timing_type, pin, sense in zip(TYPES, related, senses)}


def test_expected_arcs_follow_the_senses():
    buffer = view_check.expected_arcs(groups_of(("positive_unate", "negative_unate", "positive_unate")), CELL, "x")
    assert buffer == BUFFER_ARCS
    inverter = view_check.expected_arcs(groups_of(("negative_unate", "positive_unate", "negative_unate")), CELL, "x")
    assert inverter == {"A v -> Z ^": ("combinational", "rise"), "A ^ -> Z v": ("combinational", "fall"),
                        "TE_B ^ -> Z Z1": ("three_state_enable", "rise"),
                        "TE_B ^ -> Z Z0": ("three_state_enable", "fall"),
                        "TE_B v -> Z 0Z": ("three_state_disable", "rise"),
                        "TE_B v -> Z 1Z": ("three_state_disable", "fall")}
    both = view_check.expected_arcs(groups_of(("non_unate", "negative_unate", "positive_unate")), CELL, "x")
    assert {label for label in both if label.startswith("A")} == {"A ^ -> Z ^", "A v -> Z ^", "A ^ -> Z v",
                                                                    "A v -> Z v"}


def test_unknown_sense_or_related_pin_fails():
    with pytest.raises(CheckError, match="timing_sense 'nokit_unate'"):
        view_check.expected_arcs(groups_of(("positive_unate", "nokit_unate", "positive_unate")), CELL, "x")
    with pytest.raises(CheckError, match="three_state_enable is related to 'A'"):
        view_check.expected_arcs(groups_of(("positive_unate",) * 3, ("A", "A", "TE_B")), CELL, "x")


def test_lookup_equals_a_hand_calculation_off_the_grid_and_in_the_last_interval():
    table = {"slews_ns": [0.1, 0.2, 0.6], "loads_pf": [0.01, 0.05, 0.25],
             "delay_ns": [[0.11, 0.17, 0.43], [0.13, 0.2, 0.52], [0.21, 0.31, 0.9]]}
    # last interval of both axes: ds = 0.3 / 0.4 = 0.75, dl = 0.15 / 0.2 = 0.75
    last = 0.0625 * 0.2 + 0.1875 * 0.31 + 0.5625 * 0.9 + 0.1875 * 0.52
    assert last == pytest.approx(0.674375, abs=1e-12)
    assert view_check.lookup(table, "delay_ns", 0.5, 0.2, "x") == pytest.approx(0.674375, abs=1e-12)
    # first interval of both axes: ds = 0.25, dl = 0.25
    assert view_check.lookup(table, "delay_ns", 0.125, 0.02, "x") == pytest.approx(
        0.5625 * 0.11 + 0.1875 * 0.13 + 0.0625 * 0.2 + 0.1875 * 0.17, abs=1e-12)
    # first slew interval, last load interval: ds = 0.5, dl = 0.25
    assert view_check.lookup(table, "delay_ns", 0.15, 0.1, "x") == pytest.approx(
        0.375 * 0.17 + 0.375 * 0.2 + 0.125 * 0.52 + 0.125 * 0.43, abs=1e-12)


def test_lookup_in_the_written_library_equals_a_hand_calculation(written):
    library, _ = written
    table = view_check.read_groups(library, [CELL])["combinational"][CELL]["rise"]
    slew, load = POINTS[-1]
    ds, dl = (slew - 0.1) / 0.4, (load - 0.03) / 0.27
    corners = values("delay_ns", 0.011, [0.1, 0.5], [0.03, 0.3])
    hand = ((1 - ds) * (1 - dl) * corners[0][0] + ds * (1 - dl) * corners[1][0] + ds * dl * corners[1][1]
            + (1 - ds) * dl * corners[0][1])
    assert len({value for row in corners for value in row}) == 4
    assert view_check.lookup(table, "delay_ns", slew, load, "x") == pytest.approx(hand, abs=1e-12)


def last_load_points(fraction):
    """The stated points with the last load moved to `fraction` of the last interval of the load axis below."""
    return {CELL: [(0.15, 0.02), (0.5, 0.05 + fraction * 0.2)]}


@pytest.mark.parametrize("fraction, message", [
    (0.998, None), (1.0 + 1e-6 * 0.25 / 0.2, "lies outside the grid"), (0.9995, "lies on a grid line"),
    (0.0005, "lies on a grid line"), (0.002, None),
], ids=["just-inside", "just-past", "on-last", "on-lower", "off-lower"])
def test_points_must_lie_inside_and_off_the_grid(fraction, message):
    groups = groups_of(("positive_unate", "negative_unate", "positive_unate"))
    if message is None:
        assert view_check.checked_points(last_load_points(fraction), [CELL], groups, "points")[CELL][1][1] == \
            pytest.approx(0.05 + fraction * 0.2)
    else:
        with pytest.raises(CheckError, match=message):
            view_check.checked_points(last_load_points(fraction), [CELL], groups, "points")


@pytest.mark.parametrize("last", [(0.5, 0.03), (0.15, 0.2)], ids=["load-not-last", "slew-not-last"])
def test_no_point_in_the_last_interval_of_both_axes_fails(last):
    groups = groups_of(("positive_unate", "negative_unate", "positive_unate"))
    with pytest.raises(CheckError, match="no point lies in the last interval of both axes"):
        view_check.checked_points({CELL: [(0.15, 0.02), (0.5, 0.03), (0.15, 0.2), last]}, [CELL], groups, "points")


@pytest.mark.parametrize("points, message", [
    ({}, "case_ebufn_2 has no points"), ({CELL: []}, "case_ebufn_2 has no points"),
    ({CELL: [(0.15,)]}, "is not a (slew, load) pair"), ({CELL: [(0.15, "0.02")]}, "is not a number"),
    ([(0.15, 0.02)], "are not a dict"),
], ids=["no-cell", "empty", "single", "text", "list"])
def test_garbled_points_fail(points, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        view_check.checked_points(points, [CELL], groups_of(("positive_unate",) * 3), "points")


# worst rows

def row(cell, difference, double_ps, double_pct):
    return Row(cell, "A ^ -> Z ^", 0.1, 0.01, "delay", 0.1, Decimal("0.1"), Decimal("0.1"), Decimal(difference),
               double_ps, double_pct, True)


@pytest.mark.parametrize("order", [1, -1], ids=["first", "last"])
def test_worst_rows_are_the_largest_whichever_comes_first(order):
    rows = [row("case_a", "0.0000003", 12.0, 5.0), row("case_b", "-0.0000004", -3.0, -40.0)][::order]
    assert view_check.worst_difference(rows).cell == "case_b"
    assert view_check.worst_double(rows, "ps").cell == "case_a"
    assert view_check.worst_double(rows, "pct").cell == "case_b"


@pytest.mark.parametrize("order", [1, -1], ids=["first", "last"])
def test_equal_worst_rows_give_the_first_cell(order):
    rows = [row("case_a", "0.0000003", 12.0, 5.0), row("case_b", "-0.0000003", -12.0, -5.0)][::order]
    assert view_check.worst_difference(rows).cell == "case_a"
    assert view_check.worst_double(rows, "ps").cell == "case_a"


# OpenSTA on the library made here

def test_view_equals_the_lookup_and_the_library_double_counts(good):
    rows, passed = good
    assert passed, [row for row in rows if not row.passed]
    assert len(rows) == len(POINTS) * len(BUFFER_ARCS) * 2
    assert {row.arc for row in rows} == set(BUFFER_ARCS)
    for row in rows:
        assert row.view_ns == round(Decimal(row.lookup_ns), 6) or abs(row.difference_ns) <= row.allowed_ns
        # every test table rises with load, so the library read at C + Z reads late
        assert row.double_ps > 1.0, row


def check_with(library, view, folder, points=None):
    return view_check.check(library, view, [CELL], points or {CELL: POINTS}, folder, SCRIPT)


def test_view_whose_index_was_not_shifted_fails(written, tmp_path):
    library, _ = written
    rows, passed = check_with(library, library, tmp_path)
    assert not passed
    assert all(not row.passed for row in rows)


def test_view_with_rise_and_fall_exchanged_fails(written, tmp_path, header, corner):
    """Each index raised by the Z capacitance of the other edge, while the pin keeps both."""
    library, _ = written
    records = [tristate_record()]
    exchanged = copy.deepcopy(records)
    pin = exchanged[0]["pins"]["Z"]
    pin["rise_capacitance_pf"], pin["fall_capacitance_pf"] = Z_FALL, Z_RISE
    shifted = sta_view.shifted(exchanged)
    shifted[0]["pins"] = records[0]["pins"]
    view = tmp_path / "exchanged.lib"
    view.write_text(liberty.render(header, corner, shifted, RUN))
    rows, passed = check_with(library, view, tmp_path / "run")
    assert not passed
    assert all(not row.passed for row in rows)


def test_load_just_past_the_last_index_fails(written, tmp_path):
    library, view = written
    last = AXES[("three_state_enable", "rise")][1][-1]
    points = {CELL: POINTS[:2] + [(POINTS[2][0], last * (1 + 1e-6))]}
    with pytest.raises(CheckError, match=re.escape(f"three_state_enable rise at {POINTS[2][0]!r} ns") + ".*outside"):
        check_with(library, view, tmp_path, points)


def test_view_that_openSTA_warns_on_fails(written, tmp_path):
    library, view = written
    text = view.read_text()
    changed = tmp_path / "warned.lib"
    changed.write_text(text.replace('related_pin : "TE_B";', 'related_pin : "NOKIT";', 1))
    with pytest.raises(CheckError, match="Warning .*port NOKIT not found"):
        check_with(library, changed, tmp_path / "run")


def test_garbled_view_fails(written, tmp_path):
    library, view = written
    changed = tmp_path / "garbled.lib"
    changed.write_text(view.read_text()[:5000])
    with pytest.raises(CheckError, match="OpenSTA on .*garbled.lib"):
        check_with(library, changed, tmp_path / "run")


def test_missing_view_script_or_library_fails(written, tmp_path):
    library, view = written
    with pytest.raises(CheckError, match="view missing"):
        check_with(library, tmp_path / "nokit.lib", tmp_path)
    with pytest.raises(CheckError, match="script missing"):
        view_check.check(library, view, [CELL], {CELL: POINTS}, tmp_path, tmp_path / "nokit.tcl")
    with pytest.raises(CheckError, match="Liberty file missing"):
        check_with(tmp_path / "nokit.lib", view, tmp_path)


def test_logic_cell_is_not_a_cell_of_this_check(written, tmp_path):
    library, view = written
    with pytest.raises(CheckError, match="0 timing groups of three_state_enable"):
        view_check.check(library, view, [LOGIC], {LOGIC: POINTS}, tmp_path, SCRIPT)


def test_missing_sta_fails(written, tmp_path, monkeypatch):
    library, view = written
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="sta .OpenSTA. is not on PATH"):
        check_with(library, view, tmp_path)


def test_run_prints_the_rows_and_ends_in_the_verdict(written, tmp_path, capsys):
    library, view = written
    assert view_check.run(library, view, [CELL], {CELL: POINTS}, tmp_path / "good", SCRIPT) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:4] == ["cell", "arc", "S", "ns"]
    assert len([line for line in lines if line.startswith(CELL)]) == 36
    assert lines[-4].startswith("ubet: worst difference on the view: ")
    assert lines[-3].startswith("ubet: worst double count on the library in ps: ")
    assert lines[-1] == "ubet: OpenSTA view check passed"

    assert view_check.run(library, library, [CELL], {CELL: POINTS}, tmp_path / "bad", SCRIPT) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == ("ubet: OpenSTA view check failed: 36 of 36 figures of the view differ from the lookup in the "
                    "library by more than half a unit of the 6th decimal and 8 single-precision roundings")

    assert view_check.run(library, tmp_path / "nokit.lib", [CELL], {CELL: POINTS}, tmp_path, SCRIPT) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("ubet: OpenSTA view check failed: ")


def test_figures_above_one_nanosecond_equal_the_lookup(tmp_path, header, corner):
    """With every table raised by 1.9 ns, TE_B v -> Z Z0 slew at 0.0431 ns, 0.0123 pF printed 1.934677 against a
    lookup of 1.934676372, 0.63 units of the 6th decimal: within the half unit and the single-precision roundings."""
    record = tristate_record()
    for arc in record["arcs"]:
        for edge in ("rise", "fall"):
            for key in ("delay_ns", "transition_ns"):
                arc[edge][key] = [[round(value + 1.9, 6) for value in line] for line in arc[edge][key]]
    library = liberty.write(tmp_path / "ubet_tt.lib", header, corner, [record], RUN)
    view = sta_view.write(tmp_path / "ubet_tt.sta.lib", header, corner, [record], RUN)
    rows, passed = check_with(library, view, tmp_path / "run")
    assert passed, [(row.arc, row.figure, row.slew_ns, row.load_pf, str(row.view_ns), row.lookup_ns)
                    for row in rows if not row.passed]


# the bound of a printed figure

def test_the_bound_is_half_a_unit_and_eight_roundings_of_the_largest_corner():
    table = {"slews_ns": [0.1, 0.2, 0.4], "loads_pf": [0.01, 0.02, 0.05],
             "delay_ns": [[0.1, 0.2, 0.3], [0.4, 0.5, -2.6], [0.7, 0.8, 0.9]]}
    # the four entries around (0.3, 0.04) are 0.5, -2.6, 0.8 and 0.9; the largest magnitude is 2.6
    bound = view_check.allowed(table, "delay_ns", 0.3, 0.04, "case")
    assert bound == Decimal("0.0000005") + Decimal(8 * 2.0 ** -24 * 2.6)
    assert view_check.allowed(table, "delay_ns", 0.15, 0.015, "case") == (
        Decimal("0.0000005") + Decimal(8 * 2.0 ** -24 * 0.5))


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_a_figure_just_past_the_bound_fails(sign):
    bound = Decimal("0.0000005") + Decimal(8 * 2.0 ** -24 * 2.0)
    value = 2.0625
    assert view_check.equal(Decimal(value) + sign * bound, value, bound)
    assert not view_check.equal(Decimal(value) + sign * (bound + Decimal("1e-12")), value, bound)


def test_a_point_outside_the_table_has_no_bound():
    table = {"slews_ns": [0.1, 0.2], "loads_pf": [0.01, 0.02], "delay_ns": [[0.1, 0.2], [0.3, 0.4]]}
    with pytest.raises(CheckError, match="case: load 0.03 lies outside the grid"):
        view_check.allowed(table, "delay_ns", 0.15, 0.03, "case")
