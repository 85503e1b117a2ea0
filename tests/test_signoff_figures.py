"""Sign-off figures read from small signoff reports written here."""

import copy
import json
import re
from pathlib import Path

import pytest

from ubet.views import signoff_figures
from ubet.views.signoff_figures import FiguresError

CASES = Path(__file__).parent / "cases" / "signoff"
TRISTATE = ["sg13g2_ebufn_2", "sg13g2_einvn_2"]
ENABLES = ["TE_B"]


def good():
    return json.loads((CASES / "good.json").read_text())


def write(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def arcs_items(report):
    return report["checks"]["arcs"]["items"]


def item_named(report, name):
    return next(entry for entry in arcs_items(report) if entry["name"] == name)


def timed(name, table_ps, ngspice_ps, status="pass"):
    return {"name": name, "status": status, "text": "a delay", "table_ps": table_ps, "ngspice_ps": ngspice_ps}


def with_items(tmp_path, entries):
    report = good()
    report["checks"]["arcs"]["items"] = entries
    return signoff_figures.read(write(tmp_path, report))


# reading

def test_good_case_is_read():
    figures = signoff_figures.read(CASES / "good.json")

    assert figures.verdict == "OPEN"
    assert figures.name == "library"
    assert figures.arcs_status == "open"
    assert figures.arcs_notes == ("entry types that are not simulated: three_state_disable",)
    assert len(figures.items) == 19
    assert list(figures.medians) == ["ss", "tt"]
    tt = figures.medians["tt"][0]
    assert (tt.kind, tt.value_pct, tt.bound_pct, tt.entries, tt.furthest_cell, tt.furthest_pct) == \
        ("plain", 6.259749, 25.0, 5924, "sg13g2_einvn_8", 7.83)
    assert figures.medians["ss"][0].value_pct == 8.5


def test_timed_item_is_parsed_and_error_is_by_hand():
    figures = signoff_figures.read(CASES / "good.json")
    item = next(item for item in figures.items if item.name == "sg13g2_mux2_1/tt/delay/S-X@!A0&A1/rise")

    assert (item.cell, item.corner, item.kind, item.arc, item.related, item.edge, item.place, item.status) == \
        ("sg13g2_mux2_1", "tt", "delay", "S-X@!A0&A1", "S", "rise", "grid", "pass")
    assert item.table_ps == 120.0
    assert item.ngspice_ps == (118.0, 121.0)
    # 118 ps is 2 ps from the table and 121 ps only 1 ps: +2 / 118 = +1.6949%
    assert item.error_ps == pytest.approx(2.0)
    assert item.error_pct == pytest.approx(1.694915, abs=1e-6)


def test_places_and_senses_are_parsed():
    figures = signoff_figures.read(CASES / "good.json")
    found = {item.name: item for item in figures.items}

    between = found["sg13g2_ebufn_2/tt/delay/A-Z/rise/between"]
    bend = found["sg13g2_einvn_2/tt/delay/TE_B-Z~neg/fall/bend1"]
    assert (between.place, between.arc, between.related) == ("between", "A-Z", "A")
    assert (bend.place, bend.arc, bend.related, bend.edge) == ("bend1", "TE_B-Z~neg", "TE_B", "fall")


@pytest.mark.parametrize("values", [[98.0, 106.0], [106.0, 98.0]])
def test_error_is_against_the_furthest_value_in_both_orders(tmp_path, values):
    figures = with_items(tmp_path, [timed("sg13g2_ebufn_2/tt/delay/A-Z/fall", 100.0, values)])

    item = figures.items[0]
    assert item.error_ps == pytest.approx(-6.0)
    assert item.error_pct == pytest.approx(-6.0 / 106.0 * 100)


@pytest.mark.parametrize("values", [[95.0, 105.0], [105.0, 95.0]])
def test_equally_far_values_take_the_larger_share(tmp_path, values):
    figures = with_items(tmp_path, [timed("sg13g2_ebufn_2/tt/delay/A-Z/fall", 100.0, values)])

    item = figures.items[0]
    assert item.error_ps == pytest.approx(5.0)
    assert item.error_pct == pytest.approx(5.0 / 95.0 * 100)


def test_failed_item_without_ngspice_value_is_kept(tmp_path):
    figures = with_items(tmp_path, [timed("sg13g2_ebufn_2/tt/delay/A-Z/fall", 100.0, [], status="fail")])

    item = figures.items[0]
    assert item.ngspice_ps == ()
    assert item.error_ps is None and item.error_pct is None


def test_passed_item_without_ngspice_value_fails(tmp_path):
    with pytest.raises(FiguresError, match="passed with no ngspice value"):
        with_items(tmp_path, [timed("sg13g2_ebufn_2/tt/delay/A-Z/fall", 100.0, [])])


@pytest.mark.parametrize("text, ratio", [
    ("capacitance is 6 fF; charge over swing in ngspice is 4.8 to 5 fF", 6 / 5),
    ("capacitance is 4 fF; charge over swing in ngspice is 5 to 5.5 fF", 5 / 4),
    ("rise_capacitance is 5.2 fF; charge over swing in ngspice is 5 to 5.5 fF", 1.0),
    ("capacitance is 1.234e+04 fF; charge over swing in ngspice is 1e+04 fF", 1.234),
])
def test_capacitance_ratio_by_hand(tmp_path, text, ratio):
    entry = {"name": "sg13g2_ebufn_2/tt/capacitance/A", "status": "pass", "text": text}
    figures = with_items(tmp_path, [entry])

    assert figures.items[0].ratio == pytest.approx(ratio)


def test_reference_not_applicable_gives_no_median():
    figures = signoff_figures.read(CASES / "reference_not_applicable.json")

    assert figures.medians == {}
    assert figures.reference_status == "n/a"


def test_failed_range_item_is_kept(tmp_path):
    report = good()
    report["checks"]["reference"]["items"][1] |= {"status": "fail", "text": "1 kit cells have no delay entry"}
    figures = signoff_figures.read(write(tmp_path, report))

    assert [(m.kind, m.status) for m in figures.medians["tt"]] == [("plain", "pass"), ("range", "fail")]


# reading: missing and garbled parts

@pytest.mark.parametrize("case, message", [
    ("absent.json", "missing"),
    ("not_json.json", "not JSON"),
    ("no_arcs.json", "no arcs"),
    ("no_reference.json", "no reference"),
    ("unknown_kind.json", "sg13g2_mux2_1/tt/setup/A0-S/rise: not an item name"),
])
def test_bad_case_files_fail(case, message):
    with pytest.raises(FiguresError, match=message):
        signoff_figures.read(CASES / case)


@pytest.mark.parametrize("name", [
    "configuration",
    "sg13g2_ebufn_2/tt",
    "sg13g2_ebufn_2//delay/A-Z/fall",
    "sg13g2_ebufn_2/tt/delay/A_Z/fall",
    "sg13g2_ebufn_2/tt/delay/A-Z/up",
    "sg13g2_ebufn_2/tt/delay/A-Z",
    "sg13g2_ebufn_2/tt/delay/A-Z/fall/middle",
    "sg13g2_ebufn_2/tt/delay/A-Z/fall/between/bend1",
    "sg13g2_ebufn_2/tt/delay/A-Z@/fall",
    "sg13g2_ebufn_2/tt/Delay/A-Z/fall",
    "sg13g2_ebufn_2/tt/capacitance",
    "sg13g2_ebufn_2/tt/energy/Z/rise",
])
def test_unparsed_item_name_fails_naming_it(tmp_path, name):
    entry = timed(name, 100.0, [99.0, 99.0])
    with pytest.raises(FiguresError, match=f"item {re.escape(name)}:"):
        with_items(tmp_path, [entry])


@pytest.mark.parametrize("field, value", [
    ("table_ps", "100"),
    ("table_ps", None),
    ("table_ps", True),
    ("table_ps", float("nan")),
    ("ngspice_ps", 99.0),
    ("ngspice_ps", [99.0, None]),
    ("ngspice_ps", [99.0, "99"]),
    ("ngspice_ps", [float("inf"), 99.0]),
    ("status", "passed"),
    ("text", None),
])
def test_non_number_or_garbled_field_fails(tmp_path, field, value):
    report = good()
    item_named(report, "sg13g2_ebufn_2/tt/delay/A-Z/fall")[field] = value
    with pytest.raises(FiguresError, match="sg13g2_ebufn_2/tt/delay/A-Z/fall"):
        signoff_figures.read(write(tmp_path, report))


@pytest.mark.parametrize("field", ["table_ps", "ngspice_ps", "status", "text"])
def test_missing_field_fails(tmp_path, field):
    report = good()
    del item_named(report, "sg13g2_ebufn_2/tt/delay/A-Z/fall")[field]
    with pytest.raises(FiguresError, match=f"no {field}"):
        signoff_figures.read(write(tmp_path, report))


@pytest.mark.parametrize("change, message", [
    (lambda report: report.pop("verdict"), "no verdict"),
    (lambda report: report.update(verdict="SIGNED"), "unknown verdict"),
    (lambda report: report.pop("checks"), "no checks"),
    (lambda report: report["checks"]["arcs"].pop("items"), "no items"),
    (lambda report: report["checks"]["arcs"].update(items={}), "is not a list"),
    (lambda report: arcs_items(report).append(copy.deepcopy(arcs_items(report)[0])), "more than once"),
    (lambda report: item_named(report, "sg13g2_ebufn_2/tt/capacitance/A").update(text="capacitance is 3.3 fF"),
     "capacitance text not understood"),
    (lambda report: item_named(report, "sg13g2_ebufn_2/tt/capacitance/A").update(
        text="capacitance is 0 fF; charge over swing in ngspice is 3.298 to 3.299 fF"), "not a positive"),
])
def test_garbled_report_fails(tmp_path, change, message):
    report = good()
    change(report)
    with pytest.raises(FiguresError, match=message):
        signoff_figures.read(write(tmp_path, report))


def reference(report):
    return report["checks"]["reference"]


@pytest.mark.parametrize("change, message", [
    # 6.259751 prints as 6.2598, just past the item's 6.2597
    (lambda report: reference(report)["figures"]["kit_median_error_tt_plain_pct"].update(value=6.259751),
     "the text gives 6.2597 %"),
    (lambda report: reference(report)["figures"]["kit_median_error_tt_plain_pct"].update(value="6.26"),
     "is not a number"),
    (lambda report: reference(report)["items"][0].update(text="6.2597 % (at most 25)"), "text not understood"),
    (lambda report: reference(report)["items"].pop(0), "tt/plain: missing beside its figure"),
    (lambda report: reference(report)["figures"].pop("kit_median_error_ss_plain_pct"),
     "no figure kit_median_error_ss_plain_pct"),
    (lambda report: reference(report)["figures"].update(kit_mean_error_tt_plain_pct={"value": 1.0}),
     "not a figure that is understood"),
    (lambda report: reference(report)["items"].append({"name": "tt/other", "status": "pass", "text": ""}),
     "tt/other: not an item name"),
])
def test_garbled_median_fails(tmp_path, change, message):
    report = good()
    change(report)
    with pytest.raises(FiguresError, match=message):
        signoff_figures.read(write(tmp_path, report))


def test_median_figure_that_prints_the_same_is_read(tmp_path):
    report = good()
    reference(report)["figures"]["kit_median_error_tt_plain_pct"]["value"] = 6.25966
    figures = signoff_figures.read(write(tmp_path, report))

    assert figures.medians["tt"][0].value_pct == 6.25966


# classes

def worst_by_class(figures):
    return {(found.kind, found.type): found for found in signoff_figures.classes(figures.items, TRISTATE, ENABLES)}


def test_classes_of_good_case_by_hand():
    found = worst_by_class(signoff_figures.read(CASES / "good.json"))

    assert list(found) == [("delay", "combinational"), ("delay", "three_state_enable"), ("delay", "logic"),
                           ("slew", "combinational"), ("slew", "three_state_enable"), ("slew", "logic")]
    # -5 / 205 = -2.439% beats +2 / 98 = +2.041%
    combinational = found[("delay", "combinational")]
    assert (combinational.count, combinational.failed) == (4, 0)
    assert combinational.item.name == "sg13g2_ebufn_2/tt/delay/A-Z/rise/between"
    assert combinational.item.error_pct == pytest.approx(-500 / 205)
    # +2 / 78 = +2.564% at the bend beats +0.5 / 49.5 and the ss corner
    enable = found[("delay", "three_state_enable")]
    assert enable.count == 3
    assert enable.item.name == "sg13g2_einvn_2/tt/delay/TE_B-Z~neg/fall/bend1"
    # +2.2 / 107.8 = +2.041% beats +2 / 118 = +1.695%
    assert found[("delay", "logic")].item.name == "sg13g2_mux2_1/tt/delay/S-X@A0&!A1/fall"
    assert found[("slew", "logic")].item.error_ps == pytest.approx(-0.5)


def test_enable_pin_is_an_argument(tmp_path):
    entries = [timed("sg13g2_ebufn_2/tt/delay/EN-Z/fall", 50.0, [49.0, 49.0]),
               timed("sg13g2_ebufn_2/tt/delay/TE_B-Z/fall", 60.0, [59.0, 59.0])]
    figures = with_items(tmp_path, entries)
    found = {(w.kind, w.type): w for w in signoff_figures.classes(figures.items, TRISTATE, ["EN"])}

    assert found[("delay", "three_state_enable")].item.related == "EN"
    assert found[("delay", "combinational")].item.related == "TE_B"


def test_cell_not_listed_as_tristate_is_logic():
    figures = signoff_figures.read(CASES / "good.json")
    found = {(w.kind, w.type): w for w in signoff_figures.classes(figures.items, ["sg13g2_einvn_2"], ENABLES)}

    assert found[("delay", "logic")].count == 2 + 5
    assert found[("delay", "logic")].item.name == "sg13g2_ebufn_2/tt/delay/A-Z/rise/between"


def test_wrong_enable_pin_fails():
    figures = signoff_figures.read(CASES / "good.json")
    with pytest.raises(FiguresError, match="sg13g2_ebufn_2: no arc from an enable pin \\(TE\\)"):
        signoff_figures.classes(figures.items, TRISTATE, ["TE"])


def test_tristate_cell_with_only_enable_arcs_fails(tmp_path):
    figures = with_items(tmp_path, [timed("sg13g2_ebufn_2/tt/delay/TE_B-Z~neg/fall", 50.0, [49.0, 49.0])])
    with pytest.raises(FiguresError, match="sg13g2_ebufn_2: no data arc"):
        signoff_figures.classes(figures.items, TRISTATE, ENABLES)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_larger_share_in_both_orders(tmp_path, reverse):
    # 3 ps on 100 ps is 3%; 5 ps on 250 ps is only 2%
    entries = [timed("sg13g2_nand2_1/tt/delay/A-Y/rise", 103.0, [100.0, 100.0]),
               timed("sg13g2_nand2_1/tt/delay/B-Y/rise", 245.0, [250.0, 250.0])]
    figures = with_items(tmp_path, entries[::-1] if reverse else entries)
    (found,) = signoff_figures.classes(figures.items, TRISTATE, ENABLES)

    assert (found.type, found.count) == ("logic", 2)
    assert found.item.related == "A"


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_shares_take_the_larger_ps_in_both_orders(tmp_path, reverse):
    entries = [timed("sg13g2_nand2_1/tt/delay/A-Y/rise", 102.0, [100.0, 100.0]),
               timed("sg13g2_nand2_1/tt/delay/B-Y/rise", 196.0, [200.0, 200.0])]
    figures = with_items(tmp_path, entries[::-1] if reverse else entries)
    (found,) = signoff_figures.classes(figures.items, TRISTATE, ENABLES)

    assert found.item.related == "B"
    assert found.item.error_ps == pytest.approx(-4.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_item_without_ngspice_value_is_worst_in_both_orders(tmp_path, reverse):
    entries = [timed("sg13g2_nand2_1/tt/delay/A-Y/rise", 150.0, [100.0, 100.0], status="fail"),
               timed("sg13g2_nand2_1/tt/delay/B-Y/rise", 100.0, [], status="fail")]
    figures = with_items(tmp_path, entries[::-1] if reverse else entries)
    (found,) = signoff_figures.classes(figures.items, TRISTATE, ENABLES)

    assert found.item.related == "B"
    assert found.failed == 2


# other kinds

@pytest.mark.parametrize("reverse", [False, True])
def test_other_kinds_counted_and_worst_ratio_in_both_orders(tmp_path, reverse):
    report = good()
    if reverse:
        arcs_items(report).reverse()
    found = signoff_figures.others(signoff_figures.read(write(tmp_path, report)).items)

    count, passed, failed, pending, worst = found["capacitance"]
    assert (count, passed, failed, pending) == (3, 3, 0, 0)
    assert worst.name == "sg13g2_einvn_2/tt/capacitance/A"
    assert worst.ratio == pytest.approx(1.25)
    assert found["leakage"][:4] == (3, 2, 0, 1)
    assert found["leakage"][4] is None
    assert found["energy"][:4] == (1, 1, 0, 0)


def test_run_item_is_counted_as_an_error(tmp_path):
    entry = {"name": "sg13g2_mux2_1/tt/run", "status": "error", "text": "ngspice gave no operating point"}
    found = signoff_figures.others(with_items(tmp_path, [entry]).items)

    assert found["run"][:4] == (1, 0, 1, 0)


# rendering

def render(figures):
    return signoff_figures.render(figures, signoff_figures.classes(figures.items, TRISTATE, ENABLES))


def test_render_good_case():
    text = render(signoff_figures.read(CASES / "good.json"))

    assert text.startswith("## Sign-off figures\n")
    assert "ended SIGNOFF OPEN: everything that failed stands on the pending list." in text
    assert "| tt | plain | 6.26 | 25 | 5924 | sg13g2_einvn_8 | 7.83 | pass |" in text
    assert "| ss | plain | 8.50 | 25 | 120 | sg13g2_ebufn_2 | 9.1 | pass |" in text
    assert ("| delay combinational | 4 | 0 | sg13g2_ebufn_2 tt A-Z rise, between points | 200.00 | 204.00 to 205.00 "
            "| -5.00 | -2.44 |") in text
    assert ("| delay three_state_enable | 3 | 0 | sg13g2_einvn_2 tt TE_B-Z~neg fall, bend1 | 80.00 | 78.00 | +2.00 "
            "| +2.56 |") in text
    assert "| slew logic | 1 | 0 | sg13g2_nand2_1 tt A-Y rise | 40.00 | 40.50 | -0.50 | -1.23 |" in text
    assert "| capacitance | 3 | 3 | 0 | 0 | 1.250 (sg13g2_einvn_2 tt A) |" in text
    assert "| leakage | 3 | 2 | 0 | 1 | - |" in text
    assert "- entry types that are not simulated: three_state_disable" in text
    assert "| sg13g2_mux2_1/tt/leakage/!A0&A1&S | fail, open: the state's gmin current is studied |" in text


def test_render_escapes_pipes_and_shows_missing_ngspice(tmp_path):
    entries = [timed("sg13g2_a21oi_1/tt/delay/B1-Y@!A1|!A2/fall", 100.0, [], status="fail")]
    text = render(with_items(tmp_path, entries))

    assert "| delay logic | 1 | 1 | sg13g2_a21oi_1 tt B1-Y@!A1\\|!A2 fall | 100.00 | none | - | - |" in text
    assert "### Items that did not pass" in text


def test_render_capacitance_inside_span(tmp_path):
    entry = {"name": "sg13g2_ebufn_2/tt/capacitance/A", "status": "pass",
             "text": "capacitance is 3.3 fF; charge over swing in ngspice is 3.29 to 3.31 fF"}
    text = render(with_items(tmp_path, [entry]))

    assert "| capacitance | 1 | 1 | 0 | 0 | 1.000, every figure inside its span |" in text
    assert "The arcs check holds no delay or slew item." in text


def test_render_without_reference_median():
    text = render(signoff_figures.read(CASES / "reference_not_applicable.json"))

    assert "signoff gave no kit median: the reference check is n/a." in text
    assert "- corner tt was not compared: the kit ships none of its cells at tt" in text
