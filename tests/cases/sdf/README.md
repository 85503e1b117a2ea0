<!-- Test input: the output of real OpenSTA runs, for tests/test_sdf_check.py. -->
# SDF check cases

Each `.txt` file is what OpenSTA 3.1.0 (`sta -no_init -no_splash -exit`) printed when it ran the script of our SDF
check (`sta/sdf.tcl`) on the fixed bus views of `tests/cases/bus_views` in the environment of
`tests/cases/bus/bus.toml`. The files were captured on the views of the bus with its receiver that
`tests/cases/bus_views` now holds (tt library run of 2026-12-23 04:26 UTC). The same capture, repeated on the views
before the receiver, reproduced the earlier files byte for byte. In `unknown_instance.txt` the path of the SDF in the
warning was cut to the file's name. The tests change copies of the files in memory, and they make their SDF variants
in memory from the fixed bus SDF.

| file | SDF read | what it shows |
|---|---|---|
| `bus.txt` | the fixed bus SDF | 23 of 23 cell arcs annotated; OpenSTA's own max delays equal every written value |
| `missing_iopath.txt` | the fixed bus SDF without `(IOPATH A2 Y ...)` of `_1_` | 22 of 23 annotated; `_1_/A2 -> _1_/Y` listed as unannotated |
| `unknown_instance.txt` | the fixed bus SDF with one more CELL, of an instance `nokit` that the bus lacks | `Warning 195: ... instance nokit not found.` |
