# Ubet

Ubet characterises the IHP SG13G2 kit for designers of I/O and memory macros that drive shared buses
through the kit's tri-state cells. It reads the cell list, subcircuits and Verilog models from the kit,
picks the cells in `config/cells.toml`, runs ngspice against the kit's models, and turns the runs into
views. The subcircuits are the kit's schematic netlists, which carry no layout parasitics, so every figure is that of
the pre-layout cell. Every number comes from our own runs; the kit's shipped Liberty is never a source of values.

Release 0.1 is the device page: the threshold voltage of the chosen cells' low-voltage PSP transistors by
six methods (SD, CC, LE, SRE, SDLM and gm/Id), at the five `cornerMOSlv` corners at 27 C, with the
process-control geometries of the SG13G2 Process Specification beside them.

Release 0.2 is the tt library: `ubet library --corner tt` writes Liberty at the timing corner tt (`mos_tt`,
1.2 V, 25 C) for the six tri-state drivers, the mux and the AND-OR-invert gate that feed them
(`sg13g2_mux2_1`, `sg13g2_a21oi_1`), and the smallest inverter, buffer and 2-input NAND, without which Yosys
cannot map logic. Arcs are combinational (with `when` and `sdf_cond` wherever a pin has more than one
sensitising state), three_state_enable and three_state_disable; every cell has pin capacitance,
`leakage_power` per input state and `internal_power` per arc, and the tri-state outputs carry their Z
capacitance with the driver off: for each edge, the charge from the starting rail to the header's delay threshold
over that part of the swing, the larger over the data levels, since a delay is read at that crossing (design review
T9); the full swing's figure stays beside it in the timing report. Disable delays follow one convention at every
timing corner, chosen by the disable convention study (`doc/disable_convention.md`). The header follows the
conventions of the kit's `sg13g2_stdcell_typ_1p20V_25C` Liberty; every table comes from our own runs on grids
refined until the interpolation between points holds.
The same cells are characterised at the slow and fast timing corners, ss (`mos_ss`, 1.08 V, 125 C) and ff
(`mos_ff`, 1.32 V, -40 C), after the headers of the kit's `sg13g2_stdcell_slow_1p08V_125C` and
`sg13g2_stdcell_fast_1p32V_m40C`: each corner runs its own time-step study and disable convention study, sizes its
pull resistor at its own supply, and has every view and check of tt under `build/lib/<corner>/`. One disable
convention serves tt, ss and ff, each candidate at four current margins of the pull resistor: the candidate that meets
our kit median bound at the most corners, then the one whose largest figure over the corners is least, as long as its
disable tables build and hold at their unseen points at every corner (design review U2).
A corner whose disable delays miss our kit median bound with that convention is left out of the release: its views
are taken away, the commands that would judge them say so, and it must stand in `signoff/pending`. In the
clean-clone CI run of commit 4d3f5df every corner meets it with the chosen convention, and tt, ss and ff are all in
the release.
A cell that misses one of our checks is left out of the library and must stand in `signoff/pending` with its
error. `ubet datasheet --corner tt` writes the datasheet under `build/datasheet/` (Markdown, PDF and plots): per cell
its pins, arcs, delay and slew against load, leakage and internal energy, and for the tri-state cells the disable
convention beside a second view of disable time (when the last conducting transistor of the output stage falls below
its threshold current), which is never written to Liberty. `doc/datasheet.md` is its committed copy.

