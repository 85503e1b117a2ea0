"""A missing or garbled config file, and a missing, unknown or mistyped key, fail through `ubet` in one line that
names the file, the table and the key, before anything is run or written."""

import re
import shutil
from pathlib import Path

import pytest

from ubet import cli, config, kit
from ubet.timing import library

ROOT = Path(__file__).resolve().parent.parent

# each file and a command that reads it first; timing.toml is read for its corners before its other tables
COMMANDS = {
    "config/cells.toml": ["cells"],
    "config/corners.toml": ["device", "--corners", "tt", "--build", "build"],
    "config/timing.toml": ["library", "--corner", "tt", "--build", "build", "--workers", "1"],
}


@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "config", tmp_path / "config")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def garble(path):
    """A value that is no TOML value, put in as line 3."""
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:2] + ["broken = ?\n"] + lines[2:]))


def error_line(capsys, argv):
    assert cli.main(argv) == 1
    found = capsys.readouterr()
    assert found.out == ""
    lines = found.err.splitlines()
    assert len(lines) == 1, found.err
    return lines[0]


@pytest.mark.parametrize("name", list(COMMANDS))
def test_a_garbled_config_file_fails_in_one_line_naming_it(project, capsys, name):
    garble(project / name)
    line = error_line(capsys, COMMANDS[name])
    assert line == f"ubet: error: {name}: not TOML: Invalid value (at line 3, column 10)"
    assert not (project / "build").exists()


@pytest.mark.parametrize("name", list(COMMANDS))
def test_a_missing_config_file_fails_in_one_line_naming_it(project, capsys, name):
    (project / name).unlink()
    assert error_line(capsys, COMMANDS[name]) == f"ubet: error: {name}: missing"


def test_the_timing_tables_of_a_garbled_timing_toml_fail_naming_it(tmp_path):
    path = tmp_path / "timing.toml"
    path.write_text((ROOT / "config" / "timing.toml").read_text())
    garble(path)
    with pytest.raises(config.ConfigError, match=re.escape(f"{path}: not TOML: Invalid value (at line 3, column 10)")):
        library.load_config(path)


def test_a_file_that_is_not_utf8_fails_naming_it(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(b'kit = "ihp-sg13g2"\nlibrary = "\xff"\n')
    with pytest.raises(config.ConfigError, match=re.escape(f"{path}: not TOML: not UTF-8 at byte 30")):
        config.read(path)


def test_a_folder_in_place_of_the_file_fails_naming_it(tmp_path):
    folder = tmp_path / "timing.toml"
    folder.mkdir()
    with pytest.raises(config.ConfigError, match=re.escape(f"{folder}: not readable: Is a directory")):
        config.read(folder)


def test_the_config_files_as_committed_are_read():
    for name in COMMANDS:
        assert config.read(ROOT / name)


@pytest.mark.parametrize("name", ["config/corners.toml", "config/timing.toml"])
@pytest.mark.parametrize("key", ["vdd", "temp"])
def test_a_corner_without_a_key_fails_naming_the_file(project, capsys, name, key):
    path = project / name
    path.write_text(re.sub(rf"(?m)^{key} = .*\n", "", path.read_text(), count=1))
    assert error_line(capsys, COMMANDS[name]) == f"ubet: error: {name}: [[corner]] 1 {key}: missing"


def test_a_corner_with_a_garbled_value_fails_naming_the_file(project, capsys):
    path = project / "config/timing.toml"
    path.write_text(re.sub(r"(?m)^vdd = .*$", 'vdd = "high"', path.read_text(), count=1))
    assert error_line(capsys, COMMANDS["config/timing.toml"]) == (
        "ubet: error: config/timing.toml: [[corner]] 1 vdd: 'high' is not a positive number")


def test_a_file_without_corners_fails_naming_it(project, capsys):
    path = project / "config/corners.toml"
    path.write_text(re.sub(r"(?ms)^\[\[corner\]\].*", "", path.read_text()))
    assert error_line(capsys, COMMANDS["config/corners.toml"]) == (
        "ubet: error: config/corners.toml: [[corner]]: missing")


# keys of config/timing.toml, through the commands that read them

def edit(path, pattern, replacement):
    text = path.read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.M)
    assert changed != text, pattern
    path.write_text(changed)


def written(project):
    return sorted(str(p.relative_to(project)) for p in project.rglob("*") if not p.is_relative_to(project / "config"))


CHECK = ["check", "--corner", "tt", "--build", "build/check", "--library", "build", "--workers", "1"]


@pytest.mark.parametrize("kind, pattern, replacement, fault", [
    ("verilog", r"^slew_ns = 0\.1173\n", "", "[verilog] slew_ns: missing"),
    ("sta-view", r"^slews_ns = .*\n^loads_pf_per_drive = \[0\.0029.*\n", "", "[sta_view] slews_ns: missing"),
    ("verilog", r"^load_pf_per_drive = 0\.0047$", 'load_pf_per_drive = "x"',
     "[verilog] load_pf_per_drive: 'x' is not a positive number"),
])
def test_a_check_of_a_missing_or_mistyped_key_fails_in_one_line(project, capsys, kind, pattern, replacement, fault):
    edit(project / "config/timing.toml", pattern, replacement)
    assert error_line(capsys, CHECK[:1] + [kind] + CHECK[1:]) == f"ubet: error: config/timing.toml: {fault}"
    assert written(project) == []


