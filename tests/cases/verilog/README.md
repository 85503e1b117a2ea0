<!-- Test input for tests/test_verilog.py; no figure here was simulated. -->
# Verilog check case

| file | holds |
|---|---|
| `cells.lib` | a Liberty of two made-up cells, `case_ebufn_2` and `case_mux2_1`, written by our Liberty writer from the records that `tests/test_verilog.py` makes; rewrite it with `.venv/bin/python tests/test_verilog.py`, and a test fails while it differs from the writer's text |
| `ebufn_bench.v` | an Icarus bench that drives the written `case_ebufn_2` model through A and TE_B edges and prints every edge and every change of Z in fs |

Every table entry differs from the other three corners of its grid cell.
