"""Each kind of device figure against a second ngspice simulation made of operating points."""

import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from ubet import kit, ngspice
from ubet.devices import acm, idvg, process_control, vth
from ubet.plan import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
CORNERS_TOML = ROOT / "config" / "corners.toml"
TEMPERATURE = 27.0
PHI_T = thermal_voltage(TEMPERATURE)
NETLIST_CELL = "sg13g2_ebufn_2"

NMOS_WIDE = kit.Device("nmos", 10e-6, 0.13e-6, 1)
PMOS_WIDE = kit.Device("pmos", 10e-6, 0.13e-6, 1)
NMOS_NARROW = kit.Device("nmos", 0.64e-6, 0.13e-6, 1)
DEVICES = (NMOS_WIDE, PMOS_WIDE, NMOS_NARROW)
EACH_DEVICE = pytest.mark.parametrize("device", DEVICES, ids=[d.key for d in DEVICES])

# levels written out from the specification's attachment A, not read from the product
CC_PER_SQUARE = 1e-7
DIBL_PER_SQUARE = {"nmos": 0.5e-9, "pmos": 0.1e-9}
SLOPE_PER_SQUARE = {"nmos": (0.5e-9, 5e-9), "pmos": (0.1e-9, 1e-9)}
VDD = 1.2
LINEAR = 0.05
DIBL_LOW = 0.1
STEP = 1e-3

CC_TOLERANCE = 0.01
GMID_TOLERANCE = 0.01
SLOPE_TOLERANCE = 0.01
INTERCEPT_TOLERANCE = 1e-3
IDS_TOLERANCE = 0.001
IOFF_TOLERANCE = 0.01
LEVEL_TOLERANCE = 0.01
DIBL_FIGURE_TOLERANCE = 0.1
SS_RATIO_TOLERANCE = 0.02
MODEL_TOLERANCE = 1e-4

OTHER_KIND = {"nmos": "pmos", "pmos": "nmos"}
CC_EDGES = {"cc_lin": LINEAR, "cc_sat": VDD}
OTHER_EDGE = {"cc_lin": "cc_sat", "cc_sat": "cc_lin"}


# --- comparisons ------------------------------------------------------------------------------

def within(value, reference, relative):
    return abs(value - reference) <= relative * abs(reference)


def near(value, reference, absolute):
    return abs(value - reference) <= absolute


def sign(device):
    return 1.0 if device.kind == "nmos" else -1.0


def squares(device):
    return device.width / device.length


def width_um(device):
    return device.width / 1e-6


# --- the extraction run -----------------------------------------------------------------------

@dataclass
class Extracted:
    thresholds: dict
    gmid: tuple
    tangent: tuple
    figures: dict
    dibl_gates: tuple
    slope_gate: float
    models: dict
    other_kind: dict


def by_vds(sweeps, key):
    return sweeps[idvg.VDS_INDEX[key]]


def crossing(sweep, level):
    """Vg where Id first reaches level, interpolated in ln Id; written here, not taken from the product."""
    above = np.flatnonzero(sweep.current >= level)
    assert above.size and above[0] > 0, f"the sweep at {sweep.vds:g} V never rises through {level:g} A"
    index = above[0]
    below, over = sweep.current[index - 1], sweep.current[index]
    assert below > 0, f"Id {below:g} A below the crossing is not positive"
    fraction = (np.log(level) - np.log(below)) / (np.log(over) - np.log(below))
    return sweep.vg[index - 1] + fraction * (sweep.vg[index] - sweep.vg[index - 1])


