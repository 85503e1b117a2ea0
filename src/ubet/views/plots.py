"""Device page plots: one PNG per corner and threshold method, drawn as the method is usually shown."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from ubet.devices import acm, idvg, vth
from ubet.plan import drain_voltages, thermal_voltage

SIZE = (6.4, 4.2)
DPI = 100
KINDS = ("nmos", "pmos")

# A given threshold must match the value recomputed from its sweep to 1 uV, so the marks are the table's.
AGREEMENT = 1e-6
PAGE = (11.69, 8.27)
LINES_PER_PAGE = 56
TEXT_SIZE = 7.0
PREFIXES = ((1.0, ""), (1e-3, "m"), (1e-6, "µ"), (1e-9, "n"), (1e-12, "p"))

QUANTITY = {
    "SD": "d²|Id|/dVg²",
    "CC": "|Id|",
    "LE": "|Id|",
    "SRE": "√|Id|",
    "SDLM": "d²(ln |Id|)/dVg²",
    "gm/Id": "gm/Id",
}
UNIT = {"SD": "A/V²", "CC": "A", "LE": "A", "SRE": "A$^{1/2}$", "SDLM": "1/V²", "gm/Id": "1/V"}


@dataclass
class PlotCurve:
    label: str
    kind: str
    width: float
    length: float
    sweeps: list
    thresholds: dict


@dataclass(frozen=True)
class Construction:
    """What one method reads from one sweep, recomputed for drawing.

    threshold is None when the method fails on the sweep, with the reason in failure.
    """
    vg: np.ndarray
    y: np.ndarray
    threshold: float | None
    failure: str = ""
    level: float | None = None
    maximum: float | None = None
    point: tuple | None = None
    tangent: tuple | None = None
    intercept: float | None = None


def check(curve, temperature):
    """Raise ValueError naming the curve when its input is garbled."""
    name = curve.label
    if curve.kind not in KINDS:
        raise ValueError(f"{name}: unknown kind {curve.kind!r}, expected nmos or pmos")
    for what, value in (("width", curve.width), ("length", curve.length)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name}: {what} {value!r} is not a positive number")
    planned = drain_voltages(temperature)
    if len(curve.sweeps) != len(planned):
        raise ValueError(f"{name}: {len(curve.sweeps)} sweeps, expected {len(planned)} "
                         f"(Vds = phi_t/2, 0.05, 0.1, 1.2 V)")
    for index, (sweep, vds) in enumerate(zip(curve.sweeps, planned)):
        where = f"{name}: sweep {index} (Vds = {vds:.4g} V)"
        vg = np.asarray(sweep.vg, dtype=float)
        current = np.asarray(sweep.current, dtype=float)
        if vg.ndim != 1 or vg.shape != current.shape:
            raise ValueError(f"{where}: Vg has {vg.size} points and Id {current.size}")
        if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(current)) and math.isfinite(sweep.vds)):
            raise ValueError(f"{where}: holds a value that is not a finite number")
        if abs(sweep.vds - vds) > AGREEMENT:
            raise ValueError(f"{where}: has Vds = {sweep.vds:.6g} V, out of the planned order")
        try:
            vth.check_sweep(vg, current)
        except vth.ExtractionError as error:
            raise ValueError(f"{where}: {error}") from None
        if current[-1] <= 0:
            raise ValueError(f"{where}: Id at the highest Vg is not positive; "
                             f"a pMOS sweep must be mirrored to magnitudes")
    known = {m.key for m in vth.METHODS}
    for key, value in curve.thresholds.items():
        if key not in known:
            raise ValueError(f"{name}: unknown method {key!r} in the thresholds")
        if not math.isfinite(value):
            raise ValueError(f"{name}: {key} threshold {value!r} is not a finite number")


def sweep_of(method, curve):
    return curve.sweeps[idvg.VDS_INDEX[method.vds]]


def construction(method, sweep, width, length, temperature):
    """The plotted quantity of one method and its construction, from one sweep."""
    vg = np.asarray(sweep.vg, dtype=float)
    current = np.asarray(sweep.current, dtype=float)
    _, _, step = vth.check_sweep(vg, current)
    inner = vg[1:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        positive = np.where(current > 0, current, np.nan)
        log = np.log(positive)
        quantity = {
            "SD": (inner, (current[2:] - 2.0 * current[1:-1] + current[:-2]) / step ** 2),
            "CC": (vg, current),
            "LE": (vg, current),
            "SRE": (vg, np.sqrt(np.where(current >= 0, current, np.nan))),
            "SDLM": (inner, (log[2:] - 2.0 * log[1:-1] + log[:-2]) / step ** 2),
            "gm/Id": (inner, (current[2:] - current[:-2]) / (2.0 * step) / positive[1:-1]),
        }
    x, y = quantity[method.name]

    try:
        if method.name == "SD":
            threshold = vth.second_derivative(vg, current)
            return Construction(x, y, threshold, point=(threshold, np.interp(threshold, x, y)))

        if method.name == "CC":
            threshold = vth.constant_current(vg, current, width, length)
            level = width / length * vth.CC_CURRENT
            return Construction(x, y, threshold, level=level, point=(threshold, level))

        if method.name == "LE":
            threshold = vth.linear_extrapolation(vg, current, sweep.vds)
            at, value, slope = vth.tangent(vg, current, step)
            return Construction(x, y, threshold, tangent=(at, value, slope), intercept=at - value / slope)

        if method.name == "SRE":
            threshold = vth.square_root_extrapolation(vg, current)
            at, value, slope = vth.tangent(vg, y, step)
            return Construction(x, y, threshold, tangent=(at, value, slope), intercept=at - value / slope)

        if method.name == "SDLM":
            threshold = vth.second_difference_log(vg, current)
            return Construction(x, y, threshold, point=(threshold, np.interp(threshold, x, y)))

        factor, _ = acm.recomputed()
        threshold, top = vth.gm_over_id(vg, current, thermal_voltage(temperature), factor)
        level = factor * top
        return Construction(x, y, threshold, level=level, maximum=top, point=(threshold, level))
    except vth.ExtractionError as error:
        return Construction(x, y, None, failure=str(error))


def agreed(method, curve, built):
    """The threshold to mark: the given one, once it agrees with the sweep; None if the method failed."""
    if method.key not in curve.thresholds:
        return None
    given = curve.thresholds[method.key]
    if built.threshold is None:
        raise ValueError(f"{curve.label}: {method.key} threshold given as {given:.6g} V, "
                         f"but the method fails on the sweep: {built.failure}")
    if abs(given - built.threshold) > AGREEMENT:
        raise ValueError(f"{curve.label}: {method.key} threshold given as {given:.6g} V, "
                         f"the sweep gives {built.threshold:.6g} V (thresholds are magnitudes)")
    return given


def legend_label(method, curve, threshold, built):
    if threshold is None:
        return f"{curve.label}: no value, method failed"
    if method.name == "LE":
        return f"{curve.label}: intercept {built.intercept:.4f} V, Vt = {threshold:.4f} V"
    return f"{curve.label}: Vt = {threshold:.4f} V"


def scale(arrays, unit):
    """Multiplier and unit with an SI prefix that suits the largest magnitude."""
    finite = [np.abs(a[np.isfinite(a)]) for a in arrays]
    top = max((float(np.max(a)) for a in finite if a.size), default=0.0)
    for size, prefix in PREFIXES:
        if top >= size:
            return 1.0 / size, prefix + unit
    return 1.0 / PREFIXES[-1][0], PREFIXES[-1][1] + unit


def vds_text(method, temperature):
    if method.vds == "phi_t/2":
        return f"φt/2 = {thermal_voltage(temperature) / 2.0 * 1e3:.1f} mV"
    return f"{method.vds} V"


def figure(corner, temperature, method, curves):
    """One method's figure over all curves; curves must have passed check."""
    built = [construction(method, sweep_of(method, c), c.width, c.length, temperature) for c in curves]
    marked = [agreed(method, c, b) for c, b in zip(curves, built)]

    multiplier, unit = 1.0, UNIT[method.name]
    if method.name in ("SD", "LE"):
        multiplier, unit = scale([b.y for b in built], unit)

    fig = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(fig)
    ax = fig.add_subplot()
    styles = []
    for index, (curve, b, threshold) in enumerate(zip(curves, built, marked)):
        colour = f"C{index}"
        ax.plot(b.vg, b.y * multiplier, color=colour, linewidth=1.2,
                label=legend_label(method, curve, threshold, b))
        if threshold is None:
            continue
        styles += _construct(ax, method, b, threshold, colour, multiplier)

    # y range
    if method.name == "CC":
        ax.set_yscale("log")
    if method.name == "gm/Id":
        ax.set_ylim(0.0, 1.1 / thermal_voltage(temperature))
    if method.name in ("LE", "SRE"):
        top = max(float(np.nanmax(b.y)) for b in built) * multiplier
        ax.set_ylim(-0.03 * top, 1.05 * top)

    grid = np.asarray(sweep_of(method, curves[0]).vg, dtype=float)
    ax.set_xlim(grid[0], grid[-1])
    ax.set_xlabel("|Vgs| (V)")
    ax.set_ylabel(f"{QUANTITY[method.name]} ({unit})")
    ax.set_title(f"{corner}: {method.name} ({method.region}), Vds = {vds_text(method, temperature)}, "
                 f"{temperature:g} °C", fontsize=10)
    ax.grid(True, linewidth=0.3, alpha=0.5)

    handles, labels = ax.get_legend_handles_labels()
    for style, text in dict.fromkeys(styles):
        handles.append(Line2D([], [], color="0.3", **dict(style)))
        labels.append(text)
    ax.legend(handles, labels, fontsize=7, loc=_legend_place(method))
    fig.tight_layout()
    return fig