Release 0.3 writes the files that integrators load next to the Liberty. `ubet library` also writes the OpenSTA
view `ubet_tt.sta.lib`, whose tri-state load indices are raised by each driver's own Z capacitance, because OpenSTA
counts that capacitance in the net's load while our tables are indexed by the external capacitor. Users time with
the OpenSTA view; signoff judges the library. It also writes one Verilog model per cell (gate primitives and a
specify block under `timescale 1ns/1fs`), whose delays are our lookup in the written Liberty at the point stated in
`config/timing.toml`. `ubet sdf` writes SDF 3.0 of a netlist mapped with the library: each IOPATH is our lookup at
its instance's input slew and external load, `COND` from `sdf_cond` on arcs with `when`, six delays on tri-state
paths, in ns with six decimals. The project's example is the bus of `tests/cases/bus/` (`bus.v`, two tri-state
drivers and the inverter that receives the bus, mapped by Yosys into `build/lib/tt/bus/bus_mapped.v`, in the
environment of `bus.toml`); OpenSTA reads its SDF back and Icarus plays it. A second bus, `tests/cases/mixed_bus/`,
has three drivers of unequal strength: an `sg13g2_ebufn_4` and an `sg13g2_einvn_4` hand the bus over, and an
`sg13g2_einvn_2` holds it while both are off, so in either direction of the handover a weaker driver is off. A third
bus, `tests/cases/weak_bus/`, puts the weakest driver beside the two largest: a mux feeds an `sg13g2_einvn_2`, and the
largest buffer and inverter of the library (`sg13g2_ebufn_8`, `sg13g2_einvn_8`) share the net, each with its own
enable, so that both can be off while the weak one drives; the bus carries 25 fF beyond the pins, and an
`sg13g2_buf_1` receives it. `lib/` holds a sample of the library (the full header and two cells) and the eleven
Verilog models, each with an `ifnone` path wherever its paths are conditional.
`ubet check paths` times every path of the three buses, to the bus and on through the receiver, with OpenSTA on the
OpenSTA view and with ngspice on the whole bus at transistor level, each bus mode with one driver on the net; the
worst error against the slowest ngspice run over the levels of the other inputs, the off drivers' data included, must
be within 10% on every path (see "For integrators" below).
`ubet sta-modes` writes that OpenSTA set-up for a user's netlist. What is not built yet is listed in
`signoff/pending`.

## Set-up

On a fresh machine, from the repository root:

    make
    make test

`make` creates `.venv`, installs the package, prints the device table at all five corners with
progress lines, and writes the device page, its PDF and one plot per method and corner under
`build/device/`. It then builds the libraries (`make library`) in three steps: `ubet study` at tt, ss and ff (the
time-step study and the disable convention study of each corner), `ubet convention`, which chooses the one disable
convention from the three studies, and then `ubet library` at each corner, tt first: `build/lib/tt/ubet_tt.lib`,
with the measured records and the timing report under `build/timing/tt/`, and the ss and ff libraries after it. Each
stage prints its run count and time. `make` maps the three buses and writes their SDF and OpenSTA mode files at each corner
(`build/lib/<corner>/<bus>/`), runs our checks on what each corner wrote (`make check`: Z
capacitance, disable arcs and power on fresh runs, Yosys mapping, the Verilog models (their text, and each model played in
Icarus), the OpenSTA view, the SDF of each bus read back by OpenSTA, the Icarus playback of the bus, and the timed
paths of the three buses) and
signoff on every configuration (`make signoff`: `devices`, `tristate` at tt, and `corners` at ss and ff); it fails
unless
every check passes and each signoff run ends in `SIGNOFF PASS`, or `SIGNOFF OPEN` with every miss on
`signoff/pending`. Last, it writes the datasheet of each corner (`make datasheet`). `make test` runs the tests. `make page` rewrites the committed `doc/device_page.md` from a
fresh run; after `make`, `make report` rewrites `doc/timing_report.md` and `doc/disable_convention.md` with
signoff's figures, every corner side by side and `doc/datasheet.md`, and `make sample` copies the sample of each
corner's library and the tt Verilog models to `lib/`. Each names the run that made it.
`bench/` times the library build against the ngspice solve time of the same points.

