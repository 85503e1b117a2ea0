<!-- Generated files: tests/cases/bus_views/generate.py wrote all but this README and itself. -->
# Fixed bus views

The views of the bus with its receiver, from the tt build of the CI run of commit 5e2073a on a clean clone (the
`make` of `.ci/run`, library run of 2026-12-23 20:34 UTC). The library, its OpenSTA view and the Verilog models are
that run's `ubet library --corner tt`; the mapped bus and its SDF are that run's `ubet sdf --corner tt`. Its
`build/lib/tt` was copied after the run ended, and `python tests/cases/bus_views/generate.py` on the copy wrote every
file here but this README and the generator, so that the tests of the SDF writer, the SDF check, the Icarus playback,
the timed paths and the bus modes run without a build. Against the views of the run before, only the named run differs,
and the models of `sg13g2_a21oi_1` and `sg13g2_mux2_1` carry an `ifnone` path beside their conditional ones; every
table, delay and SDF value is the same.

| file | what it is |
|---|---|
| `ubet_tt.lib`, `ubet_tt.sta.lib` | the library and its OpenSTA view, cut to the six cells of the mapped bus |
| `bus_mapped.v` | the bus and its receiver mapped by Yosys (`build/lib/tt/bus/bus_mapped.v`) |
| `bus.sdf` | its SDF from `ubet sdf --corner tt` |
| `verilog/` | the Verilog models of the six cells |
