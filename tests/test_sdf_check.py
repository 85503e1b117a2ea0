"""Our SDF check: on OpenSTA's captured output for the bus, and with OpenSTA on the fixed bus views where marked."""

import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from ubet import netlist as netlist_module
from ubet.checks import opensta
from ubet.checks import sdf as sdf_check
from ubet.checks import sdf_file
from ubet.checks.sdf import CheckError, Row
from ubet.timing import grid, liberty_tables

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "tests" / "cases" / "bus_views"
CASES = ROOT / "tests" / "cases" / "sdf"
VIEW = VIEWS / "ubet_tt.sta.lib"
NETLIST = VIEWS / "bus_mapped.v"
SDF = VIEWS / "bus.sdf"
ENVIRONMENT = ROOT / "tests" / "cases" / "bus" / "bus.toml"
SCRIPT = ROOT / "sta" / "sdf.tcl"
TOP = "bus"

INVERTER = "(IOPATH A Y (0.066765) (0.063140))"
INVERTER_SWAPPED = "(IOPATH A Y (0.063140) (0.066765))"
DRIVER_TE_B = "(IOPATH TE_B Z (0.121513) (0.122160) (0.084605) (0.121513) (0.060209) (0.122160))"
MUX_COND = "(COND A1 == 1'b0 && S == 1'b0 (IOPATH A0 X"


def captured(name):
    return (CASES / f"{name}.txt").read_text()


@pytest.fixture(scope="module")
def netlist():
    return netlist_module.read(NETLIST, TOP)


@pytest.fixture(scope="module")
def arcs(netlist):
    return sdf_check.library_arcs(VIEW, netlist)


def judged(netlist, arcs, report_text, sdf_text=None):
    """Rows and annotated arcs of a report text against an SDF text (the fixed bus SDF by default)."""
    report = sdf_check.parse(report_text, "report")
    sdf = sdf_file.parse(SDF.read_text() if sdf_text is None else sdf_text, "bus.sdf")
    pairs, count = arcs
    return sdf_check.judge(report, sdf, netlist, pairs, count, "report")


def row_of(rows, instance, path, transition):
    found = [row for row in rows if (row.instance, row.path, row.transition) == (instance, path, transition)]
    assert len(found) == 1
    return found[0]


def last_line(capsys):
    return capsys.readouterr().out.strip().splitlines()[-1]


# the captured bus

def test_library_arcs_of_the_bus_are_23(arcs):
    pairs, count = arcs
    assert count == 23
    assert len(pairs) == 16 and ("drive_term", "TE_B", "Z") in pairs and ("receiver", "A", "Y") in pairs


def test_captured_bus_report_passes(netlist, arcs):
    rows, annotated = judged(netlist, arcs, captured("bus"))
    assert annotated == 23
    assert len(rows) == 50 and sum(bool(row.repeats) for row in rows) == 4
    assert all(row.passed for row in rows)
    assert sdf_check.worst(rows, "second_ps").second_ps == 0
    assert sdf_check.worst(rows, "read_back_fs").read_back_fs == 0


def test_tri_state_positions_map_to_opensta_transitions(netlist, arcs):
    rows, _ = judged(netlist, arcs, captured("bus"))
    written = {row.transition: row.written_ns for row in rows if row.instance == "drive_chosen"
               and row.path == "TE_B -> Z"}
    assert written == {"01": Decimal("0.121513"), "10": Decimal("0.122160"), "0Z": Decimal("0.084605"),
                       "Z1": Decimal("0.121513"), "1Z": Decimal("0.060209"), "Z0": Decimal("0.122160")}
    assert row_of(rows, "drive_chosen", "TE_B -> Z", "1Z").own_ns == Decimal("0.060209")
    assert row_of(rows, "drive_chosen", "TE_B -> Z", "Z0").own_ns == Decimal("0.122160")


def test_conditional_arcs_match_by_literals(netlist, arcs):
    rows, _ = judged(netlist, arcs, captured("bus"))
    row = row_of(rows, "_2_", "A0 -> X when A1 == 1'b1 && S == 1'b0", "rise")
    assert row.own_ns == Decimal("0.116356") and row.annotated_ns == Decimal("0.116356")


