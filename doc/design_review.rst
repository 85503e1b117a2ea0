Design review
=============

The plan of Ubet was reviewed twice before release 0.1. The first review simulated each finding
(R1 to R11); the second read the plan and the SG13G2 Process Specification and simulated nothing
(cases S1 to S3). Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A row for a later release names that release and stands on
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
     - Release 0.2: every disable bench carries a pull resistor sized per cell; a point that starts
       below ten times the threshold current fails.
     - Release 0.2; pending row ``ubet:arc:three_state_disable``
   * - R3
     - OpenSTA adds the driver's own Z capacitance to the net and overstates a tri-state driver's
       delay by 20-29%.
     - high
     - Release 0.2 and 0.3; the fix was revised by the second review, case S1 below.
     - Release 0.3; pending rows ``ubet:sdf:bus`` and ``ubet:paths:timed``
   * - R4
     - A 1 fF bound between one AC integral and both ramp figures fails on correct ``_8`` cells.
     - medium
     - Release 0.2: bound stated and justified from measured runs, under half the smallest Z
       capacitance; the comparison was revised by the second review, case S3 below.
     - Release 0.2; pending rows ``ubet:arc:z_capacitance`` and ``ubet:fault:z_capacitance_driver_on``
   * - R5
     - Swapping only the ``timing_type`` labels fails signoff's ``liberty`` check, not ``arcs``.
     - medium
     - Release 0.2: the planted fault exchanges the tables and keeps labels and senses.
     - Release 0.2; pending row ``ubet:fault:enable_disable_swapped``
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
     - Release 0.2 adds the smallest buffer and 2-input NAND; the bus instantiates its drivers.
     - Release 0.3; pending rows ``ubet:liberty:sg13g2_buf_1``, ``ubet:liberty:sg13g2_nand2_1``,
       ``ubet:mapping:bus``
   * - R9
     - The transient count was underestimated; CI could pass 60 minutes on two cores.
     - medium
     - Release 0.2: fixed 2 ps step, stages print run counts and times. Release 0.1 prints runs done
       of total and ``.ci/run`` prints its time.
     - Release 0.2; pending row ``ubet:budget:stage-counts``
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
       values are compared with the plan.
     - ``tests/test_ngspice.py::test_wrong_alter_fails_the_run_although_ngspice_exits_0``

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
     - Release 0.3; pending row ``ubet:paths:timed``
   * - S2
     - CI falls back to a sample of cells when it grows past its budget, while ``make`` writes the
       whole library unchecked, so a cell that misses an unseen point can be released.
     - high
     - Release 0.2: ``make`` runs signoff and every accuracy check on the whole library it builds
       and writes only the cells and corners that passed, listing the others with their errors.
     - Release 0.2; pending row ``ubet:library:full-build-checked``
   * - S3
     - A driver left on adds a charge of one sign to the rising ramp and the other to the falling
       one, so the mean of rise and fall, and the AC integral, both stay near the true C.
     - high
     - Release 0.2: rise and fall are each compared with the AC integral at each A level before any
       mean or maximum; the bound stays under half the smallest Z capacitance.
     - Release 0.2; pending row ``ubet:arc:z_capacitance``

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
