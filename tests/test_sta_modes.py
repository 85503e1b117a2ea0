"""The OpenSTA set-up of each bus mode: the modes of a bus, the load of its off drivers by edge, the written Tcl, and
OpenSTA on that Tcl against the path check's own arrivals."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ubet import build, environment, netlist
from ubet.checks import bus_paths, opensta, paths
from ubet.checks.paths import Mode, PathCheckError
from ubet.timing import liberty_tables
from ubet.timing.library import LibraryError
from ubet.views import sta_modes

CASES = Path(__file__).resolve().parent / "cases"
VIEWS = CASES / "bus_views"
VIEW = VIEWS / "ubet_tt.sta.lib"
BUS = (VIEWS / "bus_mapped.v", "bus", CASES / "bus" / "bus.toml")
THREE = (CASES / "sta_modes" / "three_drivers.v", "three_drivers", CASES / "sta_modes" / "three_drivers.toml")
RUN = "library run of nokit"


def bus_of(case):
    path, top, environment_path = case
    design = netlist.read(path, top)
    bound = environment.bind(environment.read(environment_path), design)
    logic = bus_paths.Logic.of(design, VIEW)
    pins = liberty_tables.read_pins(VIEW, sorted(logic.functions))
    return design, bound, logic, pins


def write(case, folder):
    path, top, environment_path = case
    return build.write_sta_modes(VIEW, path, top, environment_path, folder, "tt", RUN)


def reports(files, folder):
    """label -> arrival (ns) of every path that OpenSTA reports on the written files, each run as a user runs it."""
    found = {}
    for number, tcl in enumerate(files):
        text = opensta.run(tcl, folder, folder / f"mode{number}.log")
        labels = re.findall(r"^ubet: path (\S+)$", text, re.M)
        found.update({label: entry.arrival_ns for label, entry in paths.parse(text, labels, str(tcl)).items()})
    return found


def checked(case, folder):
    """label -> arrival (ns) of the path check's own set-up, through sta/paths.tcl, one OpenSTA run for every path."""
    path, top, _ = case
    design, bound, logic, pins = bus_of(case)
    found = bus_paths.find(logic, bus_paths.read_arcs(VIEW, logic.functions), "bus_z")
    drivers = paths.Drivers(logic, "bus_z", pins, bound.wire("bus_z"))
    chosen = paths.queries(paths.end_rows(found, "bus_z"), paths.CHECKED, logic.mode_inputs("bus_z"),
                           paths.Held(logic, "bus_z"), drivers)
    (folder / "environment.tcl").write_text(environment.tcl(bound, design))
    tcl = paths.write_tcl(folder, "check", VIEW, path, top, folder / "environment.tcl", chosen)
    text = opensta.run(tcl, folder, folder / "check.log")
    return {label: entry.arrival_ns for label, entry in paths.parse(text, [q.label for q in chosen], "check").items()}


def require_opensta():
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")


# the modes of a bus

def test_the_modes_of_the_project_bus():
    _, _, logic, _ = bus_of(BUS)
    assert paths.modes(logic, "bus_z") == [Mode("drive_chosen", (("enable", "1"), ("turn", "0")), "drive_chosen"),
                                           Mode("drive_term", (("enable", "1"), ("turn", "1")), "drive_term")]


def test_a_pin_that_does_not_matter_to_a_mode_is_left_free():
    _, _, logic, _ = bus_of(THREE)
    assert paths.modes(logic, "bus_z") == [Mode("drive_a", (("enable", "1"), ("turn", "0")), "drive_a"),
                                           Mode("drive_b", (("enable", "1"), ("turn", "1")), "drive_b"),
                                           Mode("drive_c", (("enable", "0"), ("park", "1")), "drive_c")]