def extract(device, sweeps):
    assert [sweep.vds for sweep in sweeps] == [PHI_T / 2.0, LINEAR, DIBL_LOW, VDD]
    thresholds, errors = idvg.thresholds(device, sweeps, TEMPERATURE)
    assert not errors, f"{device.label}: {errors}"
    factor, _ = acm.recomputed()
    quarter = by_vds(sweeps, "phi_t/2")
    gmid = vth.gm_over_id(quarter.vg, quarter.current, PHI_T, factor)
    assert gmid[0] == thresholds["gmid"]
    linear = by_vds(sweeps, "0.05")
    low, saturation = by_vds(sweeps, "0.1"), by_vds(sweeps, "1.2")
    figures = {
        "IDS": process_control.saturation_current(saturation, device.width, VDD),
        "IOFF": process_control.off_current(saturation, device.width, VDD),
        "DIBL": process_control.barrier_lowering(low, saturation, device.kind, device.width, device.length),
        "SS": process_control.subthreshold_slope(low, device.kind, device.width, device.length),
    }
    other = OTHER_KIND[device.kind]
    other_kind = {
        "DIBL": process_control.barrier_lowering(low, saturation, other, device.width, device.length),
        "SS": process_control.subthreshold_slope(low, other, device.width, device.length),
    }
    models, errors = idvg.model_thresholds(sweeps, thresholds)
    assert not errors, f"{device.label}: {errors}"
    level = DIBL_PER_SQUARE[device.kind] * squares(device)
    first, _ = SLOPE_PER_SQUARE[device.kind]
    return Extracted(thresholds, gmid, vth.tangent(linear.vg, linear.current, STEP), figures,
                     (crossing(low, level), crossing(saturation, level)),
                     crossing(low, first * squares(device)), models, other_kind)


# --- the operating points ---------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """Biases and drain terminal current as simulated, in their own signs; PSP ids and gm are positive."""
    gate: float
    drain: float
    current: float
    ids: float
    gm: float
    vth: float


def slope_gates(device, extracted, swing):
    """Vg1 and Vg1 + swing x log10(JSS2 / JSS1), swing in mV/dec."""
    first, second = SLOPE_PER_SQUARE[device.kind]
    return extracted.slope_gate, extracted.slope_gate + swing * 1e-3 * np.log10(second / first)


def biases(device, extracted):
    """Gate and drain magnitudes of every operating point of one device, by label.

    Planted points (doubled, halved, negated, other drain, other kind) sit in the same run; each must
    fail its comparison.
    """
    points = {}
    half = PHI_T / 2.0
    for edge, drain in CC_EDGES.items():
        gate = extracted.thresholds[edge]
        points[edge] = (gate, drain)
        points[f"{edge} doubled"] = (2.0 * gate, drain)
        points[f"{edge} negated"] = (-gate, drain)
        points[f"{edge} other drain"] = (gate, CC_EDGES[OTHER_EDGE[edge]])

    gate = extracted.gmid[0]
    points["gmid"] = (gate, half)
    points["gmid doubled"] = (2.0 * gate, half)
    points["gmid negated"] = (-gate, half)
    points["gmid other drain"] = (gate, LINEAR)

    at = extracted.tangent[0]
    for drain, suffix in ((LINEAR, ""), (DIBL_LOW, " other drain")):
        points[f"le below{suffix}"] = (at - STEP, drain)
        points[f"le at{suffix}"] = (at, drain)
        points[f"le above{suffix}"] = (at + STEP, drain)

    points["ids"] = (VDD, VDD)
    points["ids other drain"] = (VDD, LINEAR)
    points["ioff"] = (0.0, VDD)
    points["ioff other drain"] = (0.0, LINEAR)

    low, high = extracted.dibl_gates
    points["dibl low"] = (low, DIBL_LOW)
    points["dibl high"] = (high, VDD)
    points["dibl low other drain"] = (low, VDD)
    points["dibl high other drain"] = (high, DIBL_LOW)

    swing = extracted.figures["SS"]
    first, second = slope_gates(device, extracted, swing)
    points["ss first"] = (first, DIBL_LOW)
    points["ss second"] = (second, DIBL_LOW)
    points["ss second doubled"] = (slope_gates(device, extracted, 2.0 * swing)[1], DIBL_LOW)
    points["ss second halved"] = (slope_gates(device, extracted, 0.5 * swing)[1], DIBL_LOW)
    points["ss second negated"] = (slope_gates(device, extracted, -swing)[1], DIBL_LOW)
    points["ss second other kind"] = (slope_gates(device, extracted, extracted.other_kind["SS"])[1], DIBL_LOW)
    points["ss first other drain"] = (first, VDD)
    points["ss second other drain"] = (second, VDD)
    return points


