<!-- Generated files: tests/cases/bus_views/generate.py wrote all but this README and itself. -->
# Fixed bus views

The views of the bus with its receiver, from the tt build of the library run of 2026-12-23 04:26 UTC (sources at
commit 0a18388 with release 0.3 part 2 uncommitted). The library, its OpenSTA view and the models are that run's; the
mapped bus and its SDF were written from them by `ubet sdf --corner tt` with the sources at commit 4183ee2 and the
receiver uncommitted. `python tests/cases/bus_views/generate.py build` copied them here so that the tests of the SDF
writer, the SDF check and the Icarus playback run without a build.

| file | what it is |
|---|---|
| `ubet_tt.lib`, `ubet_tt.sta.lib` | the library and its OpenSTA view, cut to the six cells of the mapped bus |
| `bus_mapped.v` | the bus and its receiver mapped by Yosys (`build/lib/tt/bus/bus_mapped.v`) |
| `bus.sdf` | its SDF from `ubet sdf --corner tt` |
| `verilog/` | the Verilog models of the six cells |
