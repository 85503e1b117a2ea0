"""Sign convention, the page table and the gm/Id factor rule."""

import copy

import pytest

from ubet import kit
from ubet.devices import idvg, measure, vth
from ubet.views import device_table


def entry(kind, width, values, errors=None):
    return {"label": f"{kind[0]} {width}/0.13", "kind": kind, "width_um": width, "length_um": 0.13,
            "fingers": 1, "threshold_v": values, "errors": errors or {}}


def table(recomputed=True):
    methods = vth.METHODS + idvg.MODEL_THRESHOLDS
    values_n = {m.key: 0.40 + 0.01 * i for i, m in enumerate(methods)}
    values_p = {m.key: -0.30 - 0.02 * i for i, m in enumerate(methods)}
    wide_n = {k: v + 0.003 for k, v in values_n.items()}
    return {
        "corner": "tt", "process": "tt", "temperature_c": 27.0, "gm_id_recomputed": recomputed,
        "cells": {"one": {"n1": entry("nmos", 0.5, values_n), "p1": entry("pmos", 0.5, values_p)},
                  "two": {"n2": entry("nmos", 1.0, wide_n)}},
        "process_control": {"figures": {"VTN10x013": 0.5, "VTP10x013": -0.46}},
    }


def test_pmos_threshold_carries_the_specification_sign():
    nmos = kit.Device("nmos", 10e-6, 0.13e-6, 1)
    pmos = kit.Device("pmos", 10e-6, 0.13e-6, 1)
    assert measure.signed(nmos, 0.46) == 0.46
    assert measure.signed(pmos, 0.46) == -0.46


def test_process_control_names_match_their_device_type():
    for geometry in measure.PCM_GEOMETRIES:
        assert geometry.name.startswith("VTN" if geometry.kind == "nmos" else "VTP")


def test_spreads_across_sizes_and_methods():
    text = device_table.render(table())
    sd_row = next(line for line in text.splitlines() if " SD " in line and "0.05" in line)
    assert sd_row.split()[-2:] == ["3.0", "0.0"]
    spread_row = next(line for line in text.splitlines() if "spread across methods" in line)
    # nMOS 0.5 um: 0.40 to 0.49 over ten methods; pMOS: -0.30 to -0.48
    assert spread_row.split()[-3:] == ["90.0", "90.0", "180.0"]


def test_gm_over_id_not_recomputed_stays_out_of_the_spread():
    text = device_table.render(table(recomputed=False))
    assert "gm/Id*" in text
    assert "factor not recomputed" in text
    spread_row = next(line for line in text.splitlines() if "spread across methods" in line)
    assert spread_row.split()[-3:] == ["80.0", "80.0", "160.0"]


def test_extraction_error_is_printed_not_filled():
    broken = table()
    sample = broken["cells"]["one"]["n1"]
    del sample["threshold_v"]["sd_lin"]
    sample["errors"]["sd_lin"] = "extremum at x = -0.299 has fewer than two samples on one side"
    text = device_table.render(broken)
    assert "error" in next(line for line in text.splitlines() if " SD " in line and "0.05" in line)
    assert "error: n 0.5/0.13 sd_lin: extremum" in text


def test_missing_method_in_table_fails():
    broken = copy.deepcopy(table())
    del broken["cells"]["one"]["n1"]["threshold_v"]["le_lin"]
    with pytest.raises(KeyError):
        device_table.render(broken)