# OpenSTA on the fixed bus views

def test_unchanged_copy_passes_in_opensta(tmp_path, capsys):
    sdf = tmp_path / "bus.sdf"
    shutil.copyfile(SDF, sdf)
    assert sdf_check.run(VIEW, NETLIST, TOP, ENVIRONMENT, sdf, tmp_path / "run", SCRIPT) == 0
    assert last_line(capsys).startswith("ubet: SDF check passed: 23 of 23 cell arcs annotated, 46 values read back")


def test_rise_and_fall_exchanged_fails_in_opensta(tmp_path, capsys):
    """OpenSTA annotates the exchanged values as they are written, so the read-back of that IOPATH still passes;
    the check fails through the second computation, which holds OpenSTA's own rise and fall."""
    text = SDF.read_text()
    assert text.count(INVERTER) == 1
    sdf = tmp_path / "bus.sdf"
    sdf.write_text(text.replace(INVERTER, INVERTER_SWAPPED))

    assert sdf_check.run(VIEW, NETLIST, TOP, ENVIRONMENT, sdf, tmp_path / "run", SCRIPT) == 1
    assert last_line(capsys).startswith("ubet: SDF check failed: second computation: 2 of 46 values")

    rows, _, _, passed = sdf_check.check(VIEW, NETLIST, TOP, ENVIRONMENT, sdf, tmp_path / "again", SCRIPT)
    assert not passed
    for transition, written, own in (("rise", "0.063140", "0.066765"), ("fall", "0.066765", "0.063140")):
        row = row_of(rows, "_3_", "A -> Y", transition)
        assert row.read_back_passed and not row.second_passed
        assert (row.written_ns, row.own_ns) == (Decimal(written), Decimal(own))
    assert sum(not row.passed for row in rows) == 2


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(opensta.shutil, "which", lambda name: None)
    with pytest.raises(CheckError, match="not on PATH"):
        sdf_check.check(VIEW, NETLIST, TOP, ENVIRONMENT, SDF, tmp_path / "check", SCRIPT)
    assert sdf_check.run(VIEW, NETLIST, TOP, ENVIRONMENT, SDF, tmp_path / "run", SCRIPT) == 1
    assert last_line(capsys) == "ubet: SDF check failed: sta (OpenSTA) is not on PATH"


def test_time_out_fails(tmp_path, monkeypatch):
    def late(command, **options):
        raise opensta.subprocess.TimeoutExpired(command, options["timeout"])
    monkeypatch.setattr(opensta.subprocess, "run", late)
    with pytest.raises(CheckError, match=f"did not finish within {opensta.TIMEOUT_S} s"):
        sdf_check.check(VIEW, NETLIST, TOP, ENVIRONMENT, SDF, tmp_path / "run", SCRIPT)


# missing and garbled inputs

def test_missing_iopath_fails_as_an_unannotated_arc(netlist, arcs):
    text = SDF.read_text()
    line = "        (IOPATH A2 Y (0.128320) (0.102931))\n"
    assert text.count(line) == 1
    with pytest.raises(CheckError, match=r"22 of 23 cell arcs annotated; unannotated: _1_ A2 -> Y$"):
        judged(netlist, arcs, captured("missing_iopath"), text.replace(line, ""))


def test_opensta_arc_without_a_written_value_fails(netlist, arcs):
    text = SDF.read_text().replace("        (IOPATH A2 Y (0.128320) (0.102931))\n", "")
    with pytest.raises(CheckError, match=r"OpenSTA arcs without a written value: _1_ A2 -> Y fall, _1_ A2 -> Y "
                                         r"rise; written values without an OpenSTA arc: none"):
        judged(netlist, arcs, captured("bus"), text)


