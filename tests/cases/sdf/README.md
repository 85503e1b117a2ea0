<!-- Test input: the output of real OpenSTA runs, for tests/test_sdf_check.py. -->
# SDF check cases

Each `.txt` file is what OpenSTA 3.1.0 (`sta -no_init -no_splash -exit`) printed when it ran the script of our SDF
check (`sta/sdf.tcl`) on the fixed bus views of `tests/cases/bus_views` in the environment of
`tests/cases/bus/bus.toml`. The files were first captured on the views of the tt library run of 2026-12-23 03:55 UTC
and captured again, equal, on the views of the run of 04:26 UTC that `tests/cases/bus_views` now holds. In
`unknown_instance.txt` the path of the SDF in the warning was cut to the file's name. The tests change copies of
the files in memory, and they make their SDF variants in memory from the fixed bus SDF.

| file | SDF read | what it shows |
|---|---|---|
| `bus.txt` | the fixed bus SDF | 22 of 22 cell arcs annotated; OpenSTA's own max delays equal every written value |
| `missing_iopath.txt` | the fixed bus SDF without `(IOPATH A2 Y ...)` of `_1_` | 21 of 22 annotated; `_1_/A2 -> _1_/Y` listed as unannotated |
| `unknown_instance.txt` | the fixed bus SDF with one more CELL, of an instance `nokit` that the bus lacks | `Warning 195: ... instance nokit not found.` |
