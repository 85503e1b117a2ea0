Design review
=============

The plan of Ubet was reviewed twice before release 0.1. The first review simulated each finding
(R1 to R11); the second read the plan and the SG13G2 Process Specification and simulated nothing
(cases S1 to S3). A third review read the release 0.3 plan after release 0.2 had landed and ran each
case on the written library (T1 to T6); four corrections followed release 0.3 (T7 to T10). A fourth
review read the plan's later releases after release 0.3 and the ss corner had landed (U1 to U5); U2,
the disable convention at every timing corner, stands below, and the other rows belong to the pad
drivers, which are not built yet. Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. A row for a later release names that release and stands on
``signoff/pending`` until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice's default ``print`` keeps six significant digits for negative values and seven for
       positive ones; divided by the 1 mV step squared, six-digit rounding moves SD by 30.0 mV on
       nMOS 5.92/0.13 um and SDLM by 33.8 mV on pMOS 8.96/0.13 um (the R1 test's own run). While building the runner a
       second case of the same kind was found: ``alter vdn dc = $&drain`` passes the drain voltage
       through a six-digit string, so phi_t/2 reached ngspice as 0.0129261 V; the echo check caught it.
     - high
     - Sweeps come back through ``wrdata`` with ``numdgt`` 12 (13 significant digits) and the swept
       value is altered from a vector, not a string. Synthetic curves are rounded to the parser's
       digits before the 5 mV test.
     - ``tests/test_ngspice.py::test_full_precision_keeps_sd_and_sdlm_within_1_mv``;
       ``tests/test_synthetic.py``
   * - R2
     - A disable bench with only a capacitor on Z has no crossing for the second view of disable time.
     - high
     - Every disable bench carries a pull resistor to the rail opposite the driven level, sized per
       cell so that each transistor of the conducting output stage carries twice ten times its
       threshold current (W/L x 1e-7 A); a point that starts below ten times fails, and a bench
       without a resistor is refused. The least ratio in the runs of ``ubet library`` was 19.0.
     - ``tests/test_disable.py`` (a point per edge of each tri-state cell, and the refusals);
       ``doc/timing_report.md``, section "Disable arcs"
   * - R3
     - OpenSTA adds the driver's own Z capacitance to the net and overstates a tri-state driver's
       delay by 20-29%.
     - high
     - Release 0.2 and 0.3; the fix was revised by the second review, case S1 below. Release 0.2
       indexes every table by the external capacitor on Z, as signoff simulates a point.
     - ``tran_arc.sp.j2`` puts the index value on Z as ``cload``, judged by signoff ``arcs`` in
       ``signoff/tristate.toml``; release 0.3 for the rest, pending rows ``ubet:sdf:bus`` and
       ``ubet:paths:timed``
   * - R4
     - A 1 fF bound between one AC integral and both ramp figures fails on correct ``_8`` cells.
     - medium
     - Bound of 1.5 fF in ``config/timing.toml``, justified in ``doc/timing_report.md`` from the
       runs of all six cells (largest difference 0.99 fF, smallest AC figure 4.69 fF); the
       comparison was revised by the second review, case S3 below.
     - ``ubet check z-capacitance``; ``tests/test_z_capacitance_check.py``; the ``[[fault]]``
       ``z_capacitance_driver_on`` of ``signoff/tristate.toml``
   * - R5
     - Swapping only the ``timing_type`` labels fails signoff's ``liberty`` check, not ``arcs``.
     - medium
     - The planted fault exchanges the tables and keeps labels and senses.
     - The ``[[fault]]`` entries ``enable_disable_swapped_arcs`` (signoff ``arcs`` on
       ``sg13g2_ebufn_2/tt/delay/TE_B-Z~neg/rise``) and ``enable_disable_swapped_check`` (``ubet
       check disable``) of ``signoff/tristate.toml``
   * - R6
     - A device bench that reads only ``$SIGNOFF_HEADER`` is refused by signoff.
     - medium
     - One bench per chosen cell with ``cell = NAME``, device sizes read from ``$SIGNOFF_NETLIST``;
       decks under signoff write no ``.temp`` or ``.lib``.
     - ``signoff run signoff/devices.toml`` in ``.ci/run``
   * - R7
     - The specification's rows fail at the process corners on correct extractions.
     - medium
     - Rows hold the window at tt only, with the reason; the other corners are stretch rows.
       pMOS figures carry the specification's sign.
     - The ``[[spec]]`` rows of ``signoff/devices.toml``;
       ``tests/test_measure.py::test_pmos_threshold_carries_the_specification_sign``;
       ``tests/test_process_control.py::test_specification_signs``
   * - R8
     - Yosys cannot map logic with the eight chosen cells and ``sg13g2_inv_1`` alone.
     - medium
     - Release 0.2 adds the smallest inverter, buffer and 2-input NAND (``config/cells.toml``, role
       ``mapping``); the bus instantiates its drivers.
     - ``ubet check mapping`` (run by ``make check``): Yosys maps ``tests/cases/bus/bus.v`` with the
       written library, every cell from it; ``tests/test_mapping.py``, where the library without
       ``sg13g2_nand2_1`` fails (ABC status 6); the ``nand_left_out`` fault of
       ``signoff/tristate.toml``
   * - R9
     - The transient count was underestimated; CI could pass 60 minutes on two cores.
     - medium
     - Release 0.2: stages print run counts and times. The fixed 2 ps step was replaced by a
       time-step study against a 0.25 ps reference: the cheapest setting within 0.5 ps and 0.5%
       (``trap-lte-50ps``, 15,480 Newton iterations on the study points against 223,164 at 2 ps) is
       used. Release 0.1 prints runs done of total and ``.ci/run`` prints its time.
     - The stage lines of ``ubet library`` and the stage table of ``doc/timing_report.md``; the
       time-step table there; ``bench/library_build.py`` and ``bench/README.md`` (ngspice against our
       own share of the build); the CI time on two cores, printed by ``.ci/run``
   * - R10
     - gm/Id peaks at the first sample on the 10 x 10 um devices; sweeping lower alone puts the
       peak on the leakage floor at 73 V^-1.
     - medium
     - Sweep from -0.3 V; a maximum needs two samples each side, Id above ten times the floor and
       gm/Id under 1/phi_t, otherwise it is an error.
     - ``tests/test_vth.py::test_gmid_peak_at_the_first_sample_is_refused``,
       ``test_gmid_floor_dominated_maximum_is_refused``, ``test_gmid_ceiling_just_above_raises``,
       ``test_refine_peak_refuses_one_sample_on_a_side``
   * - R11
     - A wrong ``alter`` form prints an error on stderr while ngspice goes on with the old value and
       exits 0.
     - medium
     - The runner reads stdout and stderr and fails a run on any line with ``error``; echoed
       values are compared with the plan, the PWL vectors of ``tran_arc.sp.j2`` included.
     - ``tests/test_ngspice.py::test_wrong_alter_fails_the_run_although_ngspice_exits_0``;
       ``tests/test_arcs.py`` (a wrong ``alter`` in a rendered arc deck)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The timed-path check reads an SDF that replaces every cell delay, so OpenSTA's own lookup of
       our Liberty, which a user gets, is never judged; by the plan's figure it is 20-29% long on a
       two-driver bus of ``sg13g2_ebufn_2``.
     - high
     - Release 0.3: OpenSTA is judged on the Liberty alone, without SDF, on a view whose tri-state
       load indices are raised by each cell's own Z capacitance.
     - ``ubet check paths`` in ``make check`` (``ubet.checks.paths``): OpenSTA on the OpenSTA view,
       without SDF, within 10% of ngspice runs of the whole bus on every timed path, to ``bus_z`` and
       through the receiver; OpenSTA on the library view is reported beside it (the timing report's
       "Timed paths"). ``tests/test_paths.py`` (an error just past 10% fails, at the bus and at the
       receiver's port)
   * - S2
     - CI falls back to a sample of cells when it grows past its budget, while ``make`` writes the
       whole library unchecked, so a cell that misses an unseen point can be released.
     - high
     - Release 0.2: ``make`` runs signoff and every accuracy check on the whole library it builds
       and writes only the cells and corners that passed, listing the others with their errors.
     - ``make`` runs ``make check`` (Z capacitance, disable arcs, power, mapping) and ``make signoff``
       on the whole library, and CI runs ``make``; ``ubet library`` leaves out a cell that misses one of
       our checks, or that ``signoff/pending`` lists as absent, and fails unless the cell is listed;
       ``tests/test_library.py`` (a cell with a planted Z capacitance miss is left out and must be
       listed)
   * - S3
     - A driver left on adds a charge of one sign to the rising ramp and the other to the falling
       one, so the mean of rise and fall, and the AC integral, both stay near the true C.
     - high
     - Rise and fall are each compared with the AC integral at each A level before any mean or
       maximum; the bound must stay under half the smallest AC figure, or the check fails.
     - ``tests/test_z_capacitance_check.py``; the ``[[fault]]`` ``z_capacitance_driver_on`` of
       ``signoff/tristate.toml`` (every row misses by more than 150 fF)

Third review: release 0.3
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Icarus 13 does not honour SDF ``COND``: a COND IOPATH is refused or dropped and the specify
       default plays, with no message unless warnings are on. The mux and a21oi B1 arcs all carry
       ``when``.
     - high
     - The Icarus playback annotates an SDF without ``COND``, one file per side-input state that
       its stimulus holds; OpenSTA reads the file with ``COND``.
     - ``ubet check icarus`` in ``make check`` (``ubet.checks.icarus``): each phase of
       ``tests/cases/bus/bus_tb.v`` plays an SDF variant without ``COND`` for its held state, Icarus
       runs with ``-sdf-warn`` and any SDF message fails; every COND IOPATH of the bus is played.
       ``tests/test_icarus.py::test_sdf_message_fails`` and
       ``test_default_delay_of_a_dropped_cond_is_a_miss`` (the mux's specify default, 7458 fs late)
   * - T2
     - A disable delay is a 10% move at a fixed load, while the bus carries its own load:
       ``sg13g2_ebufn_2`` gives 95.6 ps at the table's 2 fF and 128.6 ps at 10 fF.
     - high
     - A disable path is timed in two parts: the bus run to the TE_B pin, then the disable bench at
       that slew with the convention's fixed load.
     - ``ubet check paths``: the reference of a disable path is the bus run to the TE_B pin plus the
       disable bench at that pin's slew with the convention's fixed load
       (``ubet.timing.path_reference.measure``)
   * - T3
     - Icarus rounds each delay to its time precision before it sums a path: 69.862 + 82.593 ps
       plays as 70 + 83 ps at a 1 ps precision.
     - medium
     - The Verilog models are written under ``timescale 1ns/1fs`` with delays in ns to six
       decimals; the SDF will carry six decimals too.
     - Verilog: ``tests/test_verilog.py::test_icarus_plays_the_written_ebufn_delays_at_1_fs`` and
       ``test_a_picosecond_timescale_fails``; ``ubet check verilog`` in ``make check``, whose playback
       plays every model in Icarus and holds each played delay at the lookup to 1 fs
       (``test_a_delay_one_fs_off_fails_the_playback``). SDF: the
       SDF is read in ``TIMESCALE 1ns`` with six decimals, and ``ubet check icarus`` holds each bus
       event at the sum of its written IOPATHs to 1 fs
       (``tests/test_icarus.py::test_event_one_fs_late_fails``)
   * - T4
     - OpenSTA takes the greatest slew over all arcs into a pin; with the smaller of the two mux A0
       states the SDF's ``sg13g2_ebufn_2`` A to Z rise is 1.6 ps from OpenSTA's.
     - medium
     - The SDF's input slew of a pin, per edge, is the greatest transition over every arc and side
       state of its driving cell.
     - The second computation of ``ubet check sdf`` in ``make check``: OpenSTA's own delay of each
       IOPATH on the OpenSTA view within 0.5 ps of the SDF.
       ``tests/test_sdf_writer.py::test_the_slew_of_a_net_is_the_greatest_transition_in_either_order``;
       ``tests/test_sdf_check.py::test_disable_transitions_merge_into_a_receivers_slew`` (row B13).
       ``ubet check paths`` times the paths with OpenSTA's own slews and reports, per set-up, its slew at
       the receiver against the ngspice slew of the bus
   * - T5
     - Paths from ``turn`` hand the bus from one driver to the other through contention, which no
       arc describes.
     - medium
     - Such paths are timed to each driver's TE_B pin and its enable or disable arc; the handover
       is reported and not gated.
     - ``ubet check paths``: a path from ``turn`` is timed to each driver's TE_B pin, then through the
       disable bench or an enable run of the bus driven from that pin; the handover (both TE_B
       crossings, the time both are on, the bus crossing or its greatest move) is in the timing
       report and not gated. ``tests/test_paths.py::test_a_handover_by_hand``
   * - T6
     - Enable rise tables turn negative at slow TE_B slews; Icarus plays a negative path delay as
       0 with no message, and OpenSTA accepts it.
     - low
     - The Verilog writer refuses a negative delay at the stated point: the cell's model is not
       written and the path is listed as a miss, which ``ubet library`` fails on unless
       ``signoff/pending`` lists ``ubet:verilog:CELL``. The SDF writer refuses it too: the file is
       not written and each negative value is listed.
     - Verilog: ``tests/test_verilog.py::test_a_negative_delay_at_the_point_is_a_miss``,
       ``test_a_negative_written_delay_fails``; ``tests/test_library.py::test_verilog_misses_must_be_listed``.
       SDF: ``tests/test_sdf_writer.py::test_a_negative_value_is_refused_and_listed``

Corrections after release 0.3
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T7
     - The plan let the paths through the receiver take a wider bound of up to 20% with a measured
       reason. That eases the 10% gate for the very paths where OpenSTA is furthest off: on a probe
       bus with an enabled ``sg13g2_ebufn_4`` and an off ``sg13g2_einvn_2``, OpenSTA 3.1.0 gave the
       receiver the off driver's slew and the enable path through the receiver was 16.2% slow.
     - high
     - One 10% bound for every path, to the bus and through the receiver; each set-up tried is
       measured on every path, and the design is never changed to make a path agree.
     - ``ubet check paths`` in ``make check`` (``[paths] bound_pct`` on every path of every bus,
       ``ubet.checks.paths.judge``); ``tests/test_paths.py::test_an_error_just_past_the_bound_fails_and_one_just_inside_passes``
       at the bus and at the receiver
   * - T8
     - The check's set-up (every other input by case analysis, the side arcs of the path's gates
       disabled) meets 10% on the project's bus, whose two drivers are both drive 2. Where an off
       driver is weaker than the one that is on, OpenSTA gives the bus and the receiver the off
       driver's slew. On ``tests/cases/mixed_bus/`` that set-up gave the receiver paths +21.14% at tt
       and +23.55% at ss, with the receiver's slew 134.6% and 124.8% above the bus's (path check
       runs of 2026-12-23 14:34 and 14:37 UTC).
     - high
     - A bus mode is timed with one driver on the net: every other driver is taken off the bus
       (``disconnect_pin``) and its Z capacitance with the driver off, for the path's edge, is put on
       the net as load. The design and its loads are unchanged. The check gates this set-up on every
       bus: +5.59% through the receiver at tt and +5.83% at ss on ``mixed_bus``. ``ubet sta-modes``
       writes the same set-up for a user's netlist, one Tcl file per bus mode.
     - ``ubet check paths`` on ``tests/cases/bus/``, ``tests/cases/mixed_bus/`` and
       ``tests/cases/weak_bus/`` at every corner of the release, with the set-up table of all three in
       the timing report;
       ``tests/test_sta_modes.py::test_opensta_on_the_written_tcl_of_the_project_bus_gives_the_checks_own_arrivals``,
       ``test_a_net_with_two_off_drivers_gets_both_capacitances_by_edge``,
       ``test_a_bus_whose_drivers_are_all_off_or_all_on_is_refused_in_one_line``
   * - T9
     - A bus whose enabled driver is the weakest on the net: ``tests/cases/weak_bus/``, an
       ``sg13g2_einvn_2`` on, an ``sg13g2_ebufn_8`` and an ``sg13g2_einvn_8`` off, 25 fF beyond the
       pins, an ``sg13g2_buf_1`` receiver. On the library of the CI run of commit 5e2073a, where the
       Z capacitance was the charge of a full swing over VDD, the enable path from ``enable_b``
       falling to the bus falling read -12.54% at tt and -12.11% at ss, 221.19 against 252.90 ps at
       tt. When an off driver's data input holds the transistor next to Z on, the node behind it
       follows Z through the first half of the swing and stops a threshold from the rail, so it loads
       the 50% crossing more than the full swing shows: ``sg13g2_ebufn_8`` at A=1 falling draws
       24.60 fF from the rail to 50%, against 19.19 fF over the full swing.
     - high
     - The Z capacitance of each edge is the charge from the starting rail to the header's delay
       threshold over that part of the swing, at each data level, the larger written; the full
       swing's figure stays beside it in the timing report. The second computation is the AC
       integral over the same part of the swing at the written level, within the 1.5 fF bound. At
       the other level the transistor next to Z is off when the edge starts and the node behind it
       lags the 1 ns ramp, so that row lies under the AC integral, by up to 3.97 fF at tt and 5.46 fF
       at ss (``sg13g2_ebufn_8`` A=1 rise, capacitance stage of the CI run of commit 8bb6d8e); it is
       reported and not gated. The path check's second computation takes the slowest run of its data
       path, where the off drivers sit at their written levels: at the first run, with the
       ``sg13g2_ebufn_8`` at the lower level, it read +6.62% on ``weak_bus`` at tt, and the change
       was made after that miss was seen. With both changes the same enable path reads -3.72% at tt
       (path check runs of 2026-12-23 21:52 and 21:55 UTC on the tt library of that CI run).
     - ``ubet check paths`` on ``tests/cases/weak_bus/`` at every corner of the release;
       ``ubet check z-capacitance``;
       ``tests/test_capacitance.py::test_charge_to_the_threshold_is_that_of_the_first_half_alone``,
       ``test_ac_integral_to_the_threshold_is_that_of_its_half``,
       ``tests/test_z_capacitance_check.py::test_only_the_level_of_the_larger_figure_is_gated``,
       ``test_driver_on_patch_applies_and_fails_the_check``,
       ``tests/test_paths.py::test_the_second_computation_takes_the_slowest_run_of_the_first_chain``
   * - T10
     - ``ubet sta-modes`` and the path check dropped every level of the mode pins at which two
       drivers are on, without a word: a netlist whose two drivers share one enable got the third
       driver's mode file alone, with exit 0. Asked for a corner left out of the release,
       ``ubet sta-modes`` wrote nothing and also exited 0.
     - medium
     - Every set of drivers on together is named in one line with its levels, which are not timed;
       a driver that is never alone on its bus is refused in one line that names it, and nothing is
       written. ``ubet sdf`` and ``ubet sta-modes`` end with exit 1 for a corner left out of the
       release, naming its row in ``signoff/pending``; ``make`` asks for the buses of a corner only
       where its library was written.
     - ``tests/test_sta_modes.py::test_a_driver_never_alone_is_refused_in_one_line_after_its_contention``
       (a shared enable, and a driver whose on levels lie inside another's),
       ``test_contention_at_some_levels_is_said_and_every_mode_written``,
       ``test_a_decoded_one_hot_bus_says_no_contention``,
       ``test_a_user_who_asks_for_a_corner_left_out_gets_a_failure_naming_its_pending_row``,
       ``test_the_build_asks_for_the_buses_of_a_corner_only_where_its_library_was_written``;
       ``tests/test_paths.py::test_contention_on_a_bus_is_named_and_not_timed``

Fourth review: corners
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U2
     - No candidate disable convention met 25% at every corner. In the studies that the design
       review quotes, a 10% move at the fixed load gave tt 15.2%, ss 17.1% and ff 28.5%, and the
       current falling to 50% gave 21.6%, 29.2% and 13.8%; the plan quoted the second at tt and
       ff only. The study's median at ff (28.5%) and the written ff library's (37.0%, ``ubet
       library --corner ff`` of 2026-12-23 07:24 UTC) also differed, because they covered
       different entries.
     - high
     - One figure: a candidate's figure at a corner is the median error over exactly the entries
       that the kit-median check compares, the kit's own disable index points of that corner,
       where our delay is read by bilinear interpolation and a kit load past our load index at
       the nearest end of ours. ``ubet study`` runs every candidate at tt, ss and ff: the output
       moving 5%, 10% and 20% of VDD at a fixed load (and 10% at the table load), and the output
       stage's current falling to 70%, 50%, 30% and 10%, each at the current margins 2, 2.5, 3
       and 4 of the pull resistor (20, 25, 30 and 40 times the threshold current), 32 candidates.
       ``ubet convention`` takes the candidate that meets 25% at the most corners, then the one
       whose largest per-corner figure is least, as long as its disable tables build and hold at
       their unseen points at every corner. In the clean-clone CI run of commit 4d3f5df the two
       candidates ahead, ``current-10pct-40x`` (largest 18.7%) and ``current-30pct-20x`` (19.8%),
       did not build at tt: the current's fall time bends in slew past the refinement limit of 32
       slews. ``output-10pct-fixed-load-25x`` was chosen, 11.5% at tt, 21.9% at ss and 21.1% at
       ff in the study, and the written libraries gave the same figures to 0.001%. In the local
       build of commit 0ed83be its ss tables had missed unseen points at 0.05 ns (-6.3% delay,
       +9.2% transition, ``sg13g2_ebufn_2`` fall), where the delay bends off the centre of the
       first slew interval; the disable tables are now probed at the slew quarters as well, which
       was changed after that miss was seen. No bound is widened, and a corner that misses 25%
       with the chosen convention stays out of the release, listed with its figure.
     - The Disable convention study (sections "Candidates", "Per cell" and "Bench"), written by
       ``ubet convention`` from ``ubet study`` at each corner; ``tests/test_convention.py`` (the
       choice with unequal figures in both orders, more corners against a smaller largest figure,
       a tie, a candidate missing at one corner, a stack ratio just under 10, and the candidates
       passed over for their tables); ``tests/test_convention_runs.py`` (at tt the study and the
       kit-median check give one median for ``output-10pct-fixed-load-25x``); the kit-median check
       of each corner's library build, which the timing report's "Corners" table sets beside the
       study's figure

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ngspice evaluates the OSDI models on two OpenMP threads unless ``num_threads`` is set, and
       ignores ``OMP_NUM_THREADS``. With eight runs in parallel the spinning threads made a run take
       up to 25 s instead of 0.5 s, so the device page took 165 s instead of 9 s.
     - medium
     - The runner appends ``set num_threads=1`` to each run folder's copy of the kit's
       ``.spiceinit``.
     - ``tests/test_ngspice.py::test_prepared_run_evaluates_models_on_one_thread``
   * - B2
     - An enabled output started from the operating point with Z held at the other rail gave an
       ``sg13g2_ebufn_2`` enable rise of 133.8 ps at 0.796 ns and 7.6 fF, where signoff's run gave
       126.9 ps (+5.4%). The inner node of the off output stage discharges through the conducting
       output transistor while Z is held, so the delay depends on how long Z was held: 123.9, 127.1
       and 128.5 ps after holds of 0.2, 1.5 and 5 ns (0.25 ps step).
     - high
     - The bench starts from the operating point with Z floating, holds Z at the other rail for 1.5 ns,
       releases it and starts the enable edge 0.1 ns later, as signoff's decks do.
     - signoff ``arcs`` on the TE_B-Z items of ``signoff/tristate.toml``; the comment of
       ``[bench]`` in ``config/timing.toml``
   * - B3
     - ngspice 45 aborts a transient with "Timestep too small" and "tran simulation(s) aborted",
       without the word error, and exits 0, so the runner took a cut-off run as good. It happened
       where the stop time or a breakpoint lay a whole number of half steps after the breakpoint
       before it (for example a stop at 18.3 ns past the ramp's end at a 2 ps step).
     - high
     - The runner also fails on those lines. The stop time is put 0.3 of a step past a whole number
       of steps after the last breakpoint, and the bench's fixed times are odd numbers of ps.
     - ``tests/test_ngspice.py`` (the aborted-run lines); ``tests/test_arcs.py`` (stop time)
   * - B4
     - Refinement that split both axes of every missed cell passed 16 points per axis on 9 of the
       12 arc groups, because the enable delay at light loads bends in slew and in load.
     - medium
     - A missed cell's four edge midpoints are simulated and only the axis whose linear
       interpolation misses by more than half the tolerance is split (both when neither does); the
       limit is 32 points per axis. The largest table is now 19 x 17.
     - ``tests/test_grid.py`` (``axes_to_split``); ``tests/test_tables.py``
   * - B5
     - The kit ships no falling disable or enable table for ``sg13g2_einvn_2``, ``_4`` and ``_8``:
       their timing groups are ``three_state_disable_rise`` and ``three_state_enable_rise``, with
       rise tables only.
     - low
     - The Liberty reader takes a one-edge timing type as that edge alone; the kit median of disable
       delays compares the einvn cells on their rise tables only, and the convention study says so.
     - ``tests/test_liberty_tables.py``; ``tests/test_disable_checks.py``
   * - B6
     - No disable convention matches every cell within 25%: with the chosen one (a 10% output move
       at a fixed load) the written ``sg13g2_ebufn_2`` disable delays lie 55.9% from the shipped
       tables in median, while the library's median is 20.5%.
     - medium
     - The kit median gates over the whole library, as signoff's reference check takes one median
       per corner; each cell's median is reported beside it.
     - ``tests/test_disable_checks.py`` (``library_median``); ``doc/timing_report.md``
   * - B7
     - With ``TERM`` unset or ``dumb``, as in CI's empty environment, Yosys and the ``yosys-abc``
       process that it feeds through readline waited on each other for good during ``abc``: the
       mapping test hung 4 times in 4 under pytest, and never with ``TERM=xterm``.
     - medium
     - The mapping check names ``TERM=xterm`` in Yosys's environment, with a comment saying why.
     - ``tests/test_mapping.py`` under ``.ci/run`` (empty environment)
   * - B8
     - Leakage taken from the VDD source alone leaves out the gate leakage that inputs held high
       feed into the cell: on ``sg13g2_a21oi_1`` with every input high it is three quarters of the
       whole, and signoff's leakage items take the power of all sources.
     - medium
     - ``leakage_power`` is the power of all sources; the second calculation sums the device
       terminal currents at VDD and at every input.
     - ``tests/test_leakage.py``; ``ubet check power``; signoff's leakage items
   * - B9
     - At 5 mV steps the AC integral of ``sg13g2_a21oi_1`` pin A2 on every other level differed from
       that on every level by 0.108%, past the 0.1% resolution limit.
     - low
     - The AC sweeps take 2.5 mV steps (0.019% on that pin); the limit stands.
     - the resolution check of ``ubet.timing.capacitance`` in every library build
   * - B10
     - On the disable bench's 0.5 ns settle, the output transistor of ``sg13g2_ebufn_2`` still
       carried 1.01 times its threshold current at the end of one second-view point (rise, 18.6 ps,
       24.4 fF), so the point had no crossing.
     - low
     - Second-view runs settle for 2.0 ns after the enable ramp (``[second_view]`` of
       ``config/timing.toml``); the circuit and the pull resistor are those of the disable bench.
     - ``tests/test_second_view.py``; every ``ubet datasheet`` run fails on a point without a crossing
   * - B11
     - OpenSTA 3.1.0 holds table values, indices, slew and load in single precision. On the OpenSTA
       view of the tt build of 2026-12-23 00:24 UTC, 8 of 216 figures printed by ``report_dcalc
       -digits 6``, all above 1.3 ns, lay up to 0.69 units of the 6th decimal from our
       double-precision lookup; the same figures came from the library with the load lowered by
       the Z capacitance, so the view's index shift was not the cause.
     - low
     - A printed figure must equal the lookup within half a unit of the printed digit plus eight
       single-precision roundings of the largest table entry around the point (one each for the
       slew, the load, the two weights and the four products): 1.45 units at 2 ns, 0.55 at 0.1 ns.
       The double count that the view removes is 1 to 23 ps.
     - ``tests/test_sta_view.py::test_figures_above_one_nanosecond_equal_the_lookup``,
       ``test_a_figure_just_past_the_bound_fails``; ``ubet check sta-view``
   * - B12
     - ``max_capacitance`` was the largest last load over a cell's tables. In the OpenSTA view the
       rise tables end at the last load plus the Z rise capacitance and the fall tables at the last
       load plus the Z fall capacitance, so OpenSTA would extrapolate the fall tables of
       ``sg13g2_ebufn_2`` by up to 0.45 fF below the limit.
     - low
     - ``max_capacitance`` is the least last load over the cell's tables. The library's text is
       unchanged, because all its tables of a cell end at the same load.
     - ``tests/test_liberty_writer.py::test_max_transition_is_the_largest_slew_and_max_capacitance_the_least_last_load``
   * - B13
     - OpenSTA files the transition of a disable arc under the edge that the output leaves from
       (0Z as a rise, 1Z as a fall) and merges it into the slew of the receivers' pins. On the
       views of the tt library run of 2026-12-23 04:26 UTC in the environment of
       ``tests/cases/sdf_receiver/``, an ``sg13g2_ebufn_2`` with TE_B at 0.4 ns into an
       ``sg13g2_inv_1`` gives the inverter a fall slew of 58.7 ps from the 1Z arc (``report_slews``
       and our lookup agree), where the A arc gives 34.3 ps; without the merge our lookup of the
       inverter's rise delay gives 32.0 ps instead of 41.0 ps.
     - medium
     - The SDF writer merges disable transitions by the same rule.
     - ``tests/test_sdf_check.py::test_disable_transitions_merge_into_a_receivers_slew``, on
       ``tests/cases/sdf_receiver/`` with OpenSTA's second computation
   * - B14
     - The path finder kept one run per chain of arcs, at the first levels of the other inputs, so
       an off driver's data input stayed at one level. That level changes the load that the off
       driver puts on the bus and no arc of the path, while OpenSTA reads one Z capacitance per
       edge, the larger over both levels. On ``tests/cases/mixed_bus/`` the ``sg13g2_einvn_2`` rising
       the bus with the ``sg13g2_ebufn_4`` and ``sg13g2_einvn_4`` off at data 0 read +16.11% at tt and
       +16.97% at ss (path check runs of 2026-12-23 13:34 and 14:30 UTC). To the bus's 50% crossing
       the ``sg13g2_einvn_4`` at data 0 drew the charge of 4.97 fF, against 10.71 fF over the whole
       swing, and the ``sg13g2_ebufn_4`` at data 0 that of 9.7 fF (an ngspice run of 2026-12-23 of the
       three drivers at tt with a current probe on each off Z pin).
     - high
     - A timed path is held to the slowest ngspice run over both data levels of each driver that
       stays off, besides the levels that sensitise other arcs; the timing report gives the largest
       move of a reference over its runs. With it the same path reads +4.92% at tt and at ss, its
       reference 155.64 ps against 140.65 ps at the other data levels at tt (path check runs of
       2026-12-23 14:34 and 14:37 UTC).
     - ``tests/test_paths.py::test_every_path_of_the_bus_is_found`` (each path at both data levels
       of the driver that stays off), ``test_a_path_is_judged_on_its_worst_run_and_openstas_worst_query``;
       ``ubet check paths``
   * - B15
     - On a bus of three drivers one edge of ``enable`` enables a driver while the third is off and
       hands the bus over from the third in the next state of ``park``: the path check merged the
       enable and the turn-enable run into one timed path and stopped, and the handover report took
       the driver that stays off for the one going on.
     - medium
     - A timed path is also keyed by its kind, and a handover takes only the two drivers that move.
     - ``tests/test_paths.py::test_an_enable_and_a_handover_on_one_edge_are_two_timed_paths``,
       ``test_a_driver_that_stays_off_takes_no_part_in_a_handover``
