"""Copies the bus views of a tt build here as fixed test inputs, the library and its OpenSTA view cut to the bus's
cells."""

import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = re.compile(r"^  cell \((\w+)\) \{", re.M)
INSTANCE = re.compile(r"^  (sg13g2_\w+) \w+ \(", re.M)


def cut(text, cells):
    """The library text with only the named cell groups, the header and the closing brace unchanged."""
    starts = [(match.start(), match.group(1)) for match in CELL.finditer(text)]
    if not starts:
        raise SystemExit("no cell group found")
    end = text.rstrip().rfind("}")
    kept = [text[:starts[0][0]]]
    for (start, name), (following, _) in zip(starts, starts[1:] + [(end, None)]):
        if name in cells:
            kept.append(text[start:following])
    missing = sorted(set(cells) - {name for _, name in starts})
    if missing:
        raise SystemExit(f"cells missing from the library: {', '.join(missing)}")
    return "".join(kept) + text[end:]


def main(build):
    lib = Path(build) / "lib" / "tt"
    netlist = (lib / "bus" / "bus_mapped.v").read_text()
    cells = sorted(set(INSTANCE.findall(netlist)))
    note = f"/* Cut to the cells of the bus ({', '.join(cells)}) by tests/cases/bus_views/generate.py */\n"
    for name in ("ubet_tt.lib", "ubet_tt.sta.lib"):
        (HERE / name).write_text(note + cut((lib / name).read_text(), cells))
    shutil.copyfile(lib / "bus" / "bus_mapped.v", HERE / "bus_mapped.v")
    shutil.copyfile(lib / "bus" / "bus.sdf", HERE / "bus.sdf")
    models = HERE / "verilog"
    if models.is_dir():
        shutil.rmtree(models)
    models.mkdir()
    for cell in cells:
        shutil.copyfile(lib / "verilog" / f"{cell}.v", models / f"{cell}.v")
    print(f"wrote the bus views of {', '.join(cells)} to {HERE}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
