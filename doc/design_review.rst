Design review
=============

The plan of odpad_ivwatch was reviewed twice before the first extraction: once with short ngspice sweeps of gpiov2 at tt, ss and ff, and once by reading the plan and the specification. This table keeps every finding that held, with what the project did about it and the test, run or pending row that covers it. Tests are named by file and function under ``tests/``. A run is named by the command that makes it.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Clamp tails extrapolated across the pad range: the ff [GND Clamp] chord from -0.35 V to 0 V (34 uA/V) adds 101 uA at 3.0 V.
     - serious
     - Rows are chosen on the summed model of every mode at every grid point of every corner, tails included, under both extrapolation conventions. Both clamp tables end in two rows of equal current.
     - ``test_tables.py::test_ff_gnd_clamp_end_slope``, ``test_clamp_tables_end_flat``; the playback rows at ff in ``signoff run signoff/gpiov2.toml``
   * - A termination is counted twice by the clamp tables (1 kohm to GND at tt, pad 1.65 V, excess 20).
     - serious
     - Flat clamp ends, the min column's hold of its 0 V value, and the GND clamp written as I_z(V) - I_z(0) (second review, case 1).
     - ``test_tables.py::test_termination_counted_once`` on made-up pads with 1 kohm to GND and to Vcc; the kit-netlist test pads are pending as ``plan:structures``
   * - Extraction overwrote the reference it is compared against.
     - serious
     - Only ``ivwatch accept`` will write tests/cases/. Not built yet.
     - pending ``plan:regress``
   * - Regression compared reduced tables.
     - serious
     - Summaries will hold the per-corner tables on the fixed grid. Not built yet.
     - pending ``plan:regress``
   * - Cache key without model contents.
     - serious
     - The key holds the content hash of every file that the corner's ``.lib`` section reads, the prepared netlist, the pad file, the deck, the sweep plan, the settings and the libngspice library.
     - ``test_cache.py::test_key_follows_model_contents_not_paths``, ``test_key_follows_the_pad_file_and_the_plan``
   * - CI over budget with midpoints simulated and isolated operating points.
     - serious
     - Refinement is decided from the coarse curve, playback runs one DC sweep per mode through an index source, and the cache serves every fault that touches post-processing.
     - ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1`` (2 cores): 20 min 49 s, signoff's faults 912 s of it
   * - Faults that stop the run instead of failing on a value.
     - serious
     - The extraction deletes the old .ibs first. A missing sweep is refused before any simulation. The GND-relative pullup is planted where the file still forms. The data-leak figure only reports.
     - the ``[[fault]]`` entries of ``signoff/gpiov2.toml``; ``test_session.py::test_bad_inputs_leave_no_model``

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Floating-point grid test: 3.3 % 0.05 is not 0.
     - minor
     - Voltages are integer millivolts.
     - ``test_sweep.py::test_grid_in_integer_millivolts``
   * - Termination threshold by current at Vc.
     - minor
     - One conductance threshold for every corner. Not built yet.
     - pending ``plan:structures``
   * - ESD substitution not off below -0.4 V.
     - minor
     - The reason in netlist.toml is corrected. The scale goes on ngspice's instance multiplier m, because the kit's mult parameter of that device enters only its mismatch term. The halved and doubled runs are not built yet.
     - ``test_session.py::test_prepared_gpiov2_netlist``; pending ``plan:esd-sensitivity``
   * - Too few playback points for 200 to 250 intervals.
     - minor
     - One point in every refined and every coarse interval, 2 mV from any grid point or table row.
     - ``test_playback.py::test_unseen_points_keep_their_distance``
   * - hsa claim.
     - minor
     - Both sides run without hsa. Every working folder is the run folder, and HOME is set to it, so no .spiceinit is read.
     - ``session.py``; the [Source] text of the written model

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1. Three-state current at 0 V counted in both clamp tables: with 1 kohm to Vcc, [GND Clamp] ends at -3.3 mA and holds it above 0 V.
     - serious
     - Held. [GND Clamp] is written as I_z(V) - I_z(0), so it ends at zero. [POWER Clamp] spans -3.6 V to 5.5 V Vcc-relative, and a column whose Vcc is lower holds its 0 V pad value beyond it, which also closes the ff gap from 0 to 2.2 V.
     - ``test_tables.py::test_plan_rule_counted_a_pull_up_twice`` (the plan's rule gives an excess above 10 at 1.65 V, the written tables stay under 0.5), ``test_termination_counted_once``
   * - 2. Clamp tables stop 0.3 V short of the ss sweeps.
     - serious
     - Held. Every corner's three-state sweep runs from vlow = min(-Vtyp, Vmin - 2 Vtyp) = -3.6 V to Vc - vlow, and both clamp tables start at -3.6 V.
     - ``test_tables.py::test_plan_range_could_not_pass_at_ss``, ``test_sweep.py::test_gpiov2_spans``; playback_z at ss. On the ss three-state sweep of gpiov2 from ``make ibis``, a [GND Clamp] that starts at -3.3 V and is held flat below gives an excess of 2.12 at -3.575 V.
   * - 3. Plain ``ivwatch regress`` compares old summaries.
     - serious
     - Not built yet. The rule is written into the pending row: regress extracts afresh, and a pad's summaries are published only after every corner succeeds.
     - pending ``plan:regress``
   * - 4. The data-leak branch subtracts a curve that the clamp tables do not add back.
     - serious
     - Held. The pullup is always taken against the three-state sweep with data low, from which the clamp tables are written. The data-high sweep gives the reported data-leak figure only.
     - ``test_tables.py::test_pullup_is_taken_against_data_low_even_with_a_leak``, ``test_data_leak_in_both_orders``

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The cache key held the absolute path of the prepared netlist, so each fault copy under signoff simulated every corner again, 18 ngspice workers at 1.3 GB each.
     - serious
     - The key holds the netlist by content. A copy of the tree finds the same cache.
     - ``test_cache.py::test_key_follows_model_contents_not_paths``
   * - A long [Notes] text can wrap so that a line starts with a bracket, which a reader takes as a keyword.
     - minor
     - The notes name the tables without brackets, and the writer refuses text lines that start with a bracket.
     - ``test_ibis.py``
   * - One ngspice worker peaks at 1.3 GB against the budget of 200 MB.
     - minor
     - None yet. The kit's combined models are loaded whole.
     - pending ``budget:ngspice-memory``
