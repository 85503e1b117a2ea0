"""A missing or garbled config file fails through `ubet` in one line that names the file and the fault."""

import re
import shutil
from pathlib import Path

import pytest

from ubet import cli, kit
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
    with pytest.raises(kit.KitError, match=re.escape(f"{path}: not TOML: Invalid value (at line 3, column 10)")):
        library.load_config(path)


def test_a_file_that_is_not_utf8_fails_naming_it(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_bytes(b'kit = "ihp-sg13g2"\nlibrary = "\xff"\n')
    with pytest.raises(kit.KitError, match=re.escape(f"{path}: not TOML: not UTF-8 at byte 30")):
        kit.read_toml(path)


def test_a_folder_in_place_of_the_file_fails_naming_it(tmp_path):
    with pytest.raises(kit.KitError, match=re.escape(f"{tmp_path}: not readable: Is a directory")):
        kit.read_toml(tmp_path)


def test_the_config_files_as_committed_are_read():
    for name in COMMANDS:
        assert kit.read_toml(ROOT / name)


@pytest.mark.parametrize("name", ["config/corners.toml", "config/timing.toml"])
@pytest.mark.parametrize("key", ["vdd", "temp"])
def test_a_corner_without_a_key_fails_naming_the_file(project, capsys, name, key):
    path = project / name
    path.write_text(re.sub(rf"(?m)^{key} = .*\n", "", path.read_text(), count=1))
    assert error_line(capsys, COMMANDS[name]) == f"ubet: error: {name}: [[corner]] 1 has no {key}"


def test_a_corner_with_a_garbled_value_fails_naming_the_file(project, capsys):
    path = project / "config/timing.toml"
    path.write_text(re.sub(r"(?m)^vdd = .*$", 'vdd = "high"', path.read_text(), count=1))
    assert error_line(capsys, COMMANDS["config/timing.toml"]).startswith(
        "ubet: error: config/timing.toml: [[corner]] 1 is garbled: ")


def test_a_file_without_corners_fails_naming_it(project, capsys):
    path = project / "config/corners.toml"
    path.write_text(re.sub(r"(?ms)^\[\[corner\]\].*", "", path.read_text()))
    assert error_line(capsys, COMMANDS["config/corners.toml"]) == (
        "ubet: error: config/corners.toml: no models path or no [[corner]] table")
