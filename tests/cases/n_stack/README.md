<!-- Test input: a made-up record of the n-stack study for tests/test_timing_report.py; no figure here was simulated. -->
# n-stack study test case

`n_stack.json` has the form of `build/timing/<corner>/n_stack.json` after the n-stack study stage of `ubet library`:
one tri-state cell, `nokit_ebufn_2` at corner tt, at three slews, run with the rule's pull resistor and with the
resistor sized on the n stack (2 runs, step `cheap`, run `run of a test`).

| slew ns | rule delay ns | n-stack delay ns | change | rule transition ns | n-stack transition ns | change |
|---|---|---|---|---|---|---|
| 0.0186 | 0.08 | 0.1 | +25% | 0.04 | 0.058 | +45% |
| 0.3294 | 0.1250003 | 0.16250039 | +30% | 0.05 | 0.06 | +20% |
| 2.5074 | 0.25 | 0.2625 | +5% | 0.0799996 | 0.12799936 | +60% |

So the delays move by +5.0 to +30.0% and the transitions by +20.0 to +60.0%, with no extreme in the first row and
the least and largest of each figure in different rows. The written entries are the rule's figures rounded to 1 fs:
the rule delay at 0.3294 ns lies 0.3 fs over its entry and the rule transition at 2.5074 ns 0.4 fs under its entry,
the largest difference, under the record's 1 fs bound.