def _construct(ax, method, built, threshold, colour, multiplier):
    """Draw one curve's construction; returns the legend styles it used."""
    vt_style = (("linestyle", ":"), ("linewidth", 1.0))
    ax.axvline(threshold, color=colour, **dict(vt_style))

    if method.name in ("SD", "SDLM"):
        x, y = built.point
        ax.plot([x], [y * multiplier], "o", color=colour, markersize=4)
        word = "peak" if method.name == "SD" else "dip"
        return [(vt_style, f"Vt at the {word}"), ((("marker", "o"), ("linestyle", "none")), word)]

    if method.name in ("CC", "gm/Id"):
        level_style = (("linestyle", "--"), ("linewidth", 0.8))
        ax.axhline(built.level * multiplier, color=colour, **dict(level_style))
        x, y = built.point
        ax.plot([x], [y * multiplier], "o", color=colour, markersize=4)
        if method.name == "CC":
            return [(level_style, "(W/L) x 100 nA"), (vt_style, "Vt")]
        top_style = (("linestyle", "-."), ("linewidth", 0.6))
        ax.axhline(built.maximum * multiplier, color=colour, **dict(top_style))
        factor, _ = acm.recomputed()
        return [(top_style, "maximum"), (level_style, f"{factor:.3f} x maximum"), (vt_style, "Vt")]

    # tangent from its Vg intercept up to the top of the curve
    at, value, slope = built.tangent
    intercept = built.intercept
    top = float(np.nanmax(built.y))
    end = min(built.vg[-1], at + (top - value) / slope)
    xs = np.array([intercept, end])
    tangent_style = (("linestyle", "--"), ("linewidth", 0.9))
    ax.plot(xs, (value + slope * (xs - at)) * multiplier, color=colour, **dict(tangent_style))
    ax.plot([at], [value * multiplier], "o", color=colour, markersize=4)
    ax.plot([intercept], [0.0], "s", color=colour, markersize=4, markerfacecolor="none")
    point = ((("marker", "o"), ("linestyle", "none")), "steepest point")
    cross = ((("marker", "s"), ("linestyle", "none"), ("markerfacecolor", "none")), "intercept")
    if method.name == "LE":
        return [(tangent_style, "tangent at maximum gm"), point, cross, (vt_style, "Vt = intercept - Vds/2")]
    return [(tangent_style, "tangent at maximum slope"), point, cross, (vt_style, "Vt = intercept")]