def test_an_unknown_key_fails_in_one_line(project, capsys):
    edit(project / "config/timing.toml", r"^load_pf_per_drive = 0\.0047$", "load_pf_per_drive = 0.0047\nload = 0.01")
    assert error_line(capsys, COMMANDS["config/timing.toml"]) == (
        "ubet: error: config/timing.toml: [verilog] load: unknown key")
    assert written(project) == []


@pytest.mark.parametrize("pattern, replacement, fault", [
    (r"^\[verilog\]\n", "[verilogs]\n", "[verilog]: missing"),
    (r"^\[sample\]\n", "[extra]\nkey = 1\n\n[sample]\n", "[extra]: unknown table"),
    (r"^models = .*\n", "", "models: missing"),
    (r"^max_step_ps = 5\.0\n", "", "[[study.candidate]] 2 max_step_ps: missing"),
    (r"^max_step_ps = 0\.25$", "max_step_ps = 0", "[study.reference] max_step_ps: 0 is not a positive number"),
    (r"^crossing_bound_ps = 0\.5$", "crossing_bound_ps = -0.5",
     "[second_view] crossing_bound_ps: -0.5 is not a positive number"),
    (r"^settle_ns = 2\.0$", "settle_ns = true", "[second_view] settle_ns: True is not a positive number"),
    (r"^check_max_step_divisor = 20$", 'check_max_step_divisor = "20"',
     "[second_view] check_max_step_divisor: '20' is not a positive number"),
    (r"^z_capacitance_bound_ff = 1\.5$", "z_capacitance_bound_ff = nan",
     "[checks] z_capacitance_bound_ff: nan is not a positive number"),
    (r"^fixed_load_pf_per_drive = 0\.001$", "fixed_load_pf_per_drive = 0",
     "[disable_study] fixed_load_pf_per_drive: 0 is not a positive number"),
    (r"^fixed_load_pf_per_drive = 0\.001$", 'chosen_at = "tt"\nfixed_load_pf_per_drive = 0.001',
     "[disable_study] chosen_at: unknown key"),
    (r"^slews_ns = \[0\.0431, ", "slews_ns = [", "[sta_view] loads_pf_per_drive: 3 entries, where slews_ns has 2"),
    (r'^kind = "current"$', 'kind = "charge"', "[[disable_study.candidate]] 5 kind: 'charge' is not one of 'output', 'current'"),
    (r'^load = "table"\n', "", "[[disable_study.candidate]] 4 load: missing, as kind is 'output'"),
    (r"^\[grid\]\n", "[grid]\nextra = 1\n", "[grid] extra: unknown key"),
    (r"^bound_pct = 10\.0\n", "", "[paths] bound_pct: missing"),
    (r"^second_bound_pct = 2\.0$", "second_bound_pct = -2.0", "[paths] second_bound_pct: -2.0 is not a positive number"),
    (r"^temp = 25$", "temp = -40\nsupply = 1.2", "[[corner]] 1 supply: unknown key"),
    (r'^    \["cornerRES\.lib", "res_typ"\],$', '    ["cornerRES.lib"],',
     "[[corner]] 1 libraries: entry 3: ['cornerRES.lib'] does not hold 2 entries"),
    (r"^cells = \[\"sg13g2_ebufn_2\", \"sg13g2_mux2_1\"\]$", "cells = []", "[sample] cells: [] is not a non-empty array"),
])
def test_each_fault_of_a_timing_key_names_its_table_and_key(project, capsys, pattern, replacement, fault):
    edit(project / "config/timing.toml", pattern, replacement)
    assert error_line(capsys, COMMANDS["config/timing.toml"]) == f"ubet: error: config/timing.toml: {fault}"
    assert written(project) == []


@pytest.mark.parametrize("pattern, replacement, fault", [
    (r"^pattern = 'sg13g2_mux2_\\d\+'\n", "", "[[role]] 2 pattern: missing, as rule is 'smallest'"),
    (r'^rule = "named"$', 'rule = "nokit"', "[[role]] 4 rule: 'nokit' is not one of 'tristate', 'smallest', 'named'"),
    (r"^liberty_only = true$", 'liberty_only = "yes"', "[[role]] 4 liberty_only: 'yes' is not true or false"),
    (r'^kit = "ihp-sg13g2"$', 'kit = "ihp-sg13g2"\nkits = 1', "kits: unknown key"),
])
def test_each_fault_of_a_cells_key_names_its_table_and_key(project, capsys, pattern, replacement, fault):
    edit(project / "config/cells.toml", pattern, replacement)
    assert error_line(capsys, COMMANDS["config/cells.toml"]) == f"ubet: error: config/cells.toml: {fault}"


def test_a_corner_named_twice_fails(project, capsys):
    edit(project / "config/corners.toml", r'^name = "ss"$', 'name = "tt"')
    assert error_line(capsys, COMMANDS["config/corners.toml"]) == (
        "ubet: error: config/corners.toml: [[corner]] name tt is given more than once")


def test_a_file_of_another_name_is_refused(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text("models = 1\n")
    with pytest.raises(config.ConfigError, match=re.escape(f"{path}: not a configuration file of ours")):
        config.read(path)
