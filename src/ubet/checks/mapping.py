"""Our mapping check: Yosys maps a design with our Liberty, and every mapped cell is one of its cells."""

import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty

BUS = Path("tests/cases/bus/bus.v")
BUS_TOP = "bus"
BUS_DRIVERS = {"drive_chosen": "sg13g2_ebufn_2", "drive_term": "sg13g2_einvn_2"}
MIXED_BUS = Path("tests/cases/mixed_bus/mixed_bus.v")
MIXED_BUS_TOP = "mixed_bus"
MIXED_BUS_DRIVERS = {"drive_chosen": "sg13g2_ebufn_4", "drive_other": "sg13g2_einvn_4", "drive_weak": "sg13g2_einvn_2"}
WEAK_BUS = Path("tests/cases/weak_bus/weak_bus.v")
WEAK_BUS_TOP = "weak_bus"
WEAK_BUS_DRIVERS = {"drive_chosen": "sg13g2_einvn_2", "drive_buffer": "sg13g2_ebufn_8",
                    "drive_inverter": "sg13g2_einvn_8"}
SMALLEST = ("sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1")

LIBRARY = "library.lib"
DESIGN = "design.v"
SCRIPT = "map.ys"
NETLIST = "mapped.json"
STRUCTURAL = "mapped.v"
LOG = "yosys.log"

ERROR_LINE = re.compile(r"\berror\b", re.I)
WARNING_LINE = re.compile(r"^\s*warning:\s*(.*)$", re.I)
FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|SR)_")


class MappingError(ValueError):
    pass


class Result(NamedTuple):
    passed: bool
    cells: dict
    messages: list
    warnings: list


def script(top):
    # tribuf keeps a behavioural high-impedance driver as $_TBUF_ so that it fails below; without it synth
    # reads the z as a don't-care and maps a plain driver in its place.
    return "\n".join([
        f"read_liberty -lib {LIBRARY}",
        f"read_verilog {DESIGN}",
        f"hierarchy -check -top {top}",
        "proc",
        "tribuf",
        f"synth -flatten -top {top}",
        f"abc -liberty {LIBRARY}",
        "opt_clean",
        f"write_json {NETLIST}",
        f"write_verilog -noattr {STRUCTURAL}",
    ]) + "\n"