def operating_point_deck(title, header, instances):
    """One instance per device, each with its own gate and drain sources, stepped by alter and op.

    instances: (index, device, [(gate, drain), ...]) with signed voltages.
    """
    lines = [f"* {title}", f".include {header}", ""]
    for index, device, _ in instances:
        lines += [f"vg{index} g{index} 0 dc 0", f"vd{index} d{index} 0 dc 0",
                  f"xd{index} d{index} g{index} 0 0 {device.model} w={device.width!r} "
                  f"l={device.length!r} ng={device.fingers}"]
    # define every vector before the first op: a vector made after it lives in that op's plot and is
    # gone once the next op opens a new one
    lines += [".control", f"option numdgt={ngspice.SIGNIFICANT_DIGITS - 1}", "let k = 0"]
    for index, _, points in instances:
        lines += [f"let gates{index} = vector({len(points)})", f"let drains{index} = vector({len(points)})"]
        for k, (gate, drain) in enumerate(points):
            lines += [f"let gates{index}[{k}] = {gate!r}", f"let drains{index}[{k}] = {drain!r}"]

    for index, device, points in instances:
        model = f"@n.xd{index}.n{device.model}"
        lines += [
            "let k = 0",
            f"while k < {len(points)}",
            f"  let gate = gates{index}[k]",
            f"  let drain = drains{index}[k]",
            f"  alter vg{index} dc = gate",
            f"  alter vd{index} dc = drain",
            "  op",
            f"  let held_gate{index} = @vg{index}[dc]",
            f"  let held_drain{index} = @vd{index}[dc]",
            f"  let terminal{index} = -i(vd{index})",
            f"  let ids{index} = {model}[ids]",
            f"  let gm{index} = {model}[gm]",
            f"  let vth{index} = {model}[vth]",
            f"  print held_gate{index} held_drain{index} terminal{index} ids{index} gm{index} vth{index}",
            "  let k = k + 1",
            "end",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_points(stdout, index, planned, where):
    """Points of one instance, in plan order; the held biases must equal the plan."""
    ngspice.compare_echo(stdout, f"held_gate{index}", [gate for gate, _ in planned], where)
    ngspice.compare_echo(stdout, f"held_drain{index}", [drain for _, drain in planned], where)
    columns = {name: ngspice.echoed(stdout, f"{name}{index}") for name in ("terminal", "ids", "gm", "vth")}
    for name, values in columns.items():
        if len(values) != len(planned):
            raise ngspice.RunError(f"{where}: {len(values)} echoes of {name}{index}, the plan has {len(planned)}")
    return [Point(gate, drain, *values)
            for (gate, drain), *values in zip(planned, *columns.values())]


def simulate(folder, title, header, spiceinit, instances):
    """One ngspice run; returns the points of each instance index."""
    signed = [(index, device, [(float(sign(device) * g), float(sign(device) * d)) for g, d in points])
              for index, device, points in instances]
    folder = ngspice.prepare(folder, spiceinit, {"deck.sp": operating_point_deck(title, header, signed)})
    stdout = ngspice.execute(folder)
    return {index: read_points(stdout, index, points, str(folder)) for index, _, points in signed}


# --- fixtures ---------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The sweep run that gives the figures, then one operating-point run per device kind."""
    real_kit = kit.Kit()
    folder = tmp_path_factory.mktemp("second_simulation")
    corner = kit.load_corners(CORNERS_TOML, ["tt"])[0]
    assert corner.temperature == TEMPERATURE and corner.vdd == VDD
    header = folder / "header.sp"
    header.write_text(corner.header())
    netlist = folder / "netlist.sp"
    netlist.write_text(real_kit.subcircuits[NETLIST_CELL].text)

    sweeps = idvg.run(folder / "sweeps", "idvg second simulation", list(DEVICES), TEMPERATURE, header,
                      netlist, real_kit.spiceinit_path)
    extracted = {device: extract(device, sweeps[device]) for device in DEVICES}
    planned = {device: biases(device, extracted[device]) for device in DEVICES}

    jobs = {}
    for kind in ("nmos", "pmos"):
        instances = [(index, device, list(planned[device].values()))
                     for index, device in enumerate(DEVICES, 1) if device.kind == kind]
        jobs[kind] = partial(simulate, folder / f"op_{kind}", f"operating points {kind}", header.resolve(),
                             real_kit.spiceinit_path, instances)
    runs = ngspice.run_all(jobs, workers=2, label="operating-point runs")

    points = {}
    for index, device in enumerate(DEVICES, 1):
        found = runs[device.kind][index]
        points[device] = dict(zip(planned[device], found))
    return extracted, points


def of(bench, device):
    extracted, points = bench
    return extracted[device], points[device]


def current(device, point):
    """Drain current in the device's own sense: positive when the device conducts as biased."""
    return sign(device) * point.current


# --- 1. CC ------------------------------------------------------------------------------------

def cc_agrees(device, point, per_square=CC_PER_SQUARE):
    return within(current(device, point), per_square * squares(device), CC_TOLERANCE)


@EACH_DEVICE
@pytest.mark.parametrize("edge", CC_EDGES)
def test_cc_threshold_gives_the_cc_current(bench, device, edge):
    """An op at Vg = the CC threshold (cc_lin at Vds 0.05 V, cc_sat at 1.2 V) gives |Id| = (W/L) x 1e-7 A
    within 1 %."""
    extracted, points = of(bench, device)
    point = points[edge]
    level = CC_PER_SQUARE * squares(device)
    report = (f"{device.label} {edge} {extracted.thresholds[edge]:.5f} V: op Id {current(device, point):.4e} A "
              f"vs (W/L) x 1e-7 = {level:.4e} A")
    assert cc_agrees(device, point), report


@EACH_DEVICE
@pytest.mark.parametrize("edge", CC_EDGES)
@pytest.mark.parametrize("planting", ["doubled", "negated", "other drain", "level doubled", "level halved"])
def test_cc_comparison_rejects_a_planted_error(bench, device, edge, planting):
    """The CC comparison fails at twice or minus the threshold, at the other edge's Vds, and for a level off
    by a factor of 2."""
    _, points = of(bench, device)
    if planting.startswith("level"):
        per_square = CC_PER_SQUARE * (2.0 if planting == "level doubled" else 0.5)
        point = points[edge]
    else:
        per_square = CC_PER_SQUARE
        point = points[f"{edge} {planting}"]
    assert not cc_agrees(device, point, per_square), f"{device.label} {edge} {planting}: Id {point.current:.4e} A"


# --- 2. gm/Id ---------------------------------------------------------------------------------

def gmid_agrees(point, maximum, factor):
    return within(point.gm / point.ids, factor * maximum, GMID_TOLERANCE)


@EACH_DEVICE
def test_gmid_threshold_gives_the_factor_of_the_maximum(bench, device):
    """At Vds = phi_t/2 and Vg = the gm/Id threshold, the PSP op gm/ids equals factor x the method's maximum
    within 1 %."""
    extracted, points = of(bench, device)
    factor, _ = acm.recomputed()
    point = points["gmid"]
    gate, maximum = extracted.gmid
    report = (f"{device.label} gmid {gate:.5f} V: op gm/ids {point.gm / point.ids:.4f} 1/V "
              f"vs {factor:.4f} x {maximum:.4f} = {factor * maximum:.4f} 1/V")
    assert gmid_agrees(point, maximum, factor), report


@EACH_DEVICE
@pytest.mark.parametrize("planting", ["doubled", "negated", "other drain", "maximum doubled", "maximum negated"])
def test_gmid_comparison_rejects_a_planted_error(bench, device, planting):
    """The gm/Id comparison fails at twice or minus the threshold, at Vds 0.05 V, and for a maximum doubled or
    negated."""
    extracted, points = of(bench, device)
    factor, _ = acm.recomputed()
    maximum = extracted.gmid[1]
    point = points["gmid"]
    if planting == "maximum doubled":
        maximum *= 2.0
    elif planting == "maximum negated":
        maximum = -maximum
    else:
        point = points[f"gmid {planting}"]
    report = f"{device.label} {planting}: gm/ids {point.gm / point.ids:.4f} 1/V"
    assert not gmid_agrees(point, maximum, factor), report


# --- 3. LE ------------------------------------------------------------------------------------

def le_figures(device, points, suffix=""):
    """Finite-difference slope over +-1 mV, and the op intercept Vg0 - Id/gm minus Vds/2."""
    below, at, above = (points[f"le {name}{suffix}"] for name in ("below", "at", "above"))
    slope = (current(device, above) - current(device, below)) / (2.0 * STEP)
    intercept = sign(device) * at.gate - current(device, at) / at.gm - LINEAR / 2.0
    return slope, intercept


def le_agrees(slope, intercept, method_slope, threshold):
    return within(slope, method_slope, SLOPE_TOLERANCE) and near(intercept, threshold, INTERCEPT_TOLERANCE)


@EACH_DEVICE
def test_le_tangent_matches_operating_points(bench, device):
    """Ops at the max-gm Vg0 and Vg0 +- 1 mV (Vds 0.05 V): the finite-difference slope is within 1 % of the
    method's slope, and Vg0 - Id/gm (PSP gm at Vg0) minus Vds/2 is within 1 mV of le_lin."""
    extracted, points = of(bench, device)
    at, _, method_slope = extracted.tangent
    threshold = extracted.thresholds["le_lin"]
    slope, intercept = le_figures(device, points)
    report = (f"{device.label} le_lin at Vg0 {at:.5f} V: slope {slope:.5e} vs {method_slope:.5e} A/V, "
              f"intercept {intercept:.5f} vs {threshold:.5f} V")
    assert le_agrees(slope, intercept, method_slope, threshold), report


@EACH_DEVICE
@pytest.mark.parametrize("planting", ["slope doubled", "slope negated", "threshold doubled",
                                      "threshold negated", "half Vds dropped", "other drain"])
def test_le_comparison_rejects_a_planted_error(bench, device, planting):
    """The LE comparison fails for a slope or threshold doubled or negated, without the Vds/2 term, and at
    Vds 0.1 V."""
    extracted, points = of(bench, device)
    method_slope = extracted.tangent[2]
    threshold = extracted.thresholds["le_lin"]
    slope, intercept = le_figures(device, points)
    if planting == "slope doubled":
        method_slope *= 2.0
    elif planting == "slope negated":
        method_slope = -method_slope
    elif planting == "threshold doubled":
        threshold *= 2.0
    elif planting == "threshold negated":
        threshold = -threshold
    elif planting == "half Vds dropped":
        threshold += LINEAR / 2.0
    else:
        slope, intercept = le_figures(device, points, " other drain")
    assert not le_agrees(slope, intercept, method_slope, threshold), (
        f"{device.label} {planting}: slope {slope:.5e} A/V, intercept {intercept:.5f} V")


# --- 4. IDS -----------------------------------------------------------------------------------

def ids_agrees(device, point, signed_figure):
    per_um = point.current / width_um(device) / 1e-6
    return within(per_um, signed_figure, IDS_TOLERANCE)


@EACH_DEVICE
def test_ids_matches_operating_point(bench, device):
    """An op at |Vg| = |Vd| = 1.2 V gives Id/W in uA/um within 0.1 % of IDS in the specification's sign
    (negative for pMOS, as is the op's drain current)."""
    extracted, points = of(bench, device)
    figure = process_control.signed_figure(device.kind, "IDS", extracted.figures["IDS"])
    point = points["ids"]
    assert np.sign(figure) == sign(device), f"{device.label}: IDS {figure:.3f} uA/um has the wrong sign"
    report = f"{device.label} IDS: op {point.current / width_um(device) / 1e-6:.4f} vs {figure:.4f} uA/um"
    assert ids_agrees(device, point, figure), report


@EACH_DEVICE
@pytest.mark.parametrize("planting", ["doubled", "negated", "other drain"])
def test_ids_comparison_rejects_a_planted_error(bench, device, planting):
    """The IDS comparison fails for a figure doubled or of the other sign, and for an op at Vds 0.05 V."""
    extracted, points = of(bench, device)
    figure = process_control.signed_figure(device.kind, "IDS", extracted.figures["IDS"])
    point = points["ids"]
    if planting == "doubled":
        figure *= 2.0
    elif planting == "negated":
        figure = -figure
    else:
        point = points["ids other drain"]
    assert not ids_agrees(device, point, figure), f"{device.label} {planting}: Id {point.current:.4e} A"


# --- 5. IOFF ----------------------------------------------------------------------------------

def ioff_agrees(device, point, figure):
    return near(np.log10(abs(point.current) / width_um(device)), figure, IOFF_TOLERANCE)


@EACH_DEVICE
def test_ioff_matches_operating_point(bench, device):
    """An op at Vg = 0, |Vd| = 1.2 V gives log10(|Id| / W[um]) within 0.01 decade of IOFF; Id is the drain
    terminal current, in the device's own sense."""
    extracted, points = of(bench, device)
    figure = process_control.signed_figure(device.kind, "IOFF", extracted.figures["IOFF"])
    point = points["ioff"]
    report = (f"{device.label} IOFF: op {np.log10(abs(point.current) / width_um(device)):.4f} "
              f"vs {figure:.4f} log10(A/um), op Id {point.current:.4e} A")
    assert current(device, point) > 0, report
    assert ioff_agrees(device, point, figure), report


@EACH_DEVICE
@pytest.mark.parametrize("planting", ["doubled", "negated", "current doubled", "other drain"])
def test_ioff_comparison_rejects_a_planted_error(bench, device, planting):
    """The IOFF comparison fails for the figure doubled or negated, for a current off by 2, and at Vds 0.05 V."""
    extracted, points = of(bench, device)
    figure = extracted.figures["IOFF"]
    point = points["ioff"]
    if planting == "doubled":
        figure *= 2.0
    elif planting == "negated":
        figure = -figure
    elif planting == "current doubled":
        figure += np.log10(2.0)
    else:
        point = points["ioff other drain"]
    assert not ioff_agrees(device, point, figure), f"{device.label} {planting}: Id {point.current:.4e} A"


# --- 6. DIBL ----------------------------------------------------------------------------------

def dibl_recomputed(low, high):
    return (low - high) / (VDD - DIBL_LOW) * 1e3


def dibl_currents_agree(device, low_point, high_point):
    level = DIBL_PER_SQUARE[device.kind] * squares(device)
    return all(within(current(device, point), level, LEVEL_TOLERANCE) for point in (low_point, high_point))


@EACH_DEVICE
def test_dibl_gate_voltages_give_the_dibl_current(bench, device):
    """Ops at Vd 0.1 V and 1.2 V, each at the Vg where the sweep crosses JSS x W/L (0.5 nA nMOS, 0.1 nA pMOS),
    give that current within 1 %; DIBL from those two gate voltages recomputed equals the figure within
    0.1 mV/V and is positive."""
    extracted, points = of(bench, device)
    low, high = extracted.dibl_gates
    low_point, high_point = points["dibl low"], points["dibl high"]
    level = DIBL_PER_SQUARE[device.kind] * squares(device)
    figure = extracted.figures["DIBL"]
    recomputed_dibl = dibl_recomputed(low, high)
    report = (f"{device.label} DIBL: op Id {current(device, low_point):.4e} A at {low:.5f} V (0.1 V), "
              f"{current(device, high_point):.4e} A at {high:.5f} V (1.2 V) vs {level:.4e} A; "
              f"recomputed {recomputed_dibl:.4f} vs {figure:.4f} mV/V")
    assert dibl_currents_agree(device, low_point, high_point), report
    assert near(recomputed_dibl, figure, DIBL_FIGURE_TOLERANCE), report
    assert figure > 0, report


@EACH_DEVICE
@pytest.mark.parametrize("planting", ["doubled", "negated", "drains swapped"])
def test_dibl_comparison_rejects_a_planted_error(bench, device, planting):
    """The DIBL comparison fails for the figure doubled or negated, and with the two drain voltages swapped."""
    extracted, points = of(bench, device)
    recomputed_dibl = dibl_recomputed(*extracted.dibl_gates)
    figure = extracted.figures["DIBL"]
    if planting == "drains swapped":
        low_point, high_point = points["dibl low other drain"], points["dibl high other drain"]
        assert not dibl_currents_agree(device, low_point, high_point)
        assert not near(dibl_recomputed(*reversed(extracted.dibl_gates)), figure, DIBL_FIGURE_TOLERANCE)
    else:
        figure = 2.0 * figure if planting == "doubled" else -figure
        assert not near(recomputed_dibl, figure, DIBL_FIGURE_TOLERANCE)


def missed(device, reason):
    return pytest.param(device, id=device.key, marks=pytest.mark.xfail(strict=True, reason=reason))


@pytest.mark.parametrize("device", [
    pytest.param(NMOS_WIDE, id=NMOS_WIDE.key),
    missed(PMOS_WIDE, "DIBL at the nMOS level (0.5 nA x W/L) is 39.256 mV/V against 39.223 recomputed at 0.1 nA: "
                      "0.033 mV/V, inside the 0.1 mV/V tolerance"),
    pytest.param(NMOS_NARROW, id=NMOS_NARROW.key),
])
def test_dibl_comparison_rejects_the_other_kinds_current(bench, device):
    """The DIBL comparison fails for a figure taken at the other device kind's JSS."""
    extracted, _ = of(bench, device)
    recomputed_dibl = dibl_recomputed(*extracted.dibl_gates)
    figure = extracted.other_kind["DIBL"]
    assert not near(recomputed_dibl, figure, DIBL_FIGURE_TOLERANCE), f"{device.label}: {figure:.4f} vs {recomputed_dibl:.4f} mV/V"


# --- 7. SS ------------------------------------------------------------------------------------

def ss_agrees(device, first_point, second_point):
    first, second = SLOPE_PER_SQUARE[device.kind]
    ratio = current(device, second_point) / current(device, first_point)
    return (within(current(device, first_point), first * squares(device), LEVEL_TOLERANCE)
            and within(ratio, second / first, SS_RATIO_TOLERANCE))


@EACH_DEVICE
def test_ss_gives_a_decade_of_current(bench, device):
    """Ops at Vd 0.1 V at Vg1 (the crossing of JSS1 x W/L) and Vg1 + SS x log10(JSS2/JSS1) give a current
    ratio JSS2/JSS1 = 10 within 2 %, and JSS1 x W/L at Vg1 within 1 %."""
    extracted, points = of(bench, device)
    first_point, second_point = points["ss first"], points["ss second"]
    first, second = SLOPE_PER_SQUARE[device.kind]
    ratio = current(device, second_point) / current(device, first_point)
    report = (f"{device.label} SS {extracted.figures['SS']:.4f} mV/dec: op ratio {ratio:.4f} "
              f"vs {second / first:g}; Id at Vg1 {current(device, first_point):.4e} vs {first * squares(device):.4e} A")
    assert ss_agrees(device, first_point, second_point), report


@EACH_DEVICE
@pytest.mark.parametrize("planting", ["doubled", "halved", "negated", "other drain"])
def test_ss_comparison_rejects_a_planted_error(bench, device, planting):
    """The SS comparison fails for a slope doubled, halved or negated, and for both ops at Vds 1.2 V."""
    _, points = of(bench, device)
    if planting == "other drain":
        first_point, second_point = points["ss first other drain"], points["ss second other drain"]
    else:
        first_point, second_point = points["ss first"], points[f"ss second {planting}"]
    assert not ss_agrees(device, first_point, second_point)


SS_OTHER_KIND_MISS = ("SS between the other kind's currents is {0} against {1} mV/dec; the op ratio {2} "
                      "is inside the 2 % tolerance")


@pytest.mark.parametrize("device", [
    missed(NMOS_WIDE, SS_OTHER_KIND_MISS.format("83.472", "83.345", "10.035")),
    missed(PMOS_WIDE, SS_OTHER_KIND_MISS.format("86.188", "86.010", "10.048")),
    missed(NMOS_NARROW, SS_OTHER_KIND_MISS.format("85.088", "84.968", "10.032")),
])
def test_ss_comparison_rejects_the_other_kinds_currents(bench, device):
    """The SS comparison fails for a figure taken between the other device kind's JSS1 and JSS2."""
    _, points = of(bench, device)
    first_point, second_point = points["ss first"], points["ss second other kind"]
    ratio = current(device, second_point) / current(device, first_point)
    assert not ss_agrees(device, first_point, second_point), f"{device.label}: ratio {ratio:.5f}"


# --- 8. PSP vth at the CC gate voltage -------------------------------------------------------

MODEL_AT = {"psp_lin": "cc_lin", "psp_sat": "cc_sat"}


def model_agrees(point, value):
    return near(point.vth, value, MODEL_TOLERANCE)


@EACH_DEVICE
@pytest.mark.parametrize("key", MODEL_AT)
def test_model_threshold_matches_operating_point(bench, device, key):
    """The CC operating point of the same row (Vds 0.05 V for psp_lin, 1.2 V for psp_sat) gives a PSP vth
    within 0.1 mV of the figure read from the sweep's vth column."""
    extracted, points = of(bench, device)
    point = points[MODEL_AT[key]]
    value = extracted.models[key]
    assert model_agrees(point, value), f"{device.label} {key}: op vth {point.vth:.5f} vs {value:.5f} V"


@EACH_DEVICE
@pytest.mark.parametrize("key", MODEL_AT)
@pytest.mark.parametrize("planting", ["doubled", "negated", "other drain"])
def test_model_threshold_comparison_rejects_a_planted_error(bench, device, key, planting):
    """The PSP vth comparison fails for the figure doubled or negated, and for the op at the other row's Vds."""
    extracted, points = of(bench, device)
    point = points[MODEL_AT[key]]
    value = extracted.models[key]
    if planting == "doubled":
        value *= 2.0
    elif planting == "negated":
        value = -value
    else:
        point = points[f"{MODEL_AT[key]} other drain"]
    assert not model_agrees(point, value), f"{device.label} {key} {planting}: op vth {point.vth:.5f} V"


# --- the operating-point reader ---------------------------------------------------------------

PLANNED = [(0.4, 0.05), (0.5, 1.2)]


def echo_lines(planned):
    lines = []
    for gate, drain in planned:
        for name, value in (("held_gate1", gate), ("held_drain1", drain), ("terminal1", 1e-6), ("ids1", 1e-6),
                            ("gm1", 1e-5), ("vth1", 0.4)):
            lines.append(f"{name} = {value!r}")
    return lines


def without_first(lines, name):
    first = next(i for i, line in enumerate(lines) if line.startswith(f"{name} ="))
    return lines[:first] + lines[first + 1:]


def test_reader_accepts_a_full_echo():
    found = read_points("\n".join(echo_lines(PLANNED)), 1, PLANNED, "here")
    assert [(p.gate, p.drain, p.current, p.vth) for p in found] == [(0.4, 0.05, 1e-6, 0.4), (0.5, 1.2, 1e-6, 0.4)]


@pytest.mark.parametrize("name", ["held_gate1", "terminal1", "gm1"])
def test_reader_refuses_a_missing_echo(name):
    text = "\n".join(without_first(echo_lines(PLANNED), name))
    with pytest.raises(ngspice.RunError, match=re.escape(f"1 echoes of {name}")):
        read_points(text, 1, PLANNED, "here")


def test_reader_refuses_a_garbled_value():
    text = "\n".join(echo_lines(PLANNED)).replace("ids1 = 1e-06", "ids1 = 1.0.0e-06", 1)
    with pytest.raises(ngspice.RunError, match=re.escape("'1.0.0e-06' is not a number")):
        read_points(text, 1, PLANNED, "here")


def test_reader_refuses_a_held_gate_off_the_plan():
    with pytest.raises(ngspice.RunError, match="ngspice held held_gate1 = 0.5"):
        read_points("\n".join(echo_lines(PLANNED)), 1, [(0.4, 0.05), (0.6, 1.2)], "here")
