# Ubet

Ubet characterises the IHP SG13G2 kit for designers of I/O and memory macros that drive shared buses
through the kit's tri-state cells. It reads the cell list, subcircuits and Verilog models from the kit,
picks the cells in `config/cells.toml`, runs ngspice against the kit's models, and turns the runs into
views. Every number comes from our own runs; the kit's shipped Liberty is never a source of values.

Release 0.1 is the device page: the threshold voltage of the chosen cells' low-voltage PSP transistors by
six methods (SD, CC, LE, SRE, SDLM and gm/Id), at the five `cornerMOSlv` corners at 27 C, with the
process-control geometries of the SG13G2 Process Specification beside them. Liberty, Verilog specify
blocks, SDF and a datasheet follow in releases 0.2 and 0.3; what is not built yet is listed in
`signoff/pending`.

## Set-up

On a fresh machine, from the repository root:

    make
    make test

`make` creates `.venv`, installs the package, prints the device table at all five corners with
progress lines, and writes the device page, its PDF and one plot per method and corner under
`build/device/`. `make test` runs the tests. `make page` also rewrites the committed
`doc/device_page.md` from a fresh run, which the page names.

All named packages (numpy, scipy, matplotlib, liberty-parser, jinja2, pytest) are served by PyPI.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's `.spiceinit` and `PDK=ihp-sg13g2` |
| `$PDK_ROOT/ihp-sg13g2` | cells, models and the Process Specification |
| `signoff` | the project's sign-off: `signoff run signoff/devices.toml` |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
all that failed stands in `signoff/pending`.

## Layout

| path | holds |
|---|---|
| `src/ubet/` | the package: `kit`, `plan`, `decks`, `ngspice`, `devices/`, `views/`, `cli` |
| `src/ubet/templates/` | SPICE deck templates |
| `config/` | cell selection and corners |
| `signoff/` | signoff configuration and the pending list |
| `tests/` | tests; `tests/faults/` holds deliberate test-bug patches |
| `doc/` | design review, the device page (generated) and short reports |

`ubet device` writes its run folders under `build/runs/`, and one JSON table per corner, the page,
its PDF and the plots under `build/device/`. `.ci/run` is the CI job.