@pytest.mark.parametrize("old, new, message", [
    ("(IOPATH A Y (0.066765) (0.063140))", "(IOPATH A Y (0.066765) (0.063140)", "left open"),
    ("(IOPATH A Y (0.066765) (0.063140))", "(IOPATH A Y (0.066765) (0.06314o))", "not one number"),
    ("(TIMESCALE 1ns)", "(TIMESCALE 1ps)", "TIMESCALE"),
    ('(DESIGN "bus")', '(DESIGN "nokit")', "DESIGN"),
    ('(CELLTYPE "sg13g2_inv_1")', '(CELLTYPE "nokit")', "CELLTYPE nokit of _3_"),
    ("(INSTANCE _3_)", "(INSTANCE nokit)", "no instance nokit"),
    ("(IOPATH A Y (0.066765) (0.063140))", "(IOPATH A Y (0.06676) (0.063140))", "not a number of 6 decimals"),
    ("(IOPATH A Y (0.066765) (0.063140))", "(IOPATH A Y (0.066765) (0.063140) (0.1))", "3 values"),
])
def test_garbled_sdf_fails(tmp_path, monkeypatch, old, new, message):
    monkeypatch.setattr(opensta.shutil, "which", lambda name: pytest.fail("OpenSTA must not run"))
    text = SDF.read_text()
    assert old in text
    sdf = tmp_path / "bus.sdf"
    sdf.write_text(text.replace(old, new, 1))
    with pytest.raises(CheckError, match=message):
        sdf_check.check(VIEW, NETLIST, TOP, ENVIRONMENT, sdf, tmp_path / "run", SCRIPT)


@pytest.mark.parametrize("name", ["view", "netlist", "environment", "sdf", "script"])
def test_missing_input_file_fails(tmp_path, name):
    paths = {"view": VIEW, "netlist": NETLIST, "environment": ENVIRONMENT, "sdf": SDF, "script": SCRIPT}
    paths[name] = tmp_path / "missing"
    with pytest.raises(CheckError, match="missing"):
        sdf_check.check(paths["view"], paths["netlist"], TOP, paths["environment"], paths["sdf"], tmp_path / "run",
                        paths["script"])


@pytest.mark.parametrize("old, new, message", [
    ("A -> Y combinational\n", "A -> Y combinational\n  Disabled by constant\n", "unparsed line"),
    ("  ^ -> v 0.059806:0.063140", "  ^ -> v 0.059806:0.06314", "unparsed line"),
    ("  ^ -> v 0.059806:0.063140", "  ^ -> v 0.059806", "unparsed line"),
    ("  ^ -> v 0.059806:0.063140", "  ^ -> Z1 0.059806:0.063140", "transition Z1 in a combinational group"),
    ("ubet: end of report\n", "", "no end line"),
    ("ubet: end of report\n", "ubet: end of report\nstray\n", "follows the end line"),
    ("ubet: annotation\n", "", "unparsed line"),
    ("ubet: annotated\n", "", "no annotated section"),
    ("ubet: edges _3_ A Y\n", "ubet: edges _3_ A Y\nubet: edges _3_ A Y\n", "given twice"),
    ("Unannotated Arcs\n", "Unannotated Arc\n", "in the annotation report"),
    ("cell arcs                            23          23           0",
     "cell arcs                            23          22           0", "not the cell arcs"),
    ("  Condition: A1*!S\n  ^ -> ^ 0.116356:0.116356\n",
     "  ^ -> ^ 0.116356:0.116356\n  Condition: A1*!S\n", "a condition after the arcs"),
])
def test_unparsed_opensta_line_fails(old, new, message):
    text = captured("bus")
    assert old in text
    with pytest.raises(CheckError, match=message):
        sdf_check.parse(text.replace(old, new, 1), "report")


def test_annotation_counts_that_do_not_add_up_fail():
    text = captured("bus").replace("23          23           0", "23          22           0")
    with pytest.raises(CheckError, match="22 annotated and 0 unannotated of 23 cell arcs, 0 listed"):
        sdf_check.parse(text, "report")


def test_pin_pairs_other_than_the_library_fail(netlist, arcs):
    text = captured("bus")
    start = text.index("ubet: edges _3_ A Y\n")
    end = text.index("ubet: edges _4_ A Y\n")
    with pytest.raises(CheckError, match="own calculation section reports the pin pairs"):
        judged(netlist, arcs, text[:start] + text[end:])


