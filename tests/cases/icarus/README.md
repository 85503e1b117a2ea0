<!-- Test input: the output of real Icarus runs, for tests/test_icarus.py. -->
# Icarus playback cases

Each `.txt` file is what `vvp -n` (Icarus Verilog 13.0) printed for `tests/cases/bus/bus_tb.v`, compiled with
`iverilog -gspecify -Wall` with the fixed bus views of `tests/cases/bus_views` (the mapped bus with a timescale line
and the Verilog models). The files were captured on the views of the bus with its receiver that
`tests/cases/bus_views` now holds (tt library run of 2026-12-23 04:26 UTC). The same capture, repeated on the views
before the receiver, reproduced the earlier files byte for byte. The tests change copies of them in memory.

| file | run | what it shows |
|---|---|---|
| `list.txt` | `+list` | the 18 phases, their held inputs and moved input |
| `phase_1.txt`, `phase_9.txt`, `phase_13.txt`, `phase_16.txt`, `phase_17.txt` | `-sdf-warn +phase=N` on the variant without COND that `ubet check icarus` wrote for that phase | a0 through the mux, c through the a21oi, enable to Z and back with the receiver at x while the bus floats, and two handovers by turn; in `phase_17.txt` the bus floats for less than the receiver's delay and the receiver's 1 comes out at the time of its x |
| `phase_1_cond.txt` | `-sdf-warn +phase=1` on the fixed bus SDF, with COND | Icarus's `SDF WARNING: ... COND not supported.` for each COND IOPATH, and the mux's specify default playing; the absolute path of the SDF was cut to `tests/cases/bus_views/bus.sdf` |
