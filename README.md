# Ubet

Ubet characterises the IHP SG13G2 kit for designers of I/O and memory macros that drive shared buses
through the kit's tri-state cells. It reads the cell list, subcircuits and Verilog models from the kit,
picks the cells in `config/cells.toml`, runs ngspice against the kit's models, and turns the runs into
views. Every number comes from our own runs; the kit's shipped Liberty is never a source of values.

Release 0.1 is the device page: the threshold voltage of the chosen cells' low-voltage PSP transistors by
six methods (SD, CC, LE, SRE, SDLM and gm/Id), at the five `cornerMOSlv` corners at 27 C, with the
process-control geometries of the SG13G2 Process Specification beside them.

Release 0.2 is under way: `ubet library --corner tt` writes Liberty for the six tri-state drivers at the
timing corner tt (`mos_tt`, 1.2 V, 25 C), with combinational, three_state_enable and three_state_disable
arcs, pin capacitance, Z capacitance with the driver off and `pg_pin` groups. Disable delays follow the
convention chosen by the study in `doc/disable_convention.md`. The header follows the conventions of the kit's
`sg13g2_stdcell_typ_1p20V_25C` Liberty; every table comes from our own runs on grids refined until the
interpolation between points holds. The gates that feed the drivers, power, Verilog specify blocks, SDF and the
datasheet follow; what is not built yet is listed in `signoff/pending`.

## Set-up

On a fresh machine, from the repository root:

    make
    make test

`make` creates `.venv`, installs the package, prints the device table at all five corners with
progress lines, and writes the device page, its PDF and one plot per method and corner under
`build/device/`. It then builds the tt library: `build/lib/tt/ubet_tt.lib`, with the measured records,
the time-step study and the timing report under `build/timing/tt/`. Each stage prints its run count and
time. `make test` runs the tests. `make page` and `make report` also rewrite the committed
`doc/device_page.md`, and `doc/timing_report.md` and `doc/disable_convention.md`, from a fresh run, which
each names.

All named packages (numpy, scipy, matplotlib, liberty-parser, jinja2, pytest) are served by PyPI.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's `.spiceinit` and `PDK=ihp-sg13g2` |
| `$PDK_ROOT/ihp-sg13g2` | cells, models and the Process Specification |
| `signoff` | the project's sign-off: `signoff run signoff/devices.toml` and `signoff run signoff/tristate.toml` |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
all that failed stands in `signoff/pending`.

## Layout

| path | holds |
|---|---|
| `src/ubet/` | the package: `kit`, `plan`, `decks`, `ngspice`, `devices/`, `timing/`, `checks/`, `views/`, `cli` |
| `src/ubet/templates/` | SPICE deck templates |
| `config/` | cell selection, device corners, timing corners, grid, bench and time-step candidates |
| `signoff/` | signoff configuration and the pending list |
| `tests/` | tests; `tests/faults/` holds deliberate test-bug patches |
| `doc/` | design review, the device page and the timing report (both generated) |

`ubet device` writes its run folders under `build/runs/`, and one JSON table per corner, the page,
its PDF and the plots under `build/device/`. `ubet library` writes its run folders under
`build/runs/<corner>/<cell>/`, its results under `build/timing/<corner>/` and the Liberty under
`build/lib/<corner>/`; `ubet library --write-only` rewrites the views from those results without new
runs. `ubet check z-capacitance --corner tt` and `ubet check disable --corner tt` run our own checks on
fresh runs (the latter against the written Liberty). `.ci/run` is the
CI job.
