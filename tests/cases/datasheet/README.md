<!-- Test input: a made-up build folder of corner tt for tests/test_datasheet.py; no figure here was simulated. -->
# Datasheet test case

The files have the form of `build/timing/tt/` after a library build, trimmed to what the datasheet reads, plus
the second view of disable time in the form that the datasheet accepts.

| file | holds |
|---|---|
| `summary.json` | three written cells, one left out, the disable convention, the pull resistors, unseen-point and kit-median figures |
| `records/case_ebufn_2.json`, `records/case_einvn_2.json` | tri-state records in the form of `tests/cases/liberty/case_ebufn_2.json`, with enable, disable and data arcs |
| `records/case_mux2_1.json` | a logic record with two `when` arcs whose tables share exactly three slews |
| `capacitance.json`, `power.json` | the rows of the Z capacitance, leakage and energy checks |
| `disable_direct.json` | the pre-edge current ratios of the unseen-point runs of both tri-state cells, unequal within each stack |
| `second_view.json` | one gap per disable table point of both tri-state cells, and a check of two entries |
| `n_stack.json` | the n-stack study of both tri-state cells at three slews: delay changes +5.0 to +33.3%, transition changes +15.0 to +60.0%, each extreme in a different row, the rule runs equal to the written entries |

Table entries follow `d + a s + b l + c s l` with different `d` per arc and edge, so no two corners of a table
are equal; the disable tables do not change with load, as the library's do. The gaps are whole picoseconds,
5 to 16 (rise) and 8 to 19 (fall) for `case_ebufn_2`, -3 to 8 and 0 to 11 for `case_einvn_2`, shuffled over
the table points.
