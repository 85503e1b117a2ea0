"""The ss and ff timing corners: each corner's header and models, its pull resistor, and a corner left out."""

import json
import re
import shutil
from pathlib import Path

import pytest

from ubet import cli, kit
from ubet.timing import library

ROOT = Path(__file__).resolve().parent.parent
HEADERS = {"tt": ("sg13g2_stdcell_typ_1p20V_25C", 1.2, 25.0),
           "ss": ("sg13g2_stdcell_slow_1p08V_125C", 1.08, 125.0),
           "ff": ("sg13g2_stdcell_fast_1p32V_m40C", 1.32, -40.0)}


@pytest.fixture(scope="module")
def real_kit():
    return kit.Kit()


@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "config", tmp_path / "config")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def error_line(capsys, argv):
    assert cli.main(argv) == 1
    found = capsys.readouterr()
    lines = found.err.splitlines()
    assert len(lines) == 1, found.err
    return lines[0]


@pytest.mark.parametrize("name", list(HEADERS))
def test_each_corner_reads_the_header_of_its_shipped_liberty(real_kit, name):
    settings = library.load_config(ROOT / "config" / "timing.toml")
    corner = library.corner_of(name, settings)
    found = library.read_header(real_kit, settings, name)
    assert (found.library, corner.vdd, corner.temperature) == HEADERS[name]
    assert found.nominal["nom_voltage"] == corner.vdd and found.nominal["nom_temperature"] == corner.temperature
    process = {"tt": "tt", "ss": "ss", "ff": "ff"}[name]
    assert [section for _, section in corner.libraries] == [f"mos_{process}", f"mos_{process}", "res_typ", "cap_typ",
                                                            "hbt_typ", f"dio_{process}"]


def test_a_corner_that_names_a_missing_header_fails(project, capsys):
    path = project / "config" / "timing.toml"
    path.write_text(path.read_text().replace('kit_liberty = "sg13g2_stdcell_slow_1p08V_125C.lib"',
                                             'kit_liberty = "nokit_slow.lib"'))
    line = error_line(capsys, ["library", "--corner", "ss", "--build", "build", "--workers", "1"])
    assert re.fullmatch(r"ubet: error: \S+/nokit_slow\.lib: shipped Liberty missing", line), line
    assert not (project / "build").exists()


def test_a_corner_the_kit_does_not_have_fails(project, capsys):
    line = error_line(capsys, ["library", "--corner", "nokit", "--build", "build", "--workers", "1"])
    assert line == "ubet: error: config/timing.toml: no corner named nokit"


# the pull resistor: VDD / (2 x 10 x I), I = 2.24 / 0.13 x 1e-7 A of XP3 of sg13g2_ebufn_2 at every corner, as the
# threshold current is W/L x 1e-7 A at each corner's models and temperature
@pytest.mark.parametrize("name, resistance", [("tt", 1.2 / (20 * 2.24 / 0.13 * 1e-7)),
                                              ("ss", 1.08 / (20 * 2.24 / 0.13 * 1e-7)),
                                              ("ff", 1.32 / (20 * 2.24 / 0.13 * 1e-7))])
def test_the_pull_resistor_of_each_corner_by_hand(real_kit, tmp_path, name, resistance):
    settings = library.load_config(ROOT / "config" / "timing.toml")
    build = library.Build(real_kit, library.corner_of(name, settings), settings, tmp_path, 1)
    bench, _ = library.disable_setup(build)
    assert library.disable_group(build, "sg13g2_ebufn_2", bench).resistance == pytest.approx(resistance, rel=1e-10)
    assert {"ss": 31339.2857142857, "ff": 38303.5714285714, "tt": 34821.4285714286}[name] == \
        pytest.approx(resistance, rel=1e-12)


# a corner left out of the release

def left_out_project(project, listed):
    (project / "signoff").mkdir()
    (project / "signoff" / "pending").write_text(
        "corners:liberty:ff/present    the disable delays miss the kit median\n" if listed else "# nothing\n")
    summary = project / "build" / "timing" / "ff" / "summary.json"
    summary.parent.mkdir(parents=True)
    summary.write_text(json.dumps({"corner": "ff", "corner_left_out": "the disable delays miss the kit median: 49.1%"}))


@pytest.mark.parametrize("argv", [["check", "mapping", "--corner", "ff", "--library", "build"],
                                  ["check", "paths", "--corner", "ff", "--library", "build", "--build", "build/check"],
                                  ["datasheet", "--corner", "ff", "--build", "build"]])
def test_a_corner_left_out_and_listed_is_said_and_passes(project, capsys, argv):
    left_out_project(project, True)
    assert cli.main(argv) == 0
    assert capsys.readouterr().out == ("ubet: corner ff is left out of the release, and signoff/pending lists it "
                                       "(corners:liberty:ff/present): the disable delays miss the kit median: 49.1%\n")


def test_a_corner_left_out_and_not_listed_fails(project, capsys):
    left_out_project(project, False)
    assert cli.main(["check", "mapping", "--corner", "ff", "--library", "build"]) == 1
    assert "signoff/pending does not list corners:liberty:ff/present" in capsys.readouterr().err


def test_leaving_a_corner_out_takes_its_views_away(tmp_path):
    from ubet import build as library_build
    corner = type("Corner", (), {"name": "ff"})()
    build = type("Build", (), {"folder": tmp_path, "corner": corner, "results": tmp_path / "timing" / "ff"})()
    build.write_json = lambda name, data: (build.results / name).write_text(json.dumps(data))
    (tmp_path / "lib" / "ff").mkdir(parents=True)
    (tmp_path / "lib" / "ff" / "ubet_ff.lib").write_text("library (ubet_ff) {}\n")
    build.results.mkdir(parents=True)
    (build.results / "summary.json").write_text(json.dumps({"corner": "ff"}))
    library_build.leave_out_corner(build, "a made-up reason")
    assert not (tmp_path / "lib" / "ff").exists()
    assert library_build.corner_left_out(tmp_path, "ff") == "a made-up reason"
    assert library_build.corner_left_out(tmp_path, "ss") is None