def _legend_place(method):
    return "upper right" if method.name in ("SD", "SDLM", "gm/Id") else "upper left"


def draw(corner, temperature, curves, folder, pdf=None):
    """One PNG per method, <folder>/<corner>_<method key>.png; each also into pdf when given."""
    if not corner or "/" in corner:
        raise ValueError(f"corner name {corner!r} can't name a file")
    if not math.isfinite(temperature):
        raise ValueError(f"temperature {temperature!r} is not a finite number")
    if not curves:
        raise ValueError(f"{corner}: no curves to draw")
    for curve in curves:
        check(curve, temperature)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for method in vth.METHODS:
        fig = figure(corner, temperature, method, curves)
        path = folder / f"{corner}_{method.key}.png"
        fig.savefig(path, format="png", dpi=DPI)
        if pdf is not None:
            pdf.savefig(fig)
        written.append(path)
    return written


def text_page(pdf, title, lines):
    """Monospace text into the PDF, LINES_PER_PAGE lines a page; the font shrinks to fit the widest line."""
    lines = [str(line).expandtabs() for line in lines]
    chunks = [lines[i:i + LINES_PER_PAGE] for i in range(0, len(lines), LINES_PER_PAGE)] or [[]]
    widest = max((len(line) for line in lines), default=1)

    # DejaVu Sans Mono advances 0.602 em a character
    usable = (PAGE[0] - 1.0) * 72.0
    size = min(TEXT_SIZE, usable / (0.602 * max(widest, 1)))
    for number, chunk in enumerate(chunks, 1):
        fig = Figure(figsize=PAGE, dpi=DPI)
        FigureCanvasAgg(fig)
        heading = title if len(chunks) == 1 else f"{title} (page {number} of {len(chunks)})"
        fig.text(0.5 / PAGE[0], 1.0 - 0.5 / PAGE[1], heading, fontsize=11, va="top", parse_math=False)
        fig.text(0.5 / PAGE[0], 1.0 - 0.95 / PAGE[1], "\n".join(chunk), family="monospace", fontsize=size,
                 va="top", linespacing=1.2, parse_math=False)
        pdf.savefig(fig)