def test_arc_count_other_than_the_library_fails(netlist, arcs):
    pairs, _ = arcs
    with pytest.raises(CheckError, match="OpenSTA counts 23 cell arcs, the instances have 24"):
        judged(netlist, (pairs, 24), captured("bus"))


# warnings and errors

def test_warning_line_fails():
    text = captured("unknown_instance")
    with pytest.raises(CheckError, match="Warning 195: unknown_instance.sdf line 102, instance nokit not found"):
        sdf_check.read_output(text, "", 0, "unknown_instance.txt")


@pytest.mark.parametrize("stdout, stderr, code, message", [
    ("Error: 170 bus.sdf line 2, syntax error\n", "", 1, "Error: 170"),
    ("", "Warning: something\n", 0, "Warning: something"),
    ("", "", 1, "exited with 1"),
    ("", "segmentation fault\n", 0, "printed on stderr"),
])
def test_error_exit_or_stderr_fails(stdout, stderr, code, message):
    with pytest.raises(CheckError, match=message):
        sdf_check.read_output(captured("bus") + stdout, stderr, code, "report")


def test_captured_bus_output_reads():
    report = sdf_check.read_output(captured("bus"), "", 0, "bus.txt")
    assert report.annotation == sdf_check.Annotation(23, 23, 0, [])


# read-back

def test_annotated_value_other_than_the_written_fails_the_read_back(netlist, arcs):
    text = captured("bus")
    annotated = text.index("ubet: annotated\n")
    old = "  ^ -> v 0.063140:0.063140"
    position = text.index(old, annotated)
    rows, _ = judged(netlist, arcs, text[:position] + "  ^ -> v 0.063141:0.063141" + text[position + len(old):])
    row = row_of(rows, "_3_", "A -> Y", "fall")
    assert not row.read_back_passed and row.second_passed and row.read_back_fs == 1
    assert [row for row in rows if not row.passed] == [row]
    assert sdf_check.causes(rows)[0].startswith("read-back: 1 annotated values differ from the written")


def test_rise_and_fall_exchanged_in_the_annotation_fails_the_read_back(netlist, arcs):
    text = captured("bus")
    annotated = text.index("ubet: annotated\n")
    old = "  ^ -> v 0.063140:0.063140\n  v -> ^ 0.066765:0.066765\n"
    position = text.index(old, annotated)
    swapped = "  ^ -> v 0.066765:0.066765\n  v -> ^ 0.063140:0.063140\n"
    rows, _ = judged(netlist, arcs, text[:position] + swapped + text[position + len(old):])
    failed = [(row.instance, row.transition, row.read_back_fs) for row in rows if not row.passed]
    assert failed == [("_3_", "rise", Decimal(-3625)), ("_3_", "fall", Decimal(3625))]
    assert all(row.second_passed for row in rows)


def test_annotated_min_other_than_max_fails_the_read_back(netlist, arcs):
    text = captured("bus")
    annotated = text.index("ubet: annotated\n")
    old = "  ^ -> v 0.063140:0.063140"
    position = text.index(old, annotated)
    rows, _ = judged(netlist, arcs, text[:position] + "  ^ -> v 0.063138:0.063140" + text[position + len(old):])
    row = row_of(rows, "_3_", "A -> Y", "fall")
    assert not row.read_back_passed and row.read_back_fs == -2


# the second computation

@pytest.mark.parametrize("own, passed", [
    ("0.100500", True), ("0.100501", False), ("0.099500", True), ("0.099499", False), ("0.100499", True),
    ("0.099501", True),
])
def test_second_computation_bound(own, passed):
    assert sdf_check.second_passed(Decimal(own), Decimal("0.100000")) is passed


@pytest.mark.parametrize("own, passed", [("0.063640", True), ("0.063641", False), ("0.062640", True),
                                         ("0.062639", False)])
