"""The page writer: its content, and missing or garbled input."""

import json

import pytest

from ubet.devices import idvg, process_control, vth
from ubet.views import device_page

RUN = "run of 2026-12-22 16:00 UTC, corners tt, sources at commit abc1234, ngspice-45"


def entry(kind, width, base):
    methods = vth.METHODS + idvg.MODEL_THRESHOLDS
    sign = 1.0 if kind == "nmos" else -1.0
    return {"label": f"{kind[0]} {width}/0.13", "kind": kind, "width_um": width, "length_um": 0.13,
            "fingers": 1, "threshold_v": {m.key: sign * (base + 0.01 * i) for i, m in enumerate(methods)},
            "errors": {}}


def table(corner="tt"):
    return {
        "corner": corner, "process": corner, "temperature_c": 27.0, "vdd_v": 1.2, "gm_id_factor": 0.531,
        "gm_id_recomputed": True, "unit": "V",
        "cells": {"one": {"n1": entry("nmos", 0.5, 0.4), "p1": entry("pmos", 0.5, 0.3)}},
        "process_control": {"figures": {limit.name: limit.target for limit in process_control.LIMITS},
                            "model_vth_v": {"VTN10x013": 0.4588}},
    }


def write(folder, corner, content):
    path = folder / f"{corner}.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_page_names_its_run_and_every_figure(tmp_path):
    write(tmp_path, "tt", table())
    text = device_page.render(device_page.read_tables(tmp_path, ["tt"]), RUN)
    assert RUN in text
    assert "## Corner tt" in text
    for limit in process_control.LIMITS:
        assert f"| {limit.name} |" in text
    assert "| linear | 0.05 | PSP vth |" in text
    assert "| 0.4588 |" in text


def test_missing_table_is_named(tmp_path):
    write(tmp_path, "tt", table())
    with pytest.raises(device_page.PageError, match=r"ss\.json: device table missing"):
        device_page.read_tables(tmp_path, ["tt", "ss"])


def test_garbled_json_is_named(tmp_path):
    write(tmp_path, "tt", "{\"corner\": \"tt\",")
    with pytest.raises(device_page.PageError, match=r"tt\.json: not JSON"):
        device_page.read_tables(tmp_path, ["tt"])


@pytest.mark.parametrize("key", device_page.CORNER_KEYS)
def test_missing_corner_key_is_named(tmp_path, key):
    broken = table()
    del broken[key]
    write(tmp_path, "tt", broken)
    with pytest.raises(device_page.PageError, match=f"key '{key}' missing"):
        device_page.read_tables(tmp_path, ["tt"])


def test_missing_figure_is_named(tmp_path):
    broken = table()
    del broken["process_control"]["figures"]["SSP013"]
    write(tmp_path, "tt", broken)
    with pytest.raises(device_page.PageError, match="SSP013 missing"):
        device_page.read_tables(tmp_path, ["tt"])


@pytest.mark.parametrize("bad", ["0.5", None, float("nan"), True])
def test_garbled_value_is_named(tmp_path, bad):
    broken = table()
    broken["cells"]["one"]["n1"]["threshold_v"]["le_lin"] = bad
    write(tmp_path, "tt", json.dumps(broken))
    with pytest.raises(device_page.PageError, match=r"cells\.one\.n1\.threshold_v\.le_lin"):
        device_page.read_tables(tmp_path, ["tt"])


def test_method_without_value_or_error_is_named(tmp_path):
    broken = table()
    del broken["cells"]["one"]["p1"]["threshold_v"]["psp_sat"]
    write(tmp_path, "tt", broken)
    tables = device_page.read_tables(tmp_path, ["tt"])
    with pytest.raises(device_page.PageError, match="p 0.5/0.13 has neither a psp_sat value"):
        device_page.render(tables, RUN)


def test_window_edges():
    limit = process_control.LIMIT["SSN013"]
    assert device_page.within(limit, 76.0) and device_page.within(limit, 88.0)
    assert not device_page.within(limit, 75.999)
    assert not device_page.within(limit, 88.001)
    off = process_control.LIMIT["IOFFN013"]
    assert device_page.within(off, -30.0)
    assert not device_page.within(off, -8.999)


def test_figure_outside_the_window_reads_no(tmp_path):
    broken = table()
    broken["process_control"]["figures"]["SSN013"] = 88.01
    write(tmp_path, "tt", broken)
    text = device_page.render(device_page.read_tables(tmp_path, ["tt"]), RUN)
    row = next(line for line in text.splitlines() if line.startswith("| SSN013 |"))
    assert row.endswith("| 88.01 |  | no |")
