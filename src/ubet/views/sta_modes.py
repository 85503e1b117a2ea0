"""OpenSTA set-up of each bus mode of a mapped netlist, one Tcl file per mode: the set-up that our path check gates."""

import math
import re
from pathlib import Path

from ubet import decks

TEMPLATE = "sta_mode.tcl.j2"
WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(/[A-Za-z_][A-Za-z0-9_]*)?")
EDGES = ("rise", "fall")
DIGITS = 9


class ModesError(ValueError):
    pass


def word(value, where):
    """A name as a bare Tcl word."""
    if not isinstance(value, str) or not WORD.fullmatch(value):
        raise ModesError(f"{where}: {value!r} is not a plain name")
    return value


def path_text(value, where):
    text = str(Path(value).resolve())
    if any(character in text for character in "{}\\\n"):
        raise ModesError(f"{where}: {text!r} holds a character that a Tcl word in braces cannot hold")
    return text


def load_text(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModesError(f"{where}: bus load {value!r} is not a positive number")
    return f"{value:.{DIGITS}g}"


def pairs(entries, where):
    """Tcl list of {name ...} entries, a level 0 or 1 taken as it is."""
    return " ".join("{" + " ".join(part if part in ("0", "1") else word(part, where) for part in entry) + "}"
                    for entry in entries)


def render(entry, bus, top, liberty, netlist, environment, environment_name, corner, run):
    """The text of one mode file; entry is one of ubet.checks.paths.mode_files."""
    mode = entry["mode"]
    where = f"mode {mode.name} of {bus}"
    word(mode.driver, where)
    levels = []
    for pin, level in mode.levels:
        if level not in ("0", "1"):
            raise ModesError(f"{where}: level {level!r} of {pin} is not 0 or 1")
        levels.append(f"{word(pin, where)} {level}")
    if not entry["detached"]:
        raise ModesError(f"{where}: no other driver to take off the bus")
    paths = []
    for path in entry["paths"]:
        place = f"{where}: path {path.get('label')!r}"
        for key in ("label", "start", "through", "end"):
            word(path[key], place)
        for key in ("edge", "end_edge", "bus_edge"):
            if path[key] not in EDGES:
                raise ModesError(f"{place}: {key} {path[key]!r} is not rise or fall")
        if "\n" in path["description"]:
            raise ModesError(f"{place}: the description is not one line")
        paths.append(dict(path, cases=pairs(path["cases"], place), disabled=pairs(path["disabled"], place)))
    return decks.render(
        TEMPLATE, mode=mode, bus=word(bus, where), top=word(top, where), corner=word(corner, where),
        run=one_line(run), liberty=path_text(liberty, "Liberty"), netlist=path_text(netlist, "netlist"),
        environment=environment, environment_name=environment_name, mode_levels=" ".join(levels),
        detached=[(word(net, where), word(pin, where)) for net, pin in entry["detached"]],
        others=", ".join(word(name, where) for name in entry["others"]),
        load_rise=load_text(entry["load"]["rise"], where), load_fall=load_text(entry["load"]["fall"], where),
        paths=paths)


def one_line(run):
    if not isinstance(run, str) or not run.strip() or "\n" in run:
        raise ModesError(f"the run must be one non-empty line, got {run!r}")
    return run.strip()


def file_name(bus, mode):
    return f"{bus}_{mode.name}.tcl"


def write(folder, entries, bus, top, liberty, netlist, environment, environment_name, corner, run):
    """Writes <folder>/<bus>_<mode>.tcl for each mode and returns their paths. Every file is rendered before any is
    written, so a fault in one mode writes none; files of an earlier run that no mode names are taken away."""
    if not entries:
        raise ModesError(f"{bus}: no bus mode to write")
    texts = {}
    for entry in entries:
        name = file_name(bus, entry["mode"])
        if name in texts:
            raise ModesError(f"{bus}: two modes named {entry['mode'].name}")
        texts[name] = render(entry, bus, top, liberty, netlist, environment, environment_name, corner, run)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{bus}_*.tcl"):
        if old.name not in texts:
            old.unlink()
    written = []
    for name, text in texts.items():
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written