@pytest.mark.parametrize("level", ["0", "1"])
def test_a_bus_whose_drivers_are_all_off_or_all_on_is_refused_in_one_line(tmp_path, level):
    text = THREE[0].read_text().replace(".TE_B(b_off)", ".TE_B(a_off)").replace(".TE_B(c_off)", ".TE_B(a_off)")
    (tmp_path / "together.v").write_text(text)
    design = netlist.read(tmp_path / "together.v", "three_drivers")
    logic = bus_paths.Logic.of(design, VIEW)
    with pytest.raises(PathCheckError) as raised:
        paths.modes(logic, "bus_z")
    message = str(raised.value)
    assert "\n" not in message and "are all off or all on at every level of enable, turn" in message
    with pytest.raises(LibraryError, match="all off or all on"):
        build.write_sta_modes(VIEW, tmp_path / "together.v", "three_drivers", THREE[2], tmp_path / "modes", "tt",
                              RUN)
    assert not (tmp_path / "modes").exists()


def test_a_driver_on_at_levels_that_are_no_cube_gets_a_mode_for_each():
    class Logic:
        drivers = {"bus": [type("I", (), {"name": "first"})(), type("I", (), {"name": "second"})()]}

        class netlist:
            @staticmethod
            def inputs():
                return ["p", "q", "data"]

        def mode_inputs(self, bus):
            return ["p", "q"]

        def values(self, levels):
            differ = levels["p"] != levels["q"]
            return {}, {"first": "1" if differ else "z", "second": "z" if differ else "0"}

    assert paths.modes(Logic(), "bus") == [Mode("first", (("p", "0"), ("q", "1")), "first_1"),
                                           Mode("first", (("p", "1"), ("q", "0")), "first_2"),
                                           Mode("second", (("p", "0"), ("q", "0")), "second_1"),
                                           Mode("second", (("p", "1"), ("q", "1")), "second_2")]


def test_each_path_falls_in_the_mode_of_its_driver():
    _, _, logic, _ = bus_of(THREE)
    found = bus_paths.find(logic, bus_paths.read_arcs(VIEW, logic.functions), "bus_z")
    modes = paths.modes(logic, "bus_z")
    for path in found:
        assert paths.mode_of(modes, path).driver == path.driver.instance
    with pytest.raises(PathCheckError, match="0 bus modes hold its driver on"):
        paths.mode_of(modes[:1], next(path for path in found if path.driver.instance == "drive_c"))


# the load of the off drivers

def test_a_net_with_two_off_drivers_gets_both_capacitances_by_edge(tmp_path):
    _, bound, logic, pins = bus_of(THREE)
    drivers = paths.Drivers(logic, "bus_z", pins, bound.wire("bus_z"))
    ebufn, einvn = pins["sg13g2_ebufn_2"]["Z"], pins["sg13g2_einvn_2"]["Z"]
    assert ebufn["rise_capacitance"] != ebufn["fall_capacitance"]
    # drive_a on: 9 fF of wire and the Z pins of drive_b and drive_c, each by the edge
    assert drivers.load("drive_a", True) == ("bus_z", pytest.approx(0.009 + 2 * einvn["rise_capacitance"]), 0.009)
    assert drivers.load("drive_a", False) == ("bus_z", pytest.approx(0.009 + 2 * einvn["fall_capacitance"]), 0.009)
    # drive_c on: drive_a's ebufn and drive_b's einvn
    assert drivers.load("drive_c", True)[1] == pytest.approx(0.009 + ebufn["rise_capacitance"] +
                                                             einvn["rise_capacitance"])
    assert drivers.load("drive_c", False)[1] == pytest.approx(0.009 + ebufn["fall_capacitance"] +
                                                              einvn["fall_capacitance"])
    assert drivers.detached("drive_c") == (("bus_z", "drive_a/Z"), ("bus_z", "drive_b/Z"))

    files = write(THREE, tmp_path)
    assert [path.name for path in files] == ["bus_z_drive_a.tcl", "bus_z_drive_b.tcl", "bus_z_drive_c.tcl"]
    text = files[2].read_text()
    assert "disconnect_pin bus_z [get_pins drive_a/Z]\ndisconnect_pin bus_z [get_pins drive_b/Z]\n" in text
    assert "disconnect_pin bus_z [get_pins drive_c/Z]" not in text
    rise = float(re.search(r"set ubet_load\(rise\) (\S+)", text).group(1))
    fall = float(re.search(r"set ubet_load\(fall\) (\S+)", text).group(1))
    assert rise == pytest.approx(0.009 + ebufn["rise_capacitance"] + einvn["rise_capacitance"], rel=1e-8)
    assert fall == pytest.approx(0.009 + ebufn["fall_capacitance"] + einvn["fall_capacitance"], rel=1e-8)
    assert "set ubet_mode {enable 0 park 1}\nset_case_analysis 0 [get_ports enable]\n" \
           "set_case_analysis 1 [get_ports park]\n" in text