def test_second_computation_on_parsed_rows(netlist, arcs, own, passed):
    text = captured("bus")
    old = "  ^ -> v 0.059806:0.063140"
    assert text.count(old) == 1
    rows, _ = judged(netlist, arcs, text.replace(old, f"  ^ -> v 0.059806:{own}"))
    row = row_of(rows, "_3_", "A -> Y", "fall")
    assert row.second_passed is passed and row.read_back_passed
    assert abs(row.second_ps) == abs(Decimal(own) - Decimal("0.063140")) * 1000
    if not passed:
        assert sdf_check.causes(rows)[0].startswith("second computation: 1 of 46 values")


# worst rows

def make_row(instance, second_ps, read_back_fs):
    return Row(instance, "A -> Y", "rise", Decimal("0.1"), Decimal("0.1"), Decimal("0.1"), Decimal(read_back_fs),
               Decimal(second_ps), True, True)


@pytest.mark.parametrize("order", [1, -1], ids=["first", "last"])
def test_worst_is_the_largest_whichever_comes_first(order):
    rows = [make_row("_1_", "-0.7", "3"), make_row("_2_", "0.6", "-4"), make_row("_3_", "0.1", "0")]
    rows = rows[::order]
    assert sdf_check.worst(rows, "second_ps").instance == "_1_"
    assert sdf_check.worst(rows, "read_back_fs").instance == "_2_"


@pytest.mark.parametrize("order", [1, -1], ids=["first", "last"])
def test_worst_of_equal_rows_is_the_first_in_order(order):
    rows = [make_row("_1_", "0.3", "2"), make_row("_2_", "-0.3", "-2")][::order]
    assert sdf_check.worst(rows, "second_ps").instance == "_1_"
    assert sdf_check.worst(rows, "read_back_fs").instance == "_1_"


def test_worst_passes_over_01_and_10():
    repeat = Row("_1_", "TE_B -> Z", "01", Decimal("9"), None, None, None, None, True, True, "Z1")
    assert sdf_check.worst([repeat, make_row("_2_", "0", "0")], "second_ps").instance == "_2_"
    with pytest.raises(CheckError):
        sdf_check.worst([repeat], "second_ps")


# conditions

@pytest.mark.parametrize("when, cond", [
    ("A1*!S", "A1 == 1'b1 && S == 1'b0"),
    ("!S*A1", "A1 == 1'b1 && S == 1'b0"),
    ("!A0", "A0 == 1'b0"),
])
def test_condition_and_cond_match_as_literals(when, cond):
    assert sdf_check.when_literals(when, "when") == sdf_check.cond_literals(cond, "cond")


@pytest.mark.parametrize("text", ["A1&!S", "(A1+A2)*!S", "!(A1*S)", "A1*!A1", "A1*", "A1 ^ S"])
def test_when_that_cannot_be_parsed_fails(text):
    with pytest.raises(CheckError, match="condition"):
        sdf_check.when_literals(text, "when")


@pytest.mark.parametrize("text", ["A1 == 1'b0 || S == 1'b0", "A1 == 0 && S == 1'b0", "A1 === 1'b1", "!A1",
                                  "A1 == 1'b1 && A1 == 1'b0", "A1 == 1'bx"])
def test_cond_that_cannot_be_parsed_fails(text):
    with pytest.raises(CheckError, match="condition"):
        sdf_check.cond_literals(text, "cond")


def test_opensta_condition_that_cannot_be_matched_fails(netlist, arcs):
    text = captured("bus")
    assert "  Condition: A1*!S\n" in text
    with pytest.raises(CheckError, match="is not a product of pin levels"):
        judged(netlist, arcs, text.replace("  Condition: A1*!S\n", "  Condition: (A1+A0)*!S\n", 1))


def test_sdf_cond_that_cannot_be_parsed_fails(netlist, arcs):
    text = SDF.read_text()
    assert text.count(MUX_COND) == 1
    with pytest.raises(CheckError, match="is not a product of pin levels"):
        judged(netlist, arcs, captured("bus"), text.replace(MUX_COND, "(COND A1 == 1'b0 || S == 1'b0 (IOPATH A0 X"))