def check(liberty, design, top, drivers, folder):
    """Maps `design` with the Liberty in a fresh run folder and judges the mapped top module.

    It passes when Yosys exited 0 and printed no error, and the mapped top holds cells, all of them cells of
    the Liberty, including each named driver instance with its cell type; the drivers must be three-state
    cells of the Liberty whose three-state outputs share one net, an output port of the top. No flip-flop
    is mapped: a flop stays an internal cell and fails.
    """
    try:
        library = library_cells(liberty)
        text = design_text(design)
        if not isinstance(top, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
            raise MappingError(f"top {top!r} is not a Verilog module name")
        if not isinstance(drivers, dict) or not all(isinstance(item, str) for pair in drivers.items()
                                                    for item in pair):
            raise MappingError(f"drivers {drivers!r} is not a table of instance name to cell name")
        returncode, log = run_yosys(Path(liberty), text, top, Path(folder))
    except MappingError as error:
        return Result(False, {}, [str(error)], [])

    warnings = warning_lines(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors or returncode != 0:
        cause = "; ".join(errors[:3]) if errors else "no error line printed"
        message = f"Yosys exited with {returncode}: {cause}"
        lacking = [cell for cell in SMALLEST if cell not in library]
        if lacking and any("ABC" in line for line in errors):
            message += f"; note that the library lacks {', '.join(lacking)} (design review R8)"
        return Result(False, {}, [message], warnings)

    try:
        module = read_netlist(Path(folder) / NETLIST, top)
    except MappingError as error:
        return Result(False, {}, [str(error)], warnings)
    counts = dict(sorted(Counter(cell["type"] for cell in module["cells"].values()).items()))
    messages = judge(module, library, drivers, str(liberty))
    return Result(not messages, counts, messages, warnings)


def library_cells(path):
    """Cell name -> names of its three-state output pins, from a Liberty file that liberty-parser reads."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: Liberty file missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"{path}: garbled Liberty, liberty-parser could not read it: {error}") from None
    if getattr(library, "group_name", None) != "library":
        raise MappingError(f"{path}: no library group")

    cells = {}
    for group in library.get_groups("cell"):
        if len(group.args) != 1:
            raise MappingError(f"{path}: a cell group with arguments {group.args!r}")
        name = str(getattr(group.args[0], "value", group.args[0]))
        if name in cells:
            raise MappingError(f"{path}: cell {name} is given twice")
        cells[name] = [str(getattr(argument, "value", argument)) for pin in group.get_groups("pin")
                       if pin.get_attributes("three_state") for argument in pin.args]
    if not cells:
        raise MappingError(f"{path}: no cell group")
    return cells


def design_text(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: design file missing")
    return path.read_text()


def run_yosys(liberty, design, top, folder):
    """Yosys on the script in a fresh run folder; its exit status and everything it printed."""
    program = shutil.which("yosys")
    if program is None:
        raise MappingError("yosys is not on PATH")
    # Yosys runs inside the folder, so TMPDIR and HOME must not be relative to where we stand.
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    scratch = folder / "tmp"
    scratch.mkdir(parents=True)
    shutil.copyfile(liberty, folder / LIBRARY)
    (folder / DESIGN).write_text(design)
    (folder / SCRIPT).write_text(script(top))

    # Yosys caches ABC's reading of the Liberty under TMPDIR; the run folder keeps that cache per run. yosys-abc
    # reads its commands from Yosys through readline: with TERM unset or "dumb" (as under CI's empty environment)
    # both processes were seen to wait on each other for good, so a terminal type is named.
    environment = dict(os.environ, TMPDIR=str(scratch), HOME=str(folder), TERM="xterm")
    try:
        completed = subprocess.run([program, "-s", SCRIPT], cwd=folder, env=environment, capture_output=True,
                                   text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MappingError(f"yosys could not be started: {error}") from None
    log = completed.stdout + completed.stderr
    (folder / LOG).write_text(log)
    return completed.returncode, log


def warning_lines(log):
    seen = []
    for line in log.splitlines():
        match = WARNING_LINE.match(line)
        if match and match.group(1) not in seen:
            seen.append(match.group(1))
    return seen


def read_netlist(path, top):
    """The top module of a Yosys JSON netlist: its cells (name -> type, connections) and its ports."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: mapped netlist missing")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise MappingError(f"{path}: garbled netlist: {error}") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict):
        raise MappingError(f"{path}: garbled netlist: no modules")
    module = modules.get(top)
    if not isinstance(module, dict):
        raise MappingError(f"{path}: top module {top} missing")

    cells = module.get("cells", {})
    ports = module.get("ports", {})
    if not isinstance(cells, dict) or not isinstance(ports, dict):
        raise MappingError(f"{path}: garbled netlist: cells or ports of {top} are not a table")
    if not cells:
        raise MappingError(f"{path}: the mapped top module {top} holds no cell")
    for name, cell in cells.items():
        if (not isinstance(cell, dict) or not isinstance(cell.get("type"), str) or not cell["type"]
                or not isinstance(cell.get("connections", {}), dict)):
            raise MappingError(f"{path}: garbled netlist: cell {name} of {top} has no type or connections")
    for name, port in ports.items():
        if not isinstance(port, dict) or not isinstance(port.get("bits"), list):
            raise MappingError(f"{path}: garbled netlist: port {name} of {top} has no bits")
    return {"cells": cells, "ports": ports}


def judge(module, library, drivers, source):
    """Causes of failure of a mapped top module; none when it passes."""
    cells, ports = module["cells"], module["ports"]
    messages = []

    internal = Counter(cell["type"] for cell in cells.values() if cell["type"].startswith("$"))
    if internal:
        listed = ", ".join(f"{kind} x{count}" for kind, count in sorted(internal.items()))
        message = f"Yosys internal cells left unmapped: {listed}"
        if any(FLOP.match(kind) for kind in internal):
            message += " (the check maps no flip-flop or latch)"
        messages.append(message)

    strangers = Counter(cell["type"] for cell in cells.values()
                        if not cell["type"].startswith("$") and cell["type"] not in library)
    if strangers:
        listed = ", ".join(f"{kind} x{count}" for kind, count in sorted(strangers.items()))
        messages.append(f"cells not in {source}: {listed}")

    nets = {}
    for name, kind in sorted(drivers.items()):
        outputs = library.get(kind)
        if outputs is None or len(outputs) != 1:
            messages.append(f"driver {name}: {kind} is not a cell of {source} with one three-state output")
        elif name not in cells:
            messages.append(f"driver {name} ({kind}) missing from the mapped netlist")
        elif cells[name]["type"] != kind:
            messages.append(f"driver {name} is a {cells[name]['type']}, expected {kind}")
        else:
            net = cells[name]["connections"].get(outputs[0])
            if isinstance(net, list) and len(net) == 1 and isinstance(net[0], int):
                nets[name] = net[0]
            else:
                messages.append(f"driver {name}: output {outputs[0]} is not connected to one net")

    if nets and len(nets) == len(drivers):
        if len(set(nets.values())) > 1:
            messages.append("drivers on different nets: "
                            + ", ".join(f"{name} on net {net}" for name, net in nets.items()))
        elif not any(port.get("direction") in ("output", "inout") and next(iter(nets.values())) in port["bits"]
                     for port in ports.values()):
            messages.append(f"the drivers' net {next(iter(nets.values()))} is not an output port of the top")
    return messages