def test_a_driver_without_a_three_state_pin_is_refused():
    _, bound, logic, pins = bus_of(THREE)
    broken = {**pins, "sg13g2_einvn_2": {**pins["sg13g2_einvn_2"], "Z": dict(pins["sg13g2_einvn_2"]["Z"],
                                                                             three_state=None)}}
    with pytest.raises(PathCheckError, match="drive_b: sg13g2_einvn_2 Z is not a three-state pin"):
        paths.Drivers(logic, "bus_z", broken, 0.009)
    with pytest.raises(PathCheckError, match="nokit is not a driver of bus_z"):
        paths.Drivers(logic, "bus_z", pins, 0.009).load("nokit", True)


# OpenSTA on the written files

def test_opensta_on_the_written_tcl_of_the_project_bus_gives_the_checks_own_arrivals(tmp_path):
    require_opensta()
    files = write(BUS, tmp_path / "modes")
    assert [path.name for path in files] == ["bus_z_drive_chosen.tcl", "bus_z_drive_term.tcl"]
    written = reports(files, tmp_path)
    own = checked(BUS, tmp_path)
    # data, enable and turn-enable paths to the bus and through the receiver (2 x 56), disable paths to the bus (12)
    assert len(own) == 124 and sorted(written) == sorted(own)
    assert all(written[label] == own[label] for label in own)


def test_opensta_on_the_written_tcl_of_three_drivers_gives_the_checks_own_arrivals(tmp_path):
    require_opensta()
    written = reports(write(THREE, tmp_path / "modes"), tmp_path)
    own = checked(THREE, tmp_path)
    assert sorted(written) == sorted(own) and all(written[label] == own[label] for label in own)


# refused inputs

def test_a_missing_or_garbled_environment_fails(tmp_path):
    with pytest.raises(LibraryError, match="environment file missing"):
        build.write_sta_modes(VIEW, THREE[0], "three_drivers", tmp_path / "nokit.toml", tmp_path / "modes", "tt", RUN)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(THREE[2].read_text().replace("[wire_ff]", "[wire_ff"))
    with pytest.raises(LibraryError, match="garbled environment file"):
        build.write_sta_modes(VIEW, THREE[0], "three_drivers", garbled, tmp_path / "modes", "tt", RUN)
    short = tmp_path / "short.toml"
    short.write_text(THREE[2].read_text().replace("bus_z = 9.0\n", ""))
    with pytest.raises(LibraryError, match=r"\[wire_ff\] has no net bus_z"):
        build.write_sta_modes(VIEW, THREE[0], "three_drivers", short, tmp_path / "modes", "tt", RUN)
    assert not (tmp_path / "modes").exists()


def test_a_bus_that_is_no_output_port_is_refused(tmp_path):
    text = THREE[0].read_text().replace("module three_drivers(a, b, c, enable, turn, park, bus_z, received);",
                                        "module three_drivers(a, b, c, enable, turn, park, received);")
    text = text.replace("  output bus_z;\n", "  wire bus_z;\n")
    (tmp_path / "inner.v").write_text(text)
    environment_text = THREE[2].read_text().replace("bus_z = 4.0\n", "")
    (tmp_path / "inner.toml").write_text(environment_text)
    with pytest.raises(LibraryError, match="bus net bus_z is not an output port of three_drivers"):
        build.write_sta_modes(VIEW, tmp_path / "inner.v", "three_drivers", tmp_path / "inner.toml",
                              tmp_path / "modes", "tt", RUN)


def entry():
    _, bound, logic, pins = bus_of(THREE)
    found = bus_paths.find(logic, bus_paths.read_arcs(VIEW, logic.functions), "bus_z")
    drivers = paths.Drivers(logic, "bus_z", pins, bound.wire("bus_z"))
    return paths.mode_files(logic, "bus_z", paths.end_rows(found, "bus_z"), drivers)