def test_sdf_cond_of_other_levels_fails(netlist, arcs):
    text = SDF.read_text().replace(MUX_COND, "(COND A1 == 1'b0 && S == 1'b1 (IOPATH A0 X")
    with pytest.raises(CheckError, match=r"without a written value: _2_ A0 -> X when A1 == 1'b0 && S == 1'b0 fall.*"
                                         r"without an OpenSTA arc: _2_ A0 -> X when A1 == 1'b0 && S == 1'b1 fall"):
        judged(netlist, arcs, captured("bus"), text)


# 01 and 10

@pytest.mark.parametrize("changed, transition", [
    ("(IOPATH TE_B Z (0.121514) (0.122160) (0.084605) (0.121513) (0.060209) (0.122160))", "01"),
    ("(IOPATH TE_B Z (0.121513) (0.122159) (0.084605) (0.121513) (0.060209) (0.122160))", "10"),
])
def test_01_or_10_other_than_z1_or_z0_fails(netlist, arcs, changed, transition):
    text = SDF.read_text()
    assert text.count(DRIVER_TE_B) == 1
    rows, _ = judged(netlist, arcs, captured("bus"), text.replace(DRIVER_TE_B, changed))
    failed = [row for row in rows if not row.passed]
    assert [(row.instance, row.transition) for row in failed] == [("drive_chosen", transition)]
    assert sdf_check.causes(rows) == [f"1 written 01 or 10 values differ from their Z1 or Z0, first drive_chosen "
                                      f"TE_B -> Z {transition}"]


# the Tcl inputs

def test_tcl_word_with_a_brace_fails():
    with pytest.raises(CheckError, match="Tcl word"):
        sdf_check.tcl_word("bus{", "netlist")


def test_inputs_name_every_pin_pair(tmp_path, netlist, arcs):
    from ubet import environment as environment_module
    pairs, _ = arcs
    tcl = sdf_check.write_inputs(tmp_path, VIEW, NETLIST, netlist, environment_module.read(ENVIRONMENT), SDF, pairs,
                                 SCRIPT)
    text = tcl.read_text()
    assert "set ubet_edges [list {_1_ A1 Y} {_1_ A2 Y} {_1_ B1 Y}" in text
    assert text.endswith(f"source {{{SCRIPT}}}\n")
    assert "set_load 0.005 [get_ports {bus_z}]" in (tmp_path / "environment.tcl").read_text()


# a tri-state net with a receiver

RECEIVER = ROOT / "tests" / "cases" / "sdf_receiver"
HEADER = {"run": "test run", "version": "test", "voltage": 1.2, "process": "tt", "temperature": 25}


def test_disable_transitions_merge_into_a_receivers_slew(tmp_path, capsys):
    """OpenSTA takes a disable arc's 0Z transition as a rise and 1Z as a fall of the net it drives. At the slow
    enable of receiver.toml the 1Z transition is the greatest fall into the shared net, and OpenSTA's own delay of the
    receiver must still equal the written one."""
    from ubet.views import sdf as sdf_view

    sdf, timing, misses = sdf_view.write(tmp_path / "receiver.sdf", RECEIVER / "receiver.v", "receiver",
                                         RECEIVER / "receiver.toml", VIEWS / "ubet_tt.lib", HEADER)
    assert misses == []
    arcs = liberty_tables.read_arcs(VIEWS / "ubet_tt.lib", ["sg13g2_ebufn_2"])["sg13g2_ebufn_2"]["arcs"]
    load = timing.loads[("drive", "Z")]["fall"]
    falls = {}
    for arc in arcs:
        if arc["timing_type"] in ("combinational", "three_state_disable"):
            table = arc["fall"]
            falls[arc["timing_type"]] = grid.bilinear(table["slews_ns"], table["loads_pf"], table["transition_ns"],
                                                      0.4 if arc["related_pin"] == "TE_B" else 0.05, load)
    assert falls["three_state_disable"] > falls["combinational"]
    assert timing.slews["shared"]["fall"] == falls["three_state_disable"]
    assert sdf_check.run(VIEW, RECEIVER / "receiver.v", "receiver", RECEIVER / "receiver.toml", sdf,
                         tmp_path / "run", SCRIPT) == 0
    assert last_line(capsys).startswith("ubet: SDF check passed: 4 of 4 cell arcs annotated")
