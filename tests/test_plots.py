"""Device page plots drawn from synthetic sweeps: files, pages, garbled input and the LE construction."""

from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest
from matplotlib.backends.backend_pdf import PdfPages

from ubet.devices import idvg, synthetic, vth
from ubet.plan import drain_voltages
from ubet.views import plots

TEMPERATURE = synthetic.TEMPERATURE
PNG = b"\x89PNG\r\n\x1a\n"
METHOD = {m.key: m for m in vth.METHODS}


def sweeps(threshold, beta):
    """The gm/Id curve at phi_t/2, the LE curve at 0.05 and 0.1 V, the SRE curve at 1.2 V."""
    built = [
        synthetic.gm_over_id_curve(threshold),
        synthetic.linear_extrapolation_curve(threshold, 0.05, beta),
        synthetic.linear_extrapolation_curve(threshold, 0.1, beta),
        synthetic.square_root_curve(threshold, beta),
    ]
    return [idvg.Sweep(c.vg, vds, c.id, np.zeros_like(c.vg))
            for c, vds in zip(built, drain_voltages(TEMPERATURE))]


def curve(label, kind, threshold, beta):
    measured = sweeps(threshold, beta)
    device = SimpleNamespace(width=synthetic.WIDTH, length=synthetic.LENGTH)
    values, errors = idvg.thresholds(device, measured, TEMPERATURE)
    assert not errors, errors
    return plots.PlotCurve(label, kind, synthetic.WIDTH, synthetic.LENGTH, measured, values)


@pytest.fixture(scope="module")
def pair():
    return [curve("VTN, n 5.92/0.13", "nmos", synthetic.THRESHOLD, 2e-3),
            curve("VTP, p 5.92/0.13", "pmos", synthetic.THRESHOLD + 0.0311, 0.8e-3)]


def test_one_png_per_method(pair, tmp_path):
    written = plots.draw("tt", TEMPERATURE, pair, tmp_path)

    assert written == [tmp_path / f"tt_{m.key}.png" for m in vth.METHODS]
    for path in written:
        data = path.read_bytes()
        assert data[:8] == PNG and len(data) > 10_000, path.name


def test_png_bytes_repeat(pair, tmp_path):
    first = plots.draw("tt", TEMPERATURE, pair, tmp_path / "a")
    second = plots.draw("tt", TEMPERATURE, pair, tmp_path / "b")
    assert [p.read_bytes() for p in first] == [p.read_bytes() for p in second]


def test_pdf_holds_one_page_per_method_and_the_text_pages(pair, tmp_path):
    with PdfPages(tmp_path / "page.pdf") as pdf:
        plots.draw("tt", TEMPERATURE, pair, tmp_path, pdf)
        plots.text_page(pdf, "table", ["x" * 300] * plots.LINES_PER_PAGE)
        plots.text_page(pdf, "long table", ["row"] * (plots.LINES_PER_PAGE + 1))
        pages = pdf.get_pagecount()
    assert pages == len(vth.METHODS) + 1 + 2


def test_failed_method_is_drawn_without_construction(pair):
    failed = replace(pair[1], thresholds={k: v for k, v in pair[1].thresholds.items() if k != "le_lin"})
    fig = plots.figure("tt", TEMPERATURE, METHOD["le_lin"], [pair[0], failed])
    ax = fig.axes[0]

    labels = ax.get_legend().get_texts()
    assert labels[1].get_text() == "VTP, p 5.92/0.13: no value, method failed"
    assert "Vt = " in labels[0].get_text()
    orange = [line for line in ax.get_lines() if line.get_color() == "C1"]
    assert len(orange) == 1


def test_le_tangent_meets_the_extraction(pair):
    for curve_ in pair:
        for key, vds in (("le_lin", 0.05), ("le_lin2", 0.1)):
            sweep = plots.sweep_of(METHOD[key], curve_)
            built = plots.construction(METHOD[key], sweep, curve_.width, curve_.length, TEMPERATURE)
            expected = vth.linear_extrapolation(sweep.vg, sweep.current, vds) + vds / 2.0
            assert built.intercept == pytest.approx(expected, abs=1e-9)
            assert built.threshold == pytest.approx(curve_.thresholds[key], abs=1e-12)