@pytest.mark.parametrize("change, message", [
    (lambda entries: entries[1].update(detached=()), "no other driver to take off the bus"),
    (lambda entries: entries[1].update(mode=Mode("drive_b", (("enable", "x"),), "drive_b")), "is not 0 or 1"),
    (lambda entries: entries[1]["paths"][0].update(start="a b"), "is not a plain name"),
    (lambda entries: entries[1]["paths"][0].update(bus_edge="up"), "is not rise or fall"),
    (lambda entries: entries[1]["load"].update(fall=0.0), "is not a positive number"),
    (lambda entries: entries[2].update(mode=entries[0]["mode"]), "two modes named drive_a"),
])
def test_a_fault_in_one_mode_writes_no_file(tmp_path, change, message):
    entries = entry()
    change(entries)
    with pytest.raises(sta_modes.ModesError, match=message):
        sta_modes.write(tmp_path / "modes", entries, "bus_z", "three_drivers", VIEW, THREE[0], [], "nokit.toml",
                        "tt", RUN)
    assert not (tmp_path / "modes").exists()


def test_a_run_of_two_lines_is_refused(tmp_path):
    with pytest.raises(sta_modes.ModesError, match="one non-empty line"):
        sta_modes.write(tmp_path, entry(), "bus_z", "three_drivers", VIEW, THREE[0], [], "nokit.toml", "tt",
                        "run\nof nokit")


def test_files_of_modes_that_are_gone_are_taken_away(tmp_path):
    (tmp_path / "bus_z_drive_old.tcl").write_text("")
    (tmp_path / "other.tcl").write_text("")
    written = sta_modes.write(tmp_path, entry(), "bus_z", "three_drivers", VIEW, THREE[0], [], "nokit.toml", "tt",
                              RUN)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([path.name for path in written] +
                                                                      ["other.tcl"])


@pytest.mark.parametrize("command", ["sta-modes", "sdf"])
def test_the_command_takes_the_four_options_together(capsys, tmp_path, command):
    from ubet import cli
    assert cli.main([command, "--corner", "tt", "--build", str(tmp_path), "--netlist", str(THREE[0])]) == 1
    assert "--netlist, --top, --environment and --to go together" in capsys.readouterr().err


# contention on the bus

SHARED = (CASES / "sta_modes" / "shared_enable.v", "shared_enable", CASES / "sta_modes" / "shared_enable.toml")
NEVER = (CASES / "sta_modes" / "never_alone.v", "never_alone", CASES / "sta_modes" / "never_alone.toml")
CONTENDED = (CASES / "sta_modes" / "contention.v", "contention", CASES / "sta_modes" / "contention.toml")
ONE_HOT = (CASES / "sta_modes" / "one_hot.v", "one_hot", CASES / "sta_modes" / "one_hot.toml")


def said_and_written(case, folder):
    path, top, environment_path = case
    said = []
    files = build.write_sta_modes(VIEW, path, top, environment_path, folder, "tt", RUN, say=said.append)
    return said, [file.name for file in files]


@pytest.mark.parametrize("case, said, refused", [
    (SHARED, ["ubet: contention on bus_z: drive and idle on together at enable_b=0 sel=0, enable_b=0 sel=1"],
     "bus_z: drivers drive and idle are never alone on the bus at any level of enable_b, sel; a bus mode has one "
     "driver on"),
    (NEVER, ["ubet: contention on bus_z: drive_b and drive_c on together at enable=1 turn=1 park=1"],
     "bus_z: driver drive_c is never alone on the bus at any level of enable, turn, park; a bus mode has one driver "
     "on"),
], ids=["shared enable", "never alone"])
def test_a_driver_never_alone_is_refused_in_one_line_after_its_contention(tmp_path, case, said, refused):
    path, top, environment_path = case
    lines = []
    with pytest.raises(LibraryError) as raised:
        build.write_sta_modes(VIEW, path, top, environment_path, tmp_path / "modes", "tt", RUN, say=lines.append)
    assert lines == said and str(raised.value) == refused
    assert not (tmp_path / "modes").exists()