All named packages (numpy, scipy, matplotlib, liberty-parser, jinja2, pytest) are served by PyPI.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's `.spiceinit` and `PDK=ihp-sg13g2` |
| `$PDK_ROOT/ihp-sg13g2` | cells, models and the Process Specification |
| `signoff` | the project's sign-off: `signoff run signoff/devices.toml` and `signoff run signoff/tristate.toml` |
| Yosys | our mapping check of `tests/cases/bus/` with the written library |
| OpenSTA 3.1.0 (`sta`) | our checks of the OpenSTA view (`report_dcalc` on one driver), of the SDF (read back, and OpenSTA's own delay calculation beside it) and of the timed paths (`report_checks` per path, `sta/paths.tcl`); Tcl under `sta/`, and the bus mode files that `ubet sta-modes` writes from `src/ubet/templates/sta_mode.tcl.j2` |
| Icarus Verilog 13 (`iverilog -gspecify`, `vvp`) | our Verilog check compiles each model and plays it through every path and edge that its function can excite, on a bench it writes under `build/check/verilog/tt/`; the playback of the bus with our models and SDF (`tests/cases/bus/bus_tb.v`) |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
all that failed stands in `signoff/pending`.

## For integrators

Each tool reads its own file of the build (`build/lib/tt/`):

| file | tool | use |
|---|---|---|
| `ubet_tt.lib` | Yosys, signoff, characterisation | mapping (`read_liberty -lib`, `abc -liberty`); the library that signoff judges |
| `ubet_tt.sta.lib` | OpenSTA | static timing, with the set-up below |
| `verilog/<cell>.v` | Icarus 13 (`iverilog -gspecify`, `vvp`) | simulation with the specify delays at the stated point |
| `<top>.sdf` from `ubet sdf` | Icarus, OpenSTA | simulation with each instance's own delays (`$sdf_annotate` of a copy without `COND`); `read_sdf` in OpenSTA |
| `<bus>_<driver>.tcl` from `ubet sta-modes` | OpenSTA | the set-up of each bus mode, with one driver on the bus |

For OpenSTA, write the set-up of each bus mode of your mapped netlist and its environment (the TOML file described
under "SDF of your own netlist" below) and source each file in `sta`:

    ubet sta-modes --corner tt --netlist mapped.v --top TOP --environment TOP.toml --to DIR
    sta -exit DIR/bus_z_drive_chosen.tcl

One file is written per bus mode, named after the bus net and the driver that is on. Each file reads the OpenSTA
view, the netlist and the environment, and holds the mode's pins by case analysis. It takes every other driver off
the bus (`disconnect_pin`), since OpenSTA 3.1.0 otherwise gives the bus the greatest slew of all its drivers, an off
one included (design review T8), and puts its Z capacitance with the driver off on the net as load, the larger of the
loads that it presents over its data levels, so each timed path is a late (setup) figure, held to the slowest ngspice
run over those levels; at another data level the path can be faster, and the set-up is not meant for early (hold)
analysis. OpenSTA takes no rise or fall load on a net, so the procedure `ubet_path` in each file sets the bus load
for each path's edge; it also holds every other input by case analysis and disables the side arcs of the path's own
gates, since OpenSTA gives a pin the greatest slew over every arc into it. Each timed path of the mode is one call of
`ubet_path`, which prints `report_checks` for it; call it for further paths. This is the set-up that `ubet check paths`
gates on every bus, and a test runs OpenSTA on the files written for the project's bus and gets the check's own
arrivals. The bus net must be an output port of the top, as OpenSTA times a path to a port. The paths are found by
trying every level of every other input, which suits the netlist of a bus macro, not a whole chip. A bus whose drivers
are all off or all on together has no mode and is refused. Every set of drivers that some levels of the mode pins put
on the bus together is named in one line with those levels (`ubet: contention on bus_z: ...`); those levels have no
mode and are not timed, here or by `ubet check paths`. A driver that is never alone on its bus is refused in one
line that names it, and nothing is written. Asked for a corner that is left out of the release, `ubet sta-modes` and
`ubet sdf` write nothing and end with exit 1, naming its row in `signoff/pending`. For the project's buses, `make`
writes the files under `build/lib/<corner>/<bus>/modes/`. The timing report gives every path against ngspice and each set-up tried.

### SDF of your own netlist

Map the design with the written library (Yosys `read_liberty -lib`, `abc -liberty`, then `write_verilog -noattr`), state
its environment in a TOML file like `tests/cases/bus/bus.toml` (the input slew of each input port in ns, the wire
capacitance of each net in fF with `added_net_wire_ff` for the nets that mapping names `_0_`, `_1_` and so on, and the load
of each output port in fF), and run:

    ubet sdf --corner tt --netlist mapped.v --top TOP --environment TOP.toml --to TOP.sdf

The external load of a net is its wire, the rise or fall capacitance of its receivers and port loads by the edge, and
the Z capacitance of every other tri-state driver on it, never the driver's own. The input slew of a pin is the
greatest transition, per edge, over every arc and side state of the cells that drive its net. A negative value is
refused and the file is not written. Icarus 13 does not honour `COND`: for simulation, annotate a copy without `COND`
that keeps, for each instance, the entries of the side-input state you hold, as `ubet check icarus` does. OpenSTA reads
the file with `COND`.

## Layout

| path | holds |
|---|---|
| `src/ubet/` | the package: `config`, `kit`, `plan`, `decks`, `ngspice`, `devices/` and `timing/` (measure), `checks/` (judge), `views/` (write), `build` (the library build above them), `cli` |
| `src/ubet/templates/` | SPICE deck templates |
| `config/` | cell selection, device corners, timing corners, grid, bench and time-step candidates; every key is checked by `src/ubet/config.py` before a command runs, and a missing, unknown or mistyped key fails in one line naming the file, the table and the key |
| `sta/` | Tcl scripts for OpenSTA |
| `signoff/` | signoff configuration and the pending list |
| `tests/` | tests; `tests/cases/bus/` holds the bus, its environment and its Icarus testbench, `tests/cases/mixed_bus/` and `tests/cases/weak_bus/` the second and third bus and their environments; `tests/faults/` holds deliberate test-bug patches, and a test checks that each applies to the tree without fuzz |
| `doc/` | design review, the device page and the timing report (both generated) |
| `lib/` | the committed samples of the tt, ss and ff Liberty and the tt Verilog models, generated by `ubet library` and copied by `make sample` |
| `bench/` | the benchmark of the library build against the ngspice solve time |

`ubet device` writes its run folders under `build/runs/`, and one JSON table per corner, the page,
its PDF and the plots under `build/device/`. `ubet study --corner tt` runs the time-step study and the disable
convention study of one corner, every candidate on every tri-state cell, into `build/timing/<corner>/study.json` and
`disable_study.json`. `ubet convention` reads the study of every corner of `config/timing.toml`, fails if one is
missing, and writes the choice to `build/timing/convention.json` and the study's report to
`build/timing/disable_convention.md` (with `--docs doc`, also to `doc/`). `ubet library` reads the corner's study and
that choice and fails without them, or when the corner's study is not the one that the choice was made from; it writes
its run folders under `build/runs/<corner>/<cell>/`, its results under `build/timing/<corner>/` and the views under
`build/lib/<corner>/` (the Liberty, the OpenSTA view, the sample and `verilog/<cell>.v`); `ubet library --write-only`
rewrites the views from those results without new runs. Its last stage, the n-stack study, reruns the first, middle
and last slew of each written rising disable table with the rule's pull resistor, which must repeat the written
entries, and with the resistor sized on the n stack, into `build/timing/<corner>/n_stack.json`, from which the
reports take their figures; `ubet library --n-stack-only` (`make n-stack`) reruns that stage alone on the written
library. `ubet sdf --corner tt` maps each bus and writes
`build/lib/<corner>/<bus>/<bus>_mapped.v` and `<bus>.sdf` for each of the three buses, and `ubet sta-modes --corner tt`
writes their OpenSTA mode files under `build/lib/<corner>/<bus>/modes/`. `ubet check z-capacitance|disable|power
--corner tt` run our own checks on fresh runs, and `ubet check mapping|verilog|sta-view|sdf|icarus --corner tt` judge the written views
with Yosys, Icarus and OpenSTA. `ubet report --corner tt --signoff build/signoff/tristate/report.json` rewrites the timing
report with signoff's figures. `.ci/run` is the CI job.

## CI budget

`.ci/run` must end within 60 minutes on two cores. Its run on a clean clone of commit 4d3f5df, with `CI=true`, an
empty HOME, `taskset -c 0,1` and nothing else running on the machine, took 2615 s:

| part | seconds |
|---|---|
| install and `make test` (2982 tests) | 189 |
| device page | 29 |
| step and disable convention studies of tt, ss and ff | 98, 100, 95 |
| `ubet convention` (two candidates whose tables do not build at tt, then the chosen one at every corner) | 196 |
| library, SDF and mode files of tt, ss and ff | 321, 386, 489 |
| our checks of tt, ss and ff | 400 |
| signoff on devices, tristate and corners | 181 |
| datasheets of tt, ss and ff | 133 |

The arc tables are the largest stage (216, 266 and 375 s), then the capacitance stage (90, 91 and 77 s) and the
time-step study of `ubet study` (51 to 56 s). `ubet convention` builds a candidate's tables in groups of one cell per worker
and stops a candidate at its first group with a miss: `current-10pct-40x` took 76 s and `current-30pct-20x` 86 s
before their first refinement passed its limit. The capacitance stage had taken 429, 408 and 338 s in the CI run of
commit 5e2073a on the same host, with other work beside it; nearly all of that was the echo of every pin's level,
swing and AC magnitude at each of the 481 levels of each AC sweep, and the decks now echo the driven level and the
current per level, and the held pins once per sweep.
