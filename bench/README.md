# Library build against ngspice alone

This bench splits the time of the arc-table stage of the library build into ngspice solving and our own Python
(deck rendering, echo checks, waveform parsing and measurement, refinement, the job pool). It supports the stage
times that the design review asks for under R9.

## Design

1. The arc tables of a fixed sample of cells (default `sg13g2_inv_1`, `sg13g2_mux2_1`, `sg13g2_ebufn_2`) are built
   at the tt corner through the library's own code: `library.Build`, `library.groups_of`, `library.arc_job` and the
   pool of `ngspice.run_all`, with one worker and one ngspice thread. The wall time and the CPU time of the bench
   process (ngspice children excluded) are taken over the whole stage, and per job for the per-cell rows.
2. Every `deck.sp` that this build left is then run again, one at a time, by `ngspice -b deck.sp` in a copy of its
   run folder prepared by `ngspice.prepare` (the kit's `.spiceinit`, one thread). Only the `ngspice.execute` calls
   are timed.
3. The table gives runs and points, the two times, ngspice alone, our share (build wall less ngspice alone) and
   the build's seconds per point.

The counts come from the `refinement` records of the arc jobs. The bench fails (exit 1) with a message when a job
fails or misses its refinement, when the decks on disk are not exactly the decks that the records count, or when
the runs, points and Newton iterations of ngspice alone differ from the build's. Nothing is skipped.

The step study, pin capacitance, leakage, the disable stages, the records and the Liberty are not run. The time
step is not studied here: config/timing.toml names no chosen step, so the bench takes the step chosen by the last
library build (`chosen` in `build/timing/tt/study.json`) with the settings that config/timing.toml [study] gives
that name, and fails if the two differ. `--step NAME` takes any reference or candidate of [study] instead.

## Running

From the repository root, on one core:

```
.venv/bin/python bench/library_build.py [--cells NAME ...] [--folder /tmp/bench/NAME] [--step NAME]
```

The folder must be new or empty (default: a new folder under /tmp/bench). The build's run folders go under
`build/`, the copies under `alone/`; the waveforms of both are deleted once read. The bench prints the date, the
commit from `git describe --always --dirty`, the core count and the load average at its start and end.

## Results

Run of 2026-12-22 21:56 UTC, commit f53e6dc-dirty (uncommitted changes of the working tree), ngspice-45, 8 cores
(AMD EPYC), one worker, step trap-lte-50ps (method=trap trtol=0.15 chgtol=1e-16, 50 ps maximum step). The load
average was 1.9 at the start and 2.1 at the end, from other jobs on the machine. The run took 4.5 minutes.

| cells | runs | points | build wall s | build CPU s | ngspice alone s | ours s | ours % | s per point |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_1 | 7 | 724 | 6.6 | 1.5 | 5.2 | 1.3 | 20.3 | 0.0091 |
| sg13g2_mux2_1 | 28 | 1981 | 84.4 | 4.6 | 83.1 | 1.2 | 1.5 | 0.0426 |
| sg13g2_ebufn_2 | 14 | 1336 | 49.4 | 3.9 | 43.1 | 6.4 | 12.9 | 0.0370 |
| all 3 | 49 | 4041 | 140.4 | 10.0 | 131.4 | 8.9 | 6.4 | 0.0347 |

Both passes ran 2,523,939 Newton iterations. The ngspice children used 130.7 CPU-s in the build and 130.9 CPU-s
alone.

Our share is about 9 s of 140 s (6%); the bench process's own CPU time, 10.0 s, is within 1.1 s of it. Note that the
share is a difference of two wall times and carries their noise: per cell it moved by several seconds between
runs (`sg13g2_ebufn_2` read 6.4 s here and 12.8 s in an earlier run at a load average of 5.5, whose total share
was 19.3 s of 145.7 s). The build CPU column measures our Python directly; its total read 10.0 to 10.5 s in three
runs, so it is the steadier figure of our share. ngspice solving takes the rest of the time.
