"""The device page table of one corner, as text."""

from ubet.devices import idvg, process_control, vth

SHORT_CRITERION = {
    "SD": "max d2Id/dVg2",
    "CC": "Id = W/L x 100 nA",
    "LE": "gm-max tangent - Vds/2",
    "SRE": "sqrt(Id) tangent",
    "SDLM": "min d2(ln Id)",
    "gm/Id": "gm/Id = 0.531 max",
    "PSP vth": "model vth at CC Vg",
}


def sizes(table):
    """Distinct device sizes over the table's cells, nMOS first, each with its values."""
    found = {}
    for cell in table["cells"].values():
        for key, entry in cell.items():
            found.setdefault(key, entry)
    return sorted(found.values(), key=lambda e: (e["kind"] != "nmos", e["length_um"], e["width_um"], e["fingers"]))


def spread(values):
    return max(values) - min(values) if values else None


def counted_methods(table):
    """Methods that enter the spread across methods: gm/Id only once its factor is recomputed."""
    return [m for m in vth.METHODS if m.key != "gmid" or table["gm_id_recomputed"]]


def render(table):
    entries = sizes(table)
    head = ["region", "Vds (V)", "method", "criterion"]
    widths = [10, 8, 6, 23]
    columns = [e["label"] for e in entries]
    lines = [
        f"corner {table['corner']}: mos_{table['process']}, {table['temperature_c']:g} C, "
        f"threshold voltage in V, pMOS in the Process Specification's sign",
    ]
    lines.append(_row(head, widths) + "".join(f"{c:>15}" for c in columns)
                 + f"{'n spread mV':>13}{'p spread mV':>13}")
    for method in vth.METHODS + idvg.MODEL_THRESHOLDS:
        cells = []
        for entry in entries:
            if method.key in entry["errors"]:
                cells.append(f"{'error':>15}")
            else:
                cells.append(f"{entry['threshold_v'][method.key]:>15.4f}")
        spreads = []
        for kind in ("nmos", "pmos"):
            values = [e["threshold_v"][method.key] for e in entries
                      if e["kind"] == kind and method.key in e["threshold_v"]]
            spreads.append(f"{spread(values) * 1e3:>13.1f}" if values else f"{'-':>13}")
        name = method.name if method.key != "gmid" or table["gm_id_recomputed"] else "gm/Id*"
        lines.append(_row([method.region, method.vds, name, SHORT_CRITERION[method.name]], widths)
                     + "".join(cells) + "".join(spreads))
    counted = counted_methods(table)
    across = []
    for entry in entries:
        values = [entry["threshold_v"][m.key] for m in counted if m.key in entry["threshold_v"]]
        across.append(f"{spread(values) * 1e3:>15.1f}")
    lines.append(_row(["", "", "", "spread across methods mV"], widths) + "".join(across))
    if not table["gm_id_recomputed"]:
        lines.append("* gm/Id: factor not recomputed; values printed, kept out of the spread")
    errors = [f"{e['label']} {key}: {text}" for e in entries for key, text in e["errors"].items()]
    lines += [f"error: {text}" for text in errors]
    figures = table["process_control"]["figures"]
    lines.append("process control (SG13G2 Process Specification, section 2; VT by LE at |Vds| = 0.05 V):")
    for limit in process_control.LIMITS:
        if limit.name in figures:
            lines.append(f"  {limit.name:<11}{figures[limit.name]:>10.4f} {limit.unit:<12} "
                         f"window {limit.minimum if limit.minimum is not None else '-'} to "
                         f"{limit.maximum if limit.maximum is not None else '-'}, target {limit.target}")
    return "\n".join(lines) + "\n"


def _row(words, widths):
    return "".join(f"{w:<{n}} " for w, n in zip(words, widths))