def test_contention_at_some_levels_is_said_and_every_mode_written(tmp_path):
    said, written = said_and_written(CONTENDED, tmp_path / "modes")
    assert said == ["ubet: contention on bus_z: drive_a and drive_c on together at enable=1 turn=0 park=1",
                    "ubet: contention on bus_z: drive_b and drive_c on together at enable=1 turn=1 park=1"]
    assert written == ["bus_z_drive_a.tcl", "bus_z_drive_b.tcl", "bus_z_drive_c.tcl"]
    _, _, logic, _ = bus_of(CONTENDED)
    assert paths.modes(logic, "bus_z") == [Mode("drive_a", (("enable", "1"), ("turn", "0"), ("park", "0")), "drive_a"),
                                           Mode("drive_b", (("enable", "1"), ("turn", "1"), ("park", "0")), "drive_b"),
                                           Mode("drive_c", (("enable", "0"), ("park", "1")), "drive_c")]


def test_a_decoded_one_hot_bus_says_no_contention(tmp_path):
    said, written = said_and_written(ONE_HOT, tmp_path / "modes")
    assert said == [] and written == [f"bus_z_drive_{number}.tcl" for number in range(4)]
    _, _, logic, _ = bus_of(ONE_HOT)
    assert paths.contention(logic, "bus_z") == []
    assert paths.modes(logic, "bus_z") == [Mode(f"drive_{number}", (("sel0", str(number % 2)),
                                                                    ("sel1", str(number // 2))), f"drive_{number}")
                                           for number in range(4)]


def test_the_project_bus_and_three_drivers_say_no_contention(tmp_path):
    said, _ = said_and_written(BUS, tmp_path / "bus")
    assert said == []
    said, _ = said_and_written(THREE, tmp_path / "three")
    assert said == []


@pytest.mark.parametrize("case", [CONTENDED, ONE_HOT], ids=["contention", "one hot"])
def test_opensta_on_the_written_tcl_of_a_contended_or_one_hot_bus_gives_the_checks_own_arrivals(tmp_path, case):
    require_opensta()
    written = reports(write(case, tmp_path / "modes"), tmp_path)
    own = checked(case, tmp_path)
    assert own and sorted(written) == sorted(own) and all(written[label] == own[label] for label in own)


# the command

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder with the configuration and a tt build whose OpenSTA view is the fixed one."""
    shutil.copytree(ROOT / "config", tmp_path / "config")
    summary = tmp_path / "build" / "timing" / "tt" / "summary.json"
    summary.parent.mkdir(parents=True)
    summary.write_text('{"corner": "tt", "run": "run of nokit", "step": {"name": "nokit"}}\n')
    (tmp_path / "build" / "lib" / "tt").mkdir(parents=True)
    shutil.copyfile(VIEW, tmp_path / "build" / "lib" / "tt" / "ubet_tt.sta.lib")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def sta_modes_of(case, folder):
    path, top, environment_path = case
    from ubet import cli
    return cli.main(["sta-modes", "--corner", "tt", "--build", "build", "--netlist", str(path), "--top", top,
                     "--environment", str(environment_path), "--to", str(folder)])


def test_the_command_says_the_contention_and_writes_every_mode(project, capsys):
    assert sta_modes_of(CONTENDED, project / "modes") == 0
    found = capsys.readouterr()
    assert found.err == ""
    assert found.out.splitlines() == [
        "ubet: contention on bus_z: drive_a and drive_c on together at enable=1 turn=0 park=1",
        "ubet: contention on bus_z: drive_b and drive_c on together at enable=1 turn=1 park=1",
    ] + [f"ubet: wrote {project / 'modes' / f'bus_z_drive_{name}.tcl'}" for name in "abc"]


def test_the_command_fails_on_a_driver_never_alone_in_one_line_that_names_it(project, capsys):
    assert sta_modes_of(SHARED, project / "modes") == 1
    found = capsys.readouterr()
    assert found.out == "ubet: contention on bus_z: drive and idle on together at enable_b=0 sel=0, enable_b=0 sel=1\n"
    assert found.err == ("ubet: error: bus_z: drivers drive and idle are never alone on the bus at any level of "
                         "enable_b, sel; a bus mode has one driver on\n")
    assert not (project / "modes").exists()


def test_the_command_on_a_one_hot_bus_says_no_contention(project, capsys):
    assert sta_modes_of(ONE_HOT, project / "modes") == 0
    assert "contention" not in capsys.readouterr().out


# a corner left out of the release

def left_out(project, listed):
    (project / "signoff").mkdir()
    (project / "signoff" / "pending").write_text(
        "corners:liberty:ff/present    the disable delays miss the kit median\n" if listed else "# nothing\n")
    summary = project / "build" / "timing" / "ff" / "summary.json"
    summary.parent.mkdir(parents=True)
    summary.write_text('{"corner": "ff", "corner_left_out": "the disable delays miss the kit median: 49.1%"}\n')


@pytest.mark.parametrize("listed, row", [
    (True, "signoff/pending lists it (corners:liberty:ff/present)"),
    (False, "signoff/pending does not list corners:liberty:ff/present")], ids=["listed", "not listed"])
@pytest.mark.parametrize("command, what", [("sdf", "SDF"), ("sta-modes", "mode file")])
@pytest.mark.parametrize("own", [False, True], ids=["project buses", "user netlist"])
def test_a_user_who_asks_for_a_corner_left_out_gets_a_failure_naming_its_pending_row(project, capsys, listed, row,
                                                                                     command, what, own):
    from ubet import cli
    left_out(project, listed)
    argv = [command, "--corner", "ff", "--build", "build"]
    if own:
        argv += ["--netlist", str(THREE[0]), "--top", "three_drivers", "--environment", str(THREE[2]), "--to",
                 str(project / "out")]
    assert cli.main(argv) == 1
    found = capsys.readouterr()
    assert found.out == ""
    assert found.err == (f"ubet: error: corner ff is left out of the release, and {row}: the disable delays miss the "
                         f"kit median: 49.1%; no {what} written\n")
    assert not (project / "out").exists()


@pytest.mark.parametrize("argv", [["check", "paths", "--corner", "ff", "--library", "build", "--build", "build/check"],
                                  ["check", "sdf", "--corner", "ff", "--library", "build"]])
def test_the_checks_keep_their_listed_verdict_for_a_corner_left_out(project, capsys, argv):
    from ubet import cli
    left_out(project, True)
    assert cli.main(argv) == 0
    assert capsys.readouterr().out == ("ubet: corner ff is left out of the release, and signoff/pending lists it "
                                       "(corners:liberty:ff/present): the disable delays miss the kit median: 49.1%\n")


@pytest.mark.parametrize("written", [("tt", "ss"), ("ss", "ff")], ids=["ff-left-out", "tt-left-out"])
def test_the_build_asks_for_the_buses_of_a_corner_only_where_its_library_was_written(tmp_path, written):
    """The library recipe of the Makefile, with a stand-in for ubet that writes the libraries of two corners and
    leaves the third out."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / "venv").mkdir()
    (tmp_path / "venv" / "installed").write_text("")
    os.utime(tmp_path / "pyproject.toml", (0, 0))
    stand_in = tmp_path / "ubet.sh"
    stand_in.write_text('echo "$@" >> calls\n'
                        + "".join(f'if [ "$1 $3" = "library {corner}" ]; then mkdir -p build/lib/{corner} && '
                                  f'touch build/lib/{corner}/ubet_{corner}.lib; fi\n' for corner in written))
    done = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "library", "VENV=venv", f"UBET=sh {stand_in}",
                           "WORKERS=1"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # the studies of every corner and the one convention come before any library
    buses = {corner: [f"sdf --corner {corner}", f"sta-modes --corner {corner}"] if corner in written else []
             for corner in ("tt", "ss", "ff")}
    assert (tmp_path / "calls").read_text().splitlines() == [
        "study --corner tt --workers 1", "study --corner ss --workers 1", "study --corner ff --workers 1",
        "convention --workers 1",
        "library --corner tt --workers 1", *buses["tt"],
        "library --corner ss --workers 1", *buses["ss"],
        "library --corner ff --workers 1", *buses["ff"]]
