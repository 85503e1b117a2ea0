"""The convention study and the kit-median check give one number for the convention in use: ngspice at tt."""

import pytest

from ubet import convention, kit
from ubet.checks import disable as disable_checks
from ubet.timing import library, step_study

CELL = "sg13g2_ebufn_2"


@pytest.fixture(scope="module")
def tt_build(tmp_path_factory):
    real_kit = kit.Kit()
    config = library.load_config()
    build = library.Build(real_kit, library.corner_of("tt", config), config, tmp_path_factory.mktemp("build"), 1)
    build.write_inputs([CELL])
    _, candidates = step_study.steps(config)
    step = next(candidate for candidate in candidates if candidate.name == "trap-lte-50ps")
    return build, step


@pytest.fixture(scope="module")
def tt_study(tt_build):
    build, step = tt_build
    return convention.study(build, [CELL], step, "run of the test")


def in_use(build, name):
    return next(c for c in library.disable_setup(build)[1] if c.name == name)


def test_the_study_and_the_check_give_the_same_median(tt_build, tt_study):
    build, step = tt_build
    name = "output-10pct-fixed-load-25x"
    studied = next(row for row in tt_study["candidates"] if row["name"] == name)

    tables, _ = library.disable_tables(build, [CELL], step, in_use(build, name))
    assert tables[CELL]["convention"] == name
    written = {CELL: {key: tables[CELL][key] for key in ("related_pin", "timing_sense", "rise", "fall")}}
    checked = disable_checks.library_median(written, library.kit_disable(build, [CELL]))

    assert studied["current_margin"] == 2.5
    assert checked.entries == studied["entries"] == 98
    assert checked.clamped == studied["clamped"]
    assert checked.median_pct == pytest.approx(studied["median_pct"], abs=1e-6)
