"""Kit facts: cell list, subcircuits, Verilog primitives, device sizes, corners."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ubet import config

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
TRISTATE_PRIMITIVES = ("bufif0", "bufif1", "notif0", "notif1")
DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class KitError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Device:
    kind: str
    width: float
    length: float
    fingers: int

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]

    @property
    def label(self):
        return f"{self.kind[0]} {self.width * 1e6:g}/{self.length * 1e6:g}" + (
            f" x{self.fingers}" if self.fingers > 1 else "")

    @property
    def key(self):
        def number(value):
            return f"{value * 1e6:g}".replace(".", "p")
        return f"{self.kind[0]}_w{number(self.width)}_l{number(self.length)}_ng{self.fingers}"


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: dict


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple
    text: str


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    libraries: tuple
    includes: tuple = field(default=())

    def header(self):
        """The model lines, temperature and supply that signoff's header holds."""
        lines = [f"* {self.name}"]
        lines += [f".lib {path} {section}" for path, section in self.libraries]
        lines += [f".include {path}" for path in self.includes]
        lines += [".option seed=1", f".temp {self.temperature:g}", f".param vdd={self.vdd:g}"]
        return "\n".join(lines) + "\n"


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def read_subcircuits(text, source="netlist"):
    """Subcircuits of a SPICE netlist, with '+' continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    circuits = {}
    current = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise KitError(f"{source}:{number}: .subckt inside {current['name']}")
            if len(words) < 2:
                raise KitError(f"{source}:{number}: .subckt without a name")
            current = {"name": words[1], "ports": tuple(w for w in words[2:] if "=" not in w),
                       "instances": [], "lines": [line]}
        elif head == ".ends":
            if current is None:
                raise KitError(f"{source}:{number}: .ends without .subckt")
            current["lines"].append(line)
            circuits[current["name"]] = Subcircuit(
                current["name"], current["ports"], tuple(current["instances"]),
                "\n".join(current["lines"]) + "\n")
            current = None
        elif current is not None:
            current["lines"].append(line)
            if head.startswith("x"):
                current["instances"].append(_instance(words, f"{source}:{number}"))
    if current is not None:
        raise KitError(f"{source}: subcircuit {current['name']} has no .ends")
    return circuits


def _instance(words, where):
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise KitError(f"{where}: instance {words[0]} names no subcircuit")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return Instance(words[0], tuple(positional[:-1]), positional[-1], parameters)


def devices_of(subcircuit):
    """Distinct low-voltage MOS sizes of one subcircuit, as drawn (total W, L, fingers)."""
    found = set()
    for instance in subcircuit.instances:
        kind = DEVICE_MODELS.get(instance.model)
        if kind is None:
            continue
        try:
            width = spice_number(instance.parameters["w"])
            length = spice_number(instance.parameters["l"])
            fingers = int(spice_number(instance.parameters.get("ng", "1")))
            multiplier = spice_number(instance.parameters.get("m", "1"))
        except KeyError as missing:
            raise KitError(f"{subcircuit.name}: instance {instance.name} has no {missing}") from None
        if multiplier != 1:
            raise KitError(f"{subcircuit.name}: instance {instance.name} has m = {multiplier:g}")
        found.add(Device(kind, round(width, 15), round(length, 15), fingers))
    return sorted(found)


def read_lef_sizes(text, source="lef"):
    """Width and height in um of every MACRO of a LEF file, from its SIZE statement."""
    sizes = {}
    current = None
    definitions = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue

        # property definitions name MACRO as an object type, not a cell
        if words[0] == "PROPERTYDEFINITIONS":
            definitions = True
        elif definitions:
            definitions = words[:2] != ["END", "PROPERTYDEFINITIONS"]
        elif words[0] == "MACRO":
            if current is not None:
                raise KitError(f"{source}:{number}: MACRO inside {current}")
            if len(words) < 2:
                raise KitError(f"{source}:{number}: MACRO without a name")
            current = words[1]
        elif words[0] == "SIZE" and current is not None:
            if len(words) < 5 or words[2] != "BY" or words[4] != ";":
                raise KitError(f"{source}:{number}: SIZE of {current} is not 'SIZE w BY h ;'")
            if current in sizes:
                raise KitError(f"{source}:{number}: second SIZE of {current}")
            try:
                sizes[current] = (float(words[1]), float(words[3]))
            except ValueError:
                raise KitError(f"{source}:{number}: SIZE of {current} is not a number pair") from None
        elif words[0] == "END" and len(words) > 1 and words[1] == current:
            if current not in sizes:
                raise KitError(f"{source}:{number}: MACRO {current} has no SIZE")
            current = None
    if current is not None:
        raise KitError(f"{source}: MACRO {current} has no END")
    if definitions:
        raise KitError(f"{source}: PROPERTYDEFINITIONS has no END")
    return sizes


@dataclass(frozen=True)
class VerilogModule:
    name: str
    outputs: frozenset
    gates: tuple


def read_primitives(text):
    """Output ports and gate instances (primitive, connections) of each module of a Verilog file."""
    modules = {}
    for match in re.finditer(r"^\s*module\s+(\w+)(.*?)^\s*endmodule", text, re.S | re.M):
        body = re.sub(r"specify.*?endspecify", "", match.group(2), flags=re.S)
        body = re.sub(r"/\*.*?\*/", "", re.sub(r"//[^\n]*", "", body), flags=re.S)
        outputs = set()
        for declaration in re.finditer(r"^\s*output\s+(?:reg\s+|wire\s+)?([^;]+);", body, re.M):
            outputs.update(name.strip() for name in declaration.group(1).split(","))
        gates = []
        for gate in re.finditer(r"^\s*(\w+)\s*(?:\(\s*\w+\s*,\s*\w+\s*\)\s*)?(?:#\s*\([^)]*\)\s*)?(?:\w+\s*)?\(([^;]*)\)\s*;", body, re.M):
            connections = tuple(c.strip() for c in gate.group(2).split(","))
            gates.append((gate.group(1), connections))
        modules[match.group(1)] = VerilogModule(match.group(1), frozenset(outputs), tuple(gates))
    return modules


def drives_tristate(module):
    """True when a bufif or notif primitive drives an output port from a non-constant enable."""
    for primitive, connections in module.gates:
        if primitive in TRISTATE_PRIMITIVES and len(connections) == 3:
            output, _, enable = connections
            if output in module.outputs and not re.fullmatch(r"\d*'[bBhHdD][01xXzZ]+|[01]", enable):
                return True
    return False


class Kit:
    def __init__(self, root=None):
        if root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set")
            root = Path(pdk_root) / KIT
        self.root = Path(root)
        library = self.root / "libs.ref" / LIBRARY
        self.cell_list_path = library / "doc" / f"{LIBRARY}.celllist"
        self.spice_path = library / "spice" / f"{LIBRARY}.spice"
        self.verilog_path = library / "verilog" / f"{LIBRARY}.v"
        self.lef_path = library / "lef" / f"{LIBRARY}.lef"
        self.liberty_folder = library / "lib"
        self.spiceinit_path = self.root / "libs.tech" / "ngspice" / ".spiceinit"
        self.models_path = self.root / "libs.tech" / "ngspice" / "models"
        for path in (self.cell_list_path, self.spice_path, self.verilog_path, self.spiceinit_path, self.lef_path):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")
        self.cells = [line.strip() for line in self.cell_list_path.read_text().splitlines() if line.strip()]
        self.subcircuits = read_subcircuits(self.spice_path.read_text(), str(self.spice_path))
        self.primitives = read_primitives(self.verilog_path.read_text())

    def check_cell(self, name):
        if name not in self.cells:
            raise KitError(f"{name} is not a cell of {LIBRARY} in {self.cell_list_path}")
        if name not in self.subcircuits:
            raise KitError(f"{name} has no subcircuit in {self.spice_path}")
        if name not in self.primitives:
            raise KitError(f"{name} has no Verilog model in {self.verilog_path}")
        return name

    def area(self, name):
        """Cell area in um2 from the LEF SIZE, the kit's own abstract of the layout."""
        if not hasattr(self, "_sizes"):
            self._sizes = read_lef_sizes(self.lef_path.read_text(), str(self.lef_path))
        if self.check_cell(name) not in self._sizes:
            raise KitError(f"{name} has no MACRO in {self.lef_path}")
        width, height = self._sizes[name]
        return width * height

    def drive(self, name):
        """Drive number of a cell, from the kit's name suffix (_1, _2, _4, _8)."""
        match = re.fullmatch(r".*_(\d+)", self.check_cell(name))
        if not match:
            raise KitError(f"{name} has no drive suffix")
        return int(match.group(1))

    def is_tristate(self, name):
        self.check_cell(name)
        return drives_tristate(self.primitives[name])

    def devices(self, names):
        found = set()
        for name in names:
            found.update(devices_of(self.subcircuits[self.check_cell(name)]))
        return sorted(found)

    def select(self, config, liberty=False):
        """Chosen cells, in role order, from a cells.toml mapping; roles marked liberty_only only with liberty."""
        chosen = []
        for role in config.get("role", []):
            if role.get("liberty_only", False) and not liberty:
                continue
            rule = role.get("rule")
            if rule == "tristate":
                names = [c for c in self.cells if self.is_tristate(c)]
            elif rule == "smallest":
                pattern = re.compile(role["pattern"])
                candidates = [c for c in self.cells if pattern.fullmatch(c)]
                if not candidates:
                    raise KitError(f"role {role['name']}: no cell of the kit matches {role['pattern']}")
                names = [min(candidates, key=self._size)]
            elif rule == "named":
                names = [self.check_cell(c) for c in role["cells"]]
            else:
                raise KitError(f"role {role.get('name')}: unknown rule {rule!r}")
            if not names:
                raise KitError(f"role {role['name']}: no cell of the kit qualifies")
            chosen += [c for c in names if c not in chosen]
        return chosen

    def _size(self, name):
        devices = [i for i in self.subcircuits[self.check_cell(name)].instances if i.model in DEVICE_MODELS]
        missing = [i.name for i in devices if "w" not in i.parameters]
        if missing:
            raise KitError(f"{name}: {', '.join(missing)} give no w")
        width = sum(spice_number(i.parameters["w"]) for i in devices)
        return (len(devices), width, name)


def load_cells(path):
    return config.read(path)


def load_corners(path, names=None):
    return corners_of(config.read(path), path, names)


def corners_of(settings, path, names=None):
    """The corners of a checked corners.toml or timing.toml, in file order; only those in `names` when given."""
    models = Path(os.path.expandvars(settings["models"]))
    if "$" in str(models):
        raise KitError(f"{path}: models path {settings['models']} names an unset variable")
    corners = []
    for entry in settings["corner"]:
        libraries = tuple((str(models / file), section) for file, section in entry["libraries"])
        includes = tuple(str(models / file) for file in entry.get("includes", []))
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), libraries,
                              includes))
    known = [c.name for c in corners]
    repeated = sorted({n for n in known if known.count(n) > 1})
    if repeated:
        raise KitError(f"{path}: [[corner]] name {', '.join(repeated)} is given more than once")
    if names:
        unknown = [n for n in names if n not in known]
        if unknown:
            raise KitError(f"{path}: no corner named {', '.join(unknown)}")
        corners = [c for c in corners if c.name in names]
    return corners