def test_le_tangent_by_hand():
    # the synthetic LE curve is Id = beta Vds (Vg - Vt - Vds/2) where gm peaks
    beta, vds = 2e-3, 0.1
    sweep = sweeps(synthetic.THRESHOLD, beta)[2]
    built = plots.construction(METHOD["le_lin2"], sweep, synthetic.WIDTH, synthetic.LENGTH, TEMPERATURE)
    _, _, slope = built.tangent
    assert slope == pytest.approx(beta * vds, rel=1e-4)
    assert built.intercept == pytest.approx(synthetic.THRESHOLD + vds / 2.0, abs=1e-4)


def test_cc_and_gm_id_levels_by_hand(pair):
    sweep = pair[0].sweeps[1]
    cc = plots.construction(METHOD["cc_lin"], sweep, 5.92e-6, 0.13e-6, TEMPERATURE)
    assert cc.level == pytest.approx(5.92 / 0.13 * 1e-7)
    assert np.interp(cc.threshold, sweep.vg, sweep.current) == pytest.approx(cc.level, rel=1e-9)

    gmid = plots.construction(METHOD["gmid"], pair[0].sweeps[0], 5.92e-6, 0.13e-6, TEMPERATURE)
    assert gmid.level == pytest.approx(0.531 * gmid.maximum, rel=1e-3)


def garble(case, curve_):
    broken = replace(curve_, sweeps=list(curve_.sweeps), thresholds=dict(curve_.thresholds))
    first = broken.sweeps[1]
    if case == "three sweeps":
        broken.sweeps = broken.sweeps[:3]
    elif case == "five sweeps":
        broken.sweeps = broken.sweeps + [first]
    elif case == "unequal lengths":
        broken.sweeps[1] = replace(first, current=first.current[:-1])
    elif case == "not finite":
        current = first.current.copy()
        current[700] = np.nan
        broken.sweeps[1] = replace(first, current=current)
    elif case == "unknown kind":
        broken.kind = "nokit"
    elif case == "swapped order":
        broken.sweeps[1], broken.sweeps[2] = broken.sweeps[2], broken.sweeps[1]
    elif case == "not mirrored":
        broken.sweeps = [replace(s, current=-s.current) for s in broken.sweeps]
    elif case == "signed threshold":
        broken.thresholds["le_lin"] = -broken.thresholds["le_lin"]
    elif case == "threshold just off":
        broken.thresholds["le_lin"] += 2.0 * plots.AGREEMENT
    elif case == "unknown method":
        broken.thresholds["nokit"] = 0.4
    return broken


GARBLED = ["three sweeps", "five sweeps", "unequal lengths", "not finite", "unknown kind", "swapped order",
           "not mirrored", "signed threshold", "threshold just off", "unknown method"]


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_names_the_curve(case, pair, tmp_path):
    with pytest.raises(ValueError, match="VTP, p 5.92/0.13"):
        plots.draw("tt", TEMPERATURE, [pair[0], garble(case, pair[1])], tmp_path)


def test_threshold_just_inside_the_agreement_is_drawn(pair):
    near = replace(pair[0], thresholds=dict(pair[0].thresholds))
    near.thresholds["le_lin"] += 0.5 * plots.AGREEMENT
    plots.figure("tt", TEMPERATURE, METHOD["le_lin"], [near])


@pytest.mark.parametrize("extra, pages", [(0, 1), (1, 2)], ids=["full page", "one line over"])
def test_text_page_splits_when_long(extra, pages):
    saved = []
    plots.text_page(SimpleNamespace(savefig=saved.append), "table", ["row"] * (plots.LINES_PER_PAGE + extra))
    assert len(saved) == pages


@pytest.mark.parametrize("larger_first", [True, False], ids=["larger first", "larger second"])
def test_scale_follows_the_largest_magnitude(larger_first):
    arrays = [np.array([-3e-3]), np.array([2e-6])]
    assert plots.scale(arrays if larger_first else arrays[::-1], "A") == (1e3, "mA")


@pytest.mark.parametrize("top, unit", [(1e-3, "mA"), (0.999e-3, "µA")], ids=["at the limit", "just under"])
def test_scale_prefix_limit(top, unit):
    assert plots.scale([np.array([0.0, top, np.nan])], "A")[1] == unit
