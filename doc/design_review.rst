Design review
=============

The plan of odpad_ivwatch was reviewed twice before the first extraction: once with short ngspice sweeps of gpiov2 at tt, ss and ff, and once by reading the plan and the specification. This table keeps every finding that held, with what the project did about it and the test, run or pending row that covers it. Tests are named by their path under ``tests/`` and their function, and modules by their path under ``src/odpad_ivwatch/``. A run is named by the command that makes it.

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
     - ``extract/test_tables.py::test_ff_gnd_clamp_end_slope``, ``test_clamp_tables_end_flat``; the playback rows at ff in ``signoff run signoff/gpiov2.toml``
   * - A termination is counted twice by the clamp tables (1 kohm to GND at tt, pad 1.65 V, excess 20).
     - serious
     - Flat clamp ends, the min column's hold of its 0 V value, and the GND clamp written as I_z(V) - I_z(0) (second review, case 1).
     - ``extract/test_tables.py::test_termination_counted_once`` on made-up pads with 1 kohm to GND and to Vcc; the two termination test pads of ``tests/cases/pads/`` through ``make cases`` (no miss at any corner, ``reports/playback_misses.md``)
   * - Extraction overwrote the reference it is compared against: a kit update that moves the ss pulldown 8 % would rewrite the reference, and the comparison would find nothing moved.
     - serious
     - Summaries go to build/summary/CELL/. Only ``ivwatch accept`` writes tests/cases/CELL/. ``make check`` runs ``ivwatch regress`` after each extraction and fails on any move, and ``.ci/run`` fails when tests/cases/ differs from the commit after the run.
     - the ``ff_pulldown_scaled`` fault (``make regress`` must say "moved: ff pulldown at pad 1.650 V"); ``regress/test_regress.py::test_command_line_moved_and_nothing_moved``
   * - Regression compared reduced tables: a 7.2 % move at 3.2 V in the tt pulldown hid behind a 1.9 mA chord error.
     - serious
     - A summary holds every table of its corner after subtraction and before row choice, at every 50 mV point, compared point by point against the playback bound of the accepted value. The written rows are kept for information only. A summary on another grid is refused, never interpolated.
     - ``regress/test_regress.py::test_move_on_each_side_of_the_tolerance`` (0.51 and 0.49 mA at 10 mA, 51 and 49 uA at 10 uA, both directions), ``test_different_grid_is_refused``, ``test_grid_tables_by_hand``
   * - Cache key without model contents: an edited ss parameter file left the deck text unchanged.
     - serious
     - The key holds the content hash of every file that the corner's ``.lib`` section reads, the prepared netlist, the corner's Liberty file, the pad file, the deck, the sweep plan, the settings and the libngspice library. The summary holds the same hashes, so regress names the edited file.
     - ``spice/test_cache.py::test_key_follows_model_contents_not_paths`` (an edited threshold parameter of the ss file in a copy of the kit's model folder misses the cache and is named as the one changed input), ``test_key_follows_the_pad_file_and_the_plan``
   * - CI over budget with midpoints simulated and isolated operating points.
     - serious
     - Refinement is decided from the coarse curve, playback runs one DC sweep per mode through an index source, and the cache serves every fault that touches post-processing.
     - ``.ci/run`` on a clean clone of 6ffdfcd with an empty HOME under ``taskset -c 0,1`` (2 cores), with the ramp transients, the sensitivity sweeps, both termination test pads, the ramp bench and eleven faults: ``make check`` took 971 s, of which the extraction with empty caches took 200 s, signoff's spec 163 s and its faults 542 s. With the regression gate and twelve faults, ``.ci/run`` on a clean clone of ea2bc3c with an empty HOME and 8 cores took 1078 s, of which signoff's spec took 117 s and its faults 517 s. That host ran the same extraction about 1.5 times slower than the one before (loads of 38 s against 23 s at tt)
   * - Faults that stop the run instead of failing on a value.
     - serious
     - The extraction deletes the old .ibs first. A missing sweep is refused before any simulation. The GND-relative pullup is planted where the file still forms. The data-leak figure only reports.
     - the ``[[fault]]`` entries of ``signoff/gpiov2.toml``; ``spice/test_session.py::test_bad_inputs_leave_no_model``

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
     - ``extract/test_sweep.py::test_grid_in_integer_millivolts``
   * - Termination threshold by current at Vc.
     - minor
     - One conductance threshold (10 uS) for every corner, the rail named by the fit's zero crossing (``extract/structures.py``).
     - ``extract/test_structures.py::test_threshold_on_each_side``, ``test_the_strongest_corner_names_the_kind_in_both_orders``, ``test_termination_pad_against_its_hand_value``
   * - ESD substitution not off below -0.4 V.
     - minor
     - The reason in netlist.toml is corrected. The scale goes on ngspice's instance multiplier m, because the kit's mult parameter of that device enters only its mismatch term. Every corner's session sweeps the GND clamp range again with m halved and doubled, and the report and the .ibs [Notes] give how far [GND Clamp] moves.
     - ``spice/test_session.py::test_prepared_gpiov2_netlist``; ``extract/test_sensitivity.py::test_altered_multiplier_against_a_second_netlist``; the ESD table of ``reports/sky130_fd_io__top_gpiov2.md``
   * - Too few playback points for 200 to 250 intervals.
     - minor
     - One point in every refined and every coarse interval, 2 mV from any grid point or table row.
     - ``verify/test_playback.py::test_unseen_points_keep_their_distance``
   * - hsa claim.
     - minor
     - Both sides run without hsa. Every working folder is the run folder, and HOME is set to it, so no .spiceinit is read.
     - ``spice/session.py``; the [Source] text of the written model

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
     - ``extract/test_tables.py::test_plan_rule_counted_a_pull_up_twice`` (the plan's rule gives an excess above 10 at 1.65 V, the written tables stay under 0.5), ``test_termination_counted_once``
   * - 2. Clamp tables stop 0.3 V short of the ss sweeps.
     - serious
     - Held. Every corner's three-state sweep runs from vlow = min(-Vtyp, Vmin - 2 Vtyp) = -3.6 V to Vc - vlow, and both clamp tables start at -3.6 V.
     - ``extract/test_tables.py::test_plan_range_could_not_pass_at_ss``, ``extract/test_sweep.py::test_gpiov2_spans``; playback_z at ss. On the ss three-state sweep of gpiov2 from ``make ibis``, a [GND Clamp] that starts at -3.3 V and is held flat below gives an excess of 2.12 at -3.575 V.
   * - 3. Plain ``ivwatch regress`` compares old summaries.
     - serious
     - Not built yet. The rule is written into the pending row: regress extracts afresh, and a pad's summaries are published only after every corner succeeds.
     - pending ``plan:regress``
   * - 4. The data-leak branch subtracts a curve that the clamp tables do not add back.
     - serious
     - Held. The pullup is always taken against the three-state sweep with data low, from which the clamp tables are written. The data-high sweep gives the reported data-leak figure only.
     - ``extract/test_tables.py::test_pullup_is_taken_against_data_low_even_with_a_leak``, ``test_data_leak_in_both_orders``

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
     - ``spice/test_cache.py::test_key_follows_model_contents_not_paths``
   * - A long [Notes] text can wrap so that a line starts with a bracket, which a reader takes as a keyword.
     - minor
     - The notes name the tables without brackets, and the writer refuses text lines that start with a bracket.
     - ``ibis/test_ibis.py``
   * - One ngspice worker peaks at 1.3 GB against the budget of 200 MB.
     - minor
     - None yet. The kit's combined models are loaded whole.
     - pending ``budget:ngspice-memory``

Ramp, strict parser and C_comp
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Row choice leaves the tables up to 1.5 % of the DC range off at a fixture's DC end: the tt rising edge into 50 ohm to ground ends at 1.5125 V, the tables without extra rows solve to 1.4898 V (end figure 0.75 of the 2 % bound).
     - serious
     - The grid points on both sides of every fixture's DC end, at every corner, are rows of every table that the load line reads. The worst end figure is now 0.0075 (tt rising, ramp bench in `signoff run`).
     - ``extract/test_ramp.py::test_anchor_rows_bracket_the_fixture_end``; ramp_end in ``signoff run signoff/gpiov2.toml``
   * - The enable-polarity plant in the pad file leaves the pad three-stated in every transient, so the typ column has no ramp, the extraction stops and signoff counts the failed build as no catch.
     - serious
     - The plant moves into the extraction's sweep plan (``extract.sweep.plan_levels``), where only the three-state sweep takes the driving enable. Playback takes its enable from Liberty, so the fault still fails playback_z. The sweep and transient caches have separate keys, so this fault re-runs the sweeps only.
     - the ``enable_polarity_inverted`` fault; ``spice/test_cache.py::test_three_state_levels_key_the_sweeps_alone``
   * - A ramp measured to the transient's last sample is wrong wherever the edge has not settled: ss falling into 50 ohm to Vcc is still 10.7 % of its swing from its DC end at 40 ns.
     - serious
     - The swing runs between the DC operating points before and after the step, so the window needs to reach only past the 80 % point (16 ns at ss falling). The report gives how far each edge still is from its DC end when the window closes.
     - ``extract/test_transient.py::test_driver_ramp_against_hand_calculation``; the ramp table of ``reports/sky130_fd_io__top_gpiov2.md``
   * - A [Ramp] that cannot be measured at min or max (the 10 % to 90 % plant never reaches 90 % at ss falling within 40 ns) could stop the extraction, so an I-V fault would no longer reach its row.
     - serious
     - That column of [Ramp] is NA and the extraction names it on its last lines. The ramp bench counts an NA ramp as a written rate of zero, so that corner's rate_excess is 20, a failing value. An earlier bench exited with an error there, which signoff took as no value and so as no catch. Only a typ column without a ramp stops the extraction, because IBIS does not allow NA there.
     - the ``ramp_from_10_to_90_percent`` fault; ``extract/test_transient.py::test_a_pad_that_does_not_switch_is_refused``
   * - A file with 101 rows in one table, or any other file that the strict parser refuses, could be left in build/ibis/ for playback.
     - serious
     - The extraction reads its file back through the strict parser and deletes it when the parser refuses it. The report and the written-values record are deleted at the start of every extraction.
     - the ``table_of_101_rows`` fault (``make ibis`` must say "more than 100 rows"); ``tests/cases/ibis/``
   * - pyibis-ami reads ``1meg`` as milli and ``1.2x`` as 1.2, takes typ for an NA min or max in a first or last table row without a warning, and raises a TypeError on NA typ in [Ramp].
     - minor
     - None in the peer, which nobody here wrote. The strict parser refuses each of these, and ``ivwatch check`` reports an exception of the peer as a complaint, so it fails.
     - ``ibis/test_peer.py``; ``tests/cases/ibis/number_meg_suffix.ibs``, ``ramp_typ_na.ibs``
   * - C_comp at tt: the AC point at Vtyp/2 sits in a dip of C(V) (0.569 pF at 1.65 V, 0.620 pF at 1.485 V, 0.633 pF at 1.815 V by AC at 1 MHz), so the charge value over 1.485 to 1.815 V is 6.8 % higher.
     - minor
     - None. Both values are reported and the charge check holds at 0.64 of its 10 % bound. The input buffer is on in this mode and its threshold lies near Vtyp/2, which may cause the dip. That was not simulated separately.
     - c_comp_charge in ``signoff run signoff/gpiov2.toml``; the C_comp table of the report
   * - The ff rising edge is slower by [Ramp] than the tt one (0.252 against 0.477 V/ns): it passes 50 % of its swing at 2.9 ns and 80 % only at 11 ns, into 50 ohm to ground at 5.5 V.
     - minor
     - None. This is what the netlist does, and the ramp bench measures the same. A user who reads [Ramp] as a corner of edge speed should note it. The node that sets the tail is to be named with the V-t tables.
     - rate_excess at ff in ``signoff run signoff/gpiov2.toml``; pending ``plan:vt-tables``
   * - Two libngspice sessions in one Python process fail with "duplicate declaration of struct ngcomplex".
     - minor
     - Every test that simulates runs in a fresh process, one session each.
     - ``extract/test_transient.py``
   * - The ramp bench first took its 20 % and 80 % points from the extraction's own constant, so the 10 % to 90 % plant moved both sides of the comparison alike: tt and ff passed, ss gave no value, and signoff found no catch.
     - serious
     - The bench keeps its own copy of the IBIS ramp points and of its three bounds, and measures the crossings with ngspice's ``meas`` instead of the extraction's interpolation.
     - the ``ramp_from_10_to_90_percent`` fault
   * - The ramp bench still shares the session-side code of an edge (``extract.transient.fixture_edge``) and the load-line solver (``extract.ramp.load_line_end``) with the extraction, so a fault there would move both sides alike.
     - minor
     - None in the bench. Each shared part is held to a hand calculation instead: the edge of a 25 ohm test driver with 1 pF against the exact RC solution, and the load line of a two-row table.
     - ``extract/test_transient.py::test_driver_ramp_against_hand_calculation``, ``extract/test_ramp.py::test_load_line_hand_calculation``

Piecewise path, structures, test pads and sensitivity
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A DC sweep that follows a transient in the same libngspice session carries a conductance near C/dt of the last time step: the 1 kohm test pad swept from 1 V to 2 V after a 5 ps step edge was off by up to 160 mA. The ramp bench swept its static current after its edges, so its charge C_comp of the test pads came out negative. The extraction's sensitivity sweeps first ran after the charge ramp.
     - serious
     - Every DC sweep of a session runs before its first transient, in the extraction and in the ramp bench, and the session refuses a DC sweep after a transient. An operating point is not affected. gpiov2's figures were the same before and after the change (c_comp_excess of the ramp bench at tt and ss, C_comp of the extraction at every corner), so the sign of the effect there was not seen.
     - ``extract/test_transient.py::test_a_dc_sweep_after_a_transient_is_refused``, ``test_why_the_dc_sweep_after_a_transient_is_refused``; ``make cases`` and the ramp bench of both test pads
   * - The piecewise path would count a clamp current twice wherever it exceeds the bound of the driving current: for gpiov2 the POWER clamp in the pulldown from Vc + 0.66 V to Vc + 0.95 V upward and the GND clamp in the pullup from -0.50 V to -0.66 V downward, by corner, and the termination of the test pad with 1 kohm to Vcc in the pulldown around 0 V.
     - serious for a model built that way
     - None needed in the written model, which follows the whole-curve path. The difference is computed and reported at every grid point with both values.
     - ``extract/test_piecewise.py``; the ``piecewise_gnd_clamp_kept`` fault; the piecewise table of the report
   * - A termination to GND lands in [POWER Clamp] under the chop, so a simulator that moves the ground rail of the model does not move the termination with it. Playback with ideal rails cannot see this.
     - minor
     - None in the tables, which keep each pad voltage in one clamp table. The report names the table that a found termination lands in.
     - ``extract/test_structures.py::test_report_names_the_termination``; the ``termination_left_out_of_report`` fault
   * - The test pads' MOSFET bulk junctions, left at ngspice's default saturation current with no series resistance, carried up to 2.4 MA at 3.6 V beyond the rail in the first extraction of the test pads.
     - minor
     - The test pads' level-1 MOSFETs have is=0, so the clamp diodes with their 2 ohm alone clamp. The test pads were changed before any miss was recorded.
     - ``make plots`` (the [POWER Clamp] plot of the test pads)
   * - With the multiplier of the substituted ESD device doubled, [GND Clamp] at ss moves by 0.65 of the playback bound at -0.64 V.
     - minor
     - None. Playback cannot see it, because signoff simulates the same substitution. The figure stands in the report and the .ibs [Notes].
     - the ESD table of ``reports/sky130_fd_io__top_gpiov2.md``

Regression
----------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The cache key named each model file by its absolute path and held the deck text with the kit's path in it, so a copy of the kit elsewhere missed the whole cache, and a comparison of two runs would have named every model file as changed.
     - minor
     - Model files are named by their place under ``$PDK_ROOT``, and the deck enters the key with the kit's and the netlist's paths replaced by names.
     - ``spice/test_cache.py::test_key_follows_model_contents_not_paths`` (an unedited copy of the kit gives the same keys and no changed input)
   * - A failed extraction would leave the previous summaries in build/summary/, and regress would then compare a stale run and find nothing moved.
     - serious
     - The extraction deletes the pad's summary folder before it simulates anything, and publishes all corners together through a folder rename once the model has been written and read back. A corner without a fresh summary fails regress.
     - ``regress/test_regress.py::test_missing_corner_fails``
   * - A garbled or cut-short summary, or a value written as text, could have been read as a partial table.
     - minor
     - Every summary is read whole and refused with its path. accept then copies nothing, and regress exits with 2, apart from a move's 1.
     - ``regress/test_regress.py::test_corrupt_summary_fails_and_leaves_the_accepted_one``
   * - With one hash line for each of the 119 model files of a corner, a gpiov2 summary took 36 kB against about 20 kB planned.
     - minor
     - Model hashes are grouped by folder and every hash is cut to 16 hex digits, which is ample to see a change. Number lists are packed eight to a line. A gpiov2 corner now takes 22 kB.
     - ``regress/test_regress.py::test_grid_tables_by_hand`` (a made-up corner stays under 40 kB); the committed files in tests/cases/sky130_fd_io__top_gpiov2/
   * - In the committed example (tt run again at 100 C), [GND Clamp] at -0.75 V falls from -64.8 mA to -5.5 mA and [POWER Clamp] at 4.25 V from 55.7 mA to 3.5 mA, while a forward junction would be expected to conduct more when hot. One operating point at each temperature showed that the three-state current at -0.75 V flows through the drain-bulk junctions of the output driver's NMOS devices (ibd 2.12 mA each at 25 C, 48 uA at 100 C), at about the same junction voltage (0.72 V and 0.75 V).
     - minor for this project, worth knowing for a model user
     - None. The tables follow the kit's BSIM4 junction models as ngspice evaluates them, and the project copies no figure from elsewhere to judge them by. The junction's temperature parameters were not examined further.
     - ``reports/sky130_fd_io__top_gpiov2_regress_tt_temp100.md``
   * - The extraction saves no time on the I-V sweeps against the hand flow, although the hand flow parses the whole kit netlist. In the measured run the hand flow loaded as fast (39.8 s against 38.1 s a corner) and swept the same points in about the same time. The extraction is 1.8 times the limit only because it also measures C_comp, sweeps with the scaled multiplier and runs the ramp transients.
     - minor
     - None needed. What the extraction saves is the re-run: with every part cached it took 2 s (``make reports``). The report gives the ratios with the cores.
     - ``ivwatch perf sky130_fd_io__top_gpiov2 --workers 3`` (``reports/sky130_fd_io__top_gpiov2_performance.md``)
   * - ``.ci/run`` decided whether libngspice was installed with ``ldconfig -p | grep -q`` under ``pipefail``. grep stops at its first match, ldconfig can then fail on the closed pipe, and the pipeline reports the library as missing. The first clean-clone run of ea2bc3c installed the distribution's libngspice 44.2 beside the machine's ngspice-45, although Python's library lookup, which reads the same list, had found ngspice-45 earlier that session. The race is the likely cause. Both flows still loaded ngspice-45 through the loader's order, and the package was removed again after the run.
     - serious for CI, which could have run a different ngspice
     - The list from ldconfig is read whole before grep looks at it. The summaries record ngspice's version and the hash of the library, so a different ngspice would be named as a changed input by ``ivwatch regress``.
     - ``.ci/run`` on a clean clone of the final commit, which installed nothing


V-t tables
----------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13. A refused transient turned an I-V fault into a failed build: with the enable levels exchanged in the pad file the pad stays three-stated, both fixtures give no swing, and a stop after the old .ibs was deleted is no catch for signoff. A DC-end check that stopped the run would do the same to the GND-relative pullup and the min/max plants.
     - serious
     - Right after each corner's load the pad must switch: with OUT low and OUT high into 1 kohm to Vcc/2 the operating points must differ by more than half of Vcc, or the run stops with "the pad did not switch" and the levels it used, before any sweep. A waveform that does not settle is left out of the file with its figure and never stops the I-V tables. The DC-end check is a figure (vt_end), not a stop. The brief's enable fault is planted in the sweep plan, where the three-state sweep drives.
     - the ``pad_enable_levels_exchanged`` fault (``make ibis`` must say "the pad did not switch"); ``enable_polarity_inverted`` (playback_z); ``extract/test_waveforms.py::test_switch_check_just_past_the_limit``, ``extract/test_transient.py::test_switch_check_in_ngspice``, ``extract/test_waveforms.py::test_unsettled_columns_are_left_out``
   * - 14. The 2 % end check was tighter than the I-V tables it is judged against: row choice allows 2.5 % of current, which moves the ss rising end into 50 ohm to ground by 22 mV, 2.01 % of its range.
     - serious
     - The two grid points on each side of every fixture's DC end, all four fixtures at every corner, are rows of every table that the load line reads. A waveform has settled only when its last tenth is within 0.2 % of its swing.
     - vt_end in ``signoff run signoff/gpiov2.toml``; ``extract/test_ramp.py::test_anchor_rows_bracket_the_fixture_end``, ``extract/test_ramp.py::test_load_line_hand_calculation``, ``extract/test_waveforms.py::test_settle_check_just_past_the_limit``
   * - 15. The budgets did not close: with windows of 86 to 200 ns at a 50 ps step the extraction was counted at 10.9 minutes on 2 cores, and CI at 60 to 68 minutes.
     - serious
     - Sweeps and transients have separate content keys, and each corner's transient key holds only its own fixtures and window. The step limit is 200 ps, with ngspice's trtol set to 1 so that halving the step moves no waveform by 0.1 % of its swing. The I-V playback's unseen voltages avoid every grid point of every corner and its transistor side is cached in the build folder. The pad-file enable fault is refused right after the load.
     - Under ``taskset -c 0,1`` (2 cores): ``ivwatch --build /tmp/b2c extract sky130_fd_io__top_gpiov2`` with empty caches took 6 min 25 s, of which the ss transients took 121 s on one core; ``.ci/run`` on a clean clone of 219cd2e with an empty HOME took 23 min 42 s (make check 1422 s, signoff's spec 295 s, its 15 faults 622 s). ``spice/test_cache.py::test_ramp_window_keys_the_transients_alone``
   * - 20. With V_fixture written as 0 V the fixture row failed only by instability of a later model.
     - minor
     - The plant names the end-value row, which the vt_tables bench judges from the file alone through the load line of the written I-V tables.
     - the ``v_fixture_written_as_0v`` fault (vt_end)
   * - 21. A new window re-ran the sweeps, because the window lived in the pad file that keyed the sweeps too.
     - minor
     - The [transients] table is left out of the sweep key. The transient key holds the corner's own fixtures, so a new ss window re-runs only the ss transients.
     - ``spice/test_cache.py::test_ramp_window_keys_the_transients_alone``
   * - A transient with ngspice's default trtol of 7 moved by 0.13 to 0.15 % of its swing when the step limit was halved, from 200 to 100 ps and again from 100 to 50 ps (tt, rising into ground and falling into Vcc), so no step limit met the 0.1 % rule. The step limit does not set the error of a fast edge, the truncation-error control does.
     - serious for the time step rule
     - trtol = 1 in every deck. In the same batch runs, halving 200 ps then moved the waveforms by 0.006 % and 0.030 % of the swing, at about 1.5 times the cost. DC analyses do not use trtol, so the I-V tables did not move.
     - ``ivwatch timestep sky130_fd_io__top_gpiov2`` in ``make reports`` (the report's V-t section gives the figure at every corner); ``make regress`` found no table moved after the change
   * - A window of 150 ns at tt left falling into 50 ohm to Vcc at 0.206 % of its swing in its last tenth, so the first extraction left that waveform out of the file, and with it the min and max columns, because IBIS allows no NA typ column.
     - minor
     - The tt window is 200 ns. The extraction's last lines and the report name every waveform left out, with its figure.
     - ``make ibis``; ``extract/test_waveforms.py::test_unsettled_columns_are_left_out``
   * - The brief asked for the switch check into 50 ohm to Vcc/2. The plan's later review of the sg13g2_io pads found that only a driver under 50 ohm passes that load, so the 4 mA pad would stop at every corner.
     - minor
     - The check loads the pad with 1 kohm to Vcc/2, as the plan now says. gpiov2 gives 0.017 and 3.246 V at tt and 0.022 and 2.934 V at ss, and a three-stated pad sits at Vcc/2 for both levels, so the enable fault is still refused.
     - ``extract/test_transient.py::test_switch_check_in_ngspice``, the ``pad_enable_levels_exchanged`` fault
   * - The two termination test pads had a driver, so as I/O models they would have needed transients and windows, while the plan treats them as input pads.
     - minor
     - Their pad files now hold the driver off through static levels and give no enable and no data pin, so they run as Input models with their clamp tables alone. Their piecewise-path figures are gone with their driver tables.
     - ``make cases``; ``reports/test_pad_r1k_gnd.md``, ``reports/test_pad_r1k_vcc.md``
   * - signoff refused the first V-t tables bench, which read only the written file, with "the command of bench vt_tables never read $SIGNOFF_NETLIST, so its figures are not this circuit's", and ran it at every corner even with ``no_corners``.
     - minor
     - The bench now also solves the transistor's own DC end of every waveform from signoff's header and netlist (one load and four operating points a corner, cached by content in build/transistor/vt_tables/), and prints it as dc_end_excess, held by the project's row vt_dc_end. vt_end itself is still judged from the file alone, as the specification defines it.
     - ``verify/test_vt_check.py::test_dc_ends_of_a_25_ohm_driver`` (2.2 and 1.1 V by hand), ``test_dc_end_figures_by_hand_in_both_orders``; vt_dc_end in ``signoff run signoff/gpiov2.toml``
   * - With the row dependence removed, an unseen playback point can lie near a written row that is not a grid point of its corner (a flat clamp end, or a row from another corner's grid on a Vcc-relative table): 16 of about 2,400 points lie within 2 mV of such a row, two of them on it. The specification's wording of the playback rows speaks of voltages that no sweep or table row used.
     - minor
     - None. Such a row holds the corner's sweep interpolated, not a simulated point, so the unseen point still tests the model against the transistor. The guide says so.
     - ``verify/test_playback.py`` (the unseen points depend on the grids of every corner alone)

V-t playback
------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16. A model waveform that never crosses a level crashed the figure, and a rising search that started above the 20 % level returned a wrong time.
     - serious
     - The search starts at the first sample on the starting side of each level. A model that never crosses, or a model run that does not converge, counts the whole window over the bound, so the row fails without a crash.
     - ``verify/test_vt_playback.py::test_first_crossing_starts_at_the_first_sample_on_the_starting_side``, ``test_first_crossing_none_without_a_crossing``, ``test_compare_model_that_never_crosses_or_did_not_run``; the ``vt_playback_terminated_at_vc`` fault (vt_timing)
   * - 17. The outside client crashed on a left-out column or edge: pybis2spice reads NA as nan and writes it into its PWL sources.
     - serious
     - pybis2spice is given only a column whose edges the file holds. Its subcircuit solves both edges of a column whatever the stimulus, so a column with one edge left out is not converted at all, and it stands in signoff/pending (pybis2spice:ff).
     - ``verify/test_pybis2spice_client.py::test_held_edges_lists_an_edge_with_a_column_left_out``; signoff/pending
   * - 18. pybis2spice measures its own choices too: a package of 1 nH, 0.1 pF and 10 mohm where the file gives zero, and the clamps subtracted from pullup and pulldown a second time.
     - minor
     - Its crossing figure is printed and reported beside the project's own with these choices named, and gates nothing. Reading the file and running the subcircuit gate CI, because a failure stops the vt_playback bench.
     - vt_playback in ``signoff run signoff/gpiov2.toml``; the report's V-t playback section
   * - 19. pybis2spice starts its coefficient PWL at 0, so rows before time zero would not be monotonic.
     - minor
     - Rows start at time zero, the OUT 50 % point, as since the V-t tables.
     - ``extract/test_waveforms.py::test_time_zero_is_the_fifty_percent_point``, ``test_vt_rows_refuse_bad_waveforms``
   * - The ff falling edge misses vt_timing with 2.163 (signoff sim of vt_playback at ff). Into 50 ohm to Vc/2 the transistor sits on a plateau at 2.50 V, its 50 % level, until 1.20 ns, while the model's plateau lies at 2.32 V and crosses at 0.94 ns. A transistor run with a 5 ps step and only that load crossed at 1203.9 ps against 1203.3 ps, and pybis2spice's own coefficients gave 2.13, so the miss is the model's and not the bench's. In `signoff run signoff/gpiov2.toml` tt gave 0.513, ss 0.773 and the ff rising edge 0.762.
     - serious
     - None within the model class: switching coefficients that depend on time alone do not follow the pre-driver's dependence on the pad voltage, and the bound is the specification's. The edge is left out of the written file (both [Falling Waveform] tables NA in the max column), named in [Notes] and in signoff/pending (vt-left-out:ff:falling) with its figure. The benches judge the edges that the file holds and refuse an NA edge that the pad file does not leave out.
     - ``verify/test_vt_playback.py::test_left_out_edges_stand_in_the_pending_list``, ``test_declared_left_out_holds_only_misses``, ``test_held_edges_follow_the_declaration``, ``verify/test_vt_check.py::test_left_out_edge_is_skipped_only_where_declared``
   * - With rows chosen to 0.25 % of the swing, the switching-coefficient model of the ff column missed its falling fixture to ground by 1.57 % of the swing, and tt by 0.98 %. Between two rows the coefficients follow the waveforms less closely than the waveforms themselves.
     - serious
     - Rows are chosen to 0.1 %. gpiov2 then needs 85 to 128 rows a waveform, and the fixture figure was 0.27 at tt, 0.28 at ss and 0.43 at ff (0.38 with the ff falling edge left out).
     - vt_fixture in ``signoff run signoff/gpiov2.toml``; the ``min_waveforms_written_late`` fault (vt_fixture at ss)
   * - ngspice's T element stopped the transistor's transient into the line at 13.5 ns at tt with "timestep too small" (trouble at the pad current), with the switch at 1 uohm or 1 mohm.
     - minor
     - The line is an LTRA of zero loss and unit length (L = Z0 td, C = td / Z0). In a 20 ns run at tt it gave the T element's crossings within 0.2 ps and ran to the end.
     - ``verify/test_pybis2spice_client.py::test_run_deck_sets_delay_trigger_and_load`` (the elements); vt_timing at every corner
   * - The behavioural model behind the line load met a singular matrix at its first operating-point iteration at ss, where the scaled tables are flat, and recovered only by gmin stepping, which the session refuses.
     - minor
     - The buffer subcircuit carries 1 Tohm from the pad to ground, a DC path that changes no current by more than a few picoamperes.
     - vt_timing at ss
   * - pybis2spice's ngspice subcircuits do not all run: with stimulus TRIG it reads a parameter delay that it never declares, with RISE or FALL the subcircuit line loses its newline before the first .param, and with ALL it declares V17, V18, V37 and V38 twice. Its reader also prints an error and carries on with a half-built model.
     - minor
     - The bench uses TRIG and sets ``.param delay=0``, which the report names among the converter's choices. The client refuses a model that lacks tables, waveforms or C_comp and gives what the reader printed.
     - ``verify/test_pybis2spice_client.py::test_convert_refuses_a_garbled_or_missing_file``, ``test_convert_writes_the_trigger_subcircuit``
   * - A second ngspice session in one process fails in cffi ("duplicate declaration of struct ngcomplex"), so ``ivwatch vt`` could not run both V-t benches.
     - minor
     - Both benches take an open session. The signoff benches run one a process and open their own.
     - ``report/test_vt_report.py::test_vt_command_runs_both_benches_into_one_folder``
   * - The pad file's new ``[vt_playback]`` table keyed the sweeps and the transients, so adding it would have simulated every corner again.
     - minor
     - The sweep and transient keys leave out ``[transients]``, ``[ramp]``, ``[ibis]`` and ``[vt_playback]``, and the transient key holds its own fixtures.
     - ``make ibis`` after the change read every corner from the cache
   * - The reader of the extraction's kept waveforms accepted a NaN in a time axis, because a NaN passes the test for an increasing axis.
     - minor
     - Times are checked for finite values with the voltages.
     - ``verify/test_vt_playback.py::test_read_simulated_refuses_a_nan_time``
   * - The V-t playback step adds a transistor run of three loads and two edges at every corner, and two faults.
     - minor
     - The transistor side is cached by content, so both faults cost the rebuild and the behavioural runs. One corner at a time with one ngspice thread, in a clone with an empty cache, the transistor side took 133 s (tt), 169 s (ss) and 189 s (ff), and the bench took 4.5 s with the cache full. The fixture figure took 1.0 s at ss.
     - ``.ci/run`` on a clean clone of 4e9f89c under ``taskset -c 0,1`` with an empty HOME: 1781 s (signoff's spec 548 s, its 17 faults 607 s), SIGNOFF PASS

The reset input pad: sky130_fd_io__top_xres4v2
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24. xres4v2's trip points were compared with the other mode's thresholds. The plan's trips of 1.005 and 0.800 V at tt came from decks with EN_VDDIO_SIG_H at 0 V, the VCCHIB-referenced mode, and were judged against the GENERAL_IO_VDDIO_VOLTAGE window (0.825 to 2.475 V). The plan would have written Vinh = 2.475 V for a receiver that switches at 1.005 V.
     - serious
     - The pad file sets EN_VDDIO_SIG_H for each model, and every model takes Vinl and Vinh from its own mode's input_voltage group. xres4v2_vddio and xres4v2_vddio_pullup use GENERAL_IO_VDDIO_VOLTAGE, xres4v2_vcchib uses GENERAL_CORE_VOLTAGE, and all three are written under one [Model Selector]. [Notes] and the report give each trip point beside its own model's window and name the model. In ``ivwatch extract`` the VDDIO mode trips at 1.8475 and 1.3925 V at tt (window 0.825 to 2.475 V), and the VCCHIB mode at 1.0025 and 0.8025 V (window 0.54 to 1.26 V). Every trip point of every corner lies inside its own window.
     - ``extract/test_input_models.py::test_the_project_pad_file_reads``; ``extract/test_trip.py::test_outside_the_window_just_past_each_limit``; ``ivwatch trip`` at tt in ``make check``; the ``trip_points_exchanged`` fault
   * - A join or a structure that is wrong in the pad file reaches the extraction and the playback alike, so no table figure sees it. Without the join the pull-up model fits 0.13 nS at tt, the same as the VDDIO model.
     - serious
     - Each model states its structure, and the extraction stops when the fit disagrees, with the expected and the found structure. A join naming a pin that the cell does not have is refused when the deck is rendered, before any simulation.
     - ``extract/test_input_models.py::test_structure_check_just_past_the_threshold``, ``test_structure_check_of_a_model_that_states_none``, ``test_extraction_refuses_a_join_to_an_unknown_pin_before_simulating``; the ``pullup_join_left_out`` fault
   * - With [GND Clamp] written as I(V) instead of I(V) - I(0), the pull-up's 674 uA at 0 V would stand in both clamp tables.
     - serious
     - The chop is the same as gpiov2's, so the pull-up lands in [POWER Clamp] alone. Planted, the fault gives pullup_z_excess of 13.5 at tt and 24.4 at ff and leaves the other models within the bound.
     - the ``gnd_clamp_without_zero_current`` fault (pullup_z) in ``signoff run signoff/xres4v2.toml``
   * - The VCCHIB mode's rising trip point lags its DC value on a ramp more than the RC filter explains. At tt it lags by 18.9 mV at 10 V/ms, 10.2 mV at 3 V/ms and 5.7 mV at 1 V/ms, about as the square root of the rate. The VDDIO mode lags by under 2 mV at 10 V/ms.
     - minor
     - The check ramps at 1 V/ms across 30 mV around each DC trip point, after a quick move from the rail on the right side of the hysteresis and a 1 us hold. It takes 96 s on 2 cores. A ramp that does not cross counts as a disagreement.
     - ``ivwatch trip sky130_fd_io__top_xres4v2 --corner tt`` in ``make check``; ``extract/test_trip.py::test_ramp_plan_starts_from_the_rail_of_its_branch``, ``test_compare_just_past_the_limit``
   * - The Liberty view of xres4v2 gives PAD no three_state attribute, and the corner reader required one.
     - minor
     - An input pad's corners are read without it. An output pad still needs it, because its playback takes the enable from it.
     - ``make ibis PAD=sky130_fd_io__top_xres4v2``
   * - The hand value of the pull-up must use the temperature the simulator uses. The kit's poly resistor model gives tc1 and tc2 without tnom, so ngspice's default of 27 C applies, and at 25 C the resistors come out 0.18 % low.
     - minor
     - The hand value is the kit's formula for the three weak-resistor segments and the two 250 ohm resistors at 25 C against a tnom of 27 C, 4896.0 ohm. The fit of the accepted tt summary gives 4896.02 ohm. A hand value with one 250 ohm resistor left out stays within 10 %, so the check cannot see that resistor, and a doubled or halved value fails.
     - ``extract/test_pullup_hand.py``
   * - Three models of one pad written as three summaries a corner would each hold the hash of every kit model file that the deck reads (9.3 kB of 15.6 kB), 140 kB against the plan's 100 kB a pad.
     - minor
     - A corner's file holds the conditions, settings and inputs once and each model's tables and written rows under its name, and the models must agree in all but those. The accepted summaries of xres4v2 take 79 kB.
     - ``extract/test_input_models.py::test_summaries_of_several_models_share_one_file_a_corner``, ``test_models_that_differ_in_their_inputs_are_not_merged``, ``test_garbled_shared_files_are_refused``
   * - ``ivwatch regress`` and ``ivwatch accept`` knew one model a summary.
     - minor
     - Both commands read every model of a corner's shared file and compare or copy each model by name, and a model that one side lacks is refused. A requested change sweeps every model of the chosen corners in one session a corner (``ivwatch regress sky130_fd_io__top_xres4v2 --corner tt --temp 100`` took 63 s and named 122 of 212 pull-up model values that moved, with the changed inputs). With ``--report`` the regression report holds a section a model (reports/sky130_fd_io__top_xres4v2_regress_tt_temp100.md).
     - ``make inputs`` in ``make check``; ``make reports``
   * - The threshold mode does not change the pad current. xres4v2_vddio and xres4v2_vcchib give the same playback figures to six digits at every corner.
     - minor
     - None needed. The models differ in Vinl, Vinh and the trip points, which is why both are written.
     - the report's figures by corner and model
   * - xres4v2 adds an extraction, the trip check, a playback bench and three faults to CI.
     - minor
     - With empty caches on 2 cores the extraction took 1 min 55 s (budget 4 minutes), the playback 19 to 20 s a corner on one core (budget 2 minutes) and the trip check 96 s. In CI its signoff run took 14 to 23 s for the spec rows and 143 to 173 s for the three faults.
     - ``.ci/run`` on a clean clone of 41fcd88 under ``taskset -c 0,1`` with an empty HOME: make check took 1824 s (gpiov2's spec 464 s and 17 faults 479 s, xres4v2's spec 23 s and 3 faults 173 s), both signoff runs SIGNOFF PASS; e972c6f took 1594 s with nothing else running

The IHP kit and the sg13g2_io bidirectional pads
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22. The poly resistor of sg13g2_SecondaryProtection takes its substrate terminal from sub!, which the kit netlist never declares global. ngspice meets a singular matrix at x1.xleveldown.xsecondprot.sub!, gmin and source stepping fail, and a transient operating point then succeeds, so every sweep would return its points.
     - serious
     - A row of netlist.toml gives the resistor node 0 inside its subcircuit, because signoff's netlist reader keeps no top-level source. Netlist preparation refuses a node ending in "!" that no .global declares, naming the node, the instance and the subcircuit. The session refuses a singular matrix, quoting ngspice's line with the node, and ngspice's fallback to a transient operating point, quoting the node of the singular matrix before it.
     - ``kit/test_netlist_rows.py::test_no_node_left_floating``, ``test_protection_resistor_tied_to_ground``, ``test_undeclared_global_node_refused``; ``spice/test_session_refusals.py::test_transient_op_after_singular_matrix``, ``test_floating_node_refused``; the ``sub_row_left_out`` fault in ``signoff run signoff/sg13g2_IOPadInOut16mA.toml``
   * - 23. Into 50 ohm to Vc/2 the 4 mA and 16 mA pads swing less than Vc/2 at typ and every cell at the slow corner, so the switch check would stop them.
     - serious
     - The check runs into 1 kohm to Vc/2. The 4 mA pad at slow gives 0.427 and 2.522 V, and gpiov2's pad-file enable fault is still refused.
     - ``extract/test_switch_check_ihp.py::test_the_4ma_pad_switches_at_the_slow_corner``; the ``pad_enable_levels_exchanged`` fault of gpiov2
   * - 25. The OSDI files were in no cache key, so a replaced psp103.osdi would reuse every cached sweep and ``ivwatch regress`` could not name the cause.
     - serious
     - The content hash of every OSDI file a session loads enters the sweep, transient and transistor-side keys and the summaries' inputs. The files that a session loads and the files that key it come from one list. A kit without OSDI files keys as before, so the sky130 caches still hit.
     - ``extract/test_osdi_inputs.py::test_an_altered_osdi_file_misses_the_cache_and_regress_names_it``; the ``osdi_load_left_out`` fault
   * - 26. The writer always wrote Enable Active-Low, and no check read the written keyword.
     - minor
     - The keyword comes from the pad file. The playback's model side reads the enable pin's level of each mode, as the transistor side sets it from Liberty's three_state, through the written keyword, so a wrong keyword plays the driving tables in three-state.
     - ``verify/test_playback.py::test_model_plays_each_mode_by_the_written_enable``; the ``enable_written_active_low`` and ``enable_taken_as_active_low_in_sweep_plan`` faults (playback_z)
   * - 27. p2c crosses in the same 5 mV interval in both directions, so a 5 mV sweep alone gives a window one step wide.
     - minor
     - After the 5 mV sweeps each threshold is located in 0.5 mV steps over the 50 mV on the starting side. [Notes] say how Vinl and Vinh were found and that no hysteresis was found. At typ Vinl is 0.5880 V and Vinh 0.5895 V for every cell, and p2c crosses half of vdd at 0.5887 V both ways. The slow ramp of ``ivwatch trip`` agrees within 0.1 mV.
     - ``extract/test_thresholds.py``; ``ivwatch trip CELL --corner typ`` in ``make ihp``
   * - The kit's MOSFET libraries also define RF devices of model type pspnqs103va. Without psp103_nqs.osdi ngspice prints "Unknown model type pspnqs103va - ignored", which the session refuses like any unknown model.
     - minor
     - The kit file loads psp103_nqs.osdi beside psp103.osdi, r3_cmc.osdi and mosvar.osdi, as signoff's own start-up file does. The pads use no RF device.
     - ``kit/test_kit.py::test_osdi_files_in_order``; every sg13g2 extraction
   * - The rows were to move into the kit files. The prepared netlist's second line names netlist.toml, and its hash keys every cache and summary, so moving the rows would have missed every sky130 cache.
     - minor
     - The rows stay in netlist.toml, each with its kit. The kit files hold the netlist source, the device names and the rest. After the move ``ivwatch regress`` found nothing moved for gpiov2, xres4v2 and both test pads, the only changed input was each pad file's hash, and every sweep and transient was read from the cache. Those summaries were then accepted with the new pad-file hashes. The waveform values that this machine simulated afresh before the move differ from the earlier accepted ones in the sixth digit, far inside the tolerance, and were accepted with them.
     - ``kit/test_kit.py::test_sky130_facts_as_pad_file_held_them``; ``kit/test_netlist_rows.py::test_gpiov2_header_unchanged``; ``ivwatch regress`` of every sky130 pad in ``make check``
   * - The kit's Liberty writes the enable as "c2p_en'", with a trailing ' for the inversion, and one library holds every cell, so the pad pin of the first cell was read.
     - minor
     - The three_state expression is read with either form of inversion, and the pad pin is looked up inside the cell's own group.
     - every sg13g2 extraction; the ``enable_written_active_low`` fault
   * - Into 50 ohm the 4 mA driver swings only 0.2 V (6 % of Vcc at typ), too little for [Ramp] to tell a switching pad from one that does not switch. At 500 ohm the switching-coefficient model missed its own fixture by up to 2.68 % of the swing at fast, because C_comp carries a larger share of the current.
     - minor
     - The 4 mA pad's fixtures are 200 ohm. At 10 ps the time step check moved its fast falling edge into 200 ohm to 0 V by 0.104 % of the swing, so its transients run at 5 ps (0.038 % at most).
     - ``signoff run signoff/sg13g2_IOPadInOut4mA.toml``; ``ivwatch timestep sg13g2_IOPadInOut4mA``
   * - The 16 mA pad's fast rising edge misses vt_timing with 1.851. Into the 0.5 ns line the pad rises slowly through its 80 % level after the reflection returns, and the model, 0.9 % of the swing away, crosses it at 2788 ps where the transistor crosses at 3422 ps.
     - minor
     - The edge is left out of the written file and stands in signoff/pending with its figure. pybis2spice is not run at fast for that cell.
     - ``verify/test_vt_playback.py::test_left_out_edges_stand_in_the_pending_list``; ``ivwatch vt sg13g2_IOPadInOut16mA --corner fast``
   * - The 30 mA pad's falling edge into the line stopped with "timestep too small" at 15.6 ns of a 15 ns window at typ (node vsupply3#branch), long after the edge had settled.
     - minor
     - The typ window of that bench is 12 ns, which still reaches past every 80 % crossing, as the bench checks.
     - ``signoff run signoff/sg13g2_IOPadInOut30mA.toml``
   * - The dantenna copy with tt = 0 changes what the transients see of the kit's model.
     - minor
     - tt enters only the diffusion charge, so the DC sweeps with and without the copy agree within 5.6e-16 A. ``ivwatch diode CELL --corner typ`` runs the four waveforms again with a hundredth of the kit's transit time (7.009 ns), which ran, and they moved by at most 0.0078 % of the swing (the 4 mA pad falling into 200 ohm to Vcc; 0.00039 % and 0.0016 % for the 16 and 30 mA pads).
     - ``kit/test_netlist_rows.py::test_copy_leaves_dc_sweep_unchanged``; ``make reports``
   * - The first osdi_load_left_out plant left the key alone, so the fault copy read its cached sweeps and the extraction passed.
     - minor
     - The fault removes the files from the one list that both loads and keys them, so the copy misses the cache and stops at the load.
     - the ``osdi_load_left_out`` fault
   * - The step adds three extractions, three trip checks, three signoff runs and four faults to CI.
     - minor
     - With empty caches the three extractions took 143 s in all on 2 cores (``taskset -c 6,7`` while other work ran on the remaining cores; budget 3 minutes). In CI the three signoff runs took 72, 61 and 68 s for their spec rows and 51 s for the 16 mA pad's four faults. The whole ``make check`` took 3489 s on 2 cores (budget 60 minutes), against 1824 s for the clean-clone run of 41fcd88. The difference is the machine's and not the change's: gpiov2's spec rows took 646 s in this run against 464 s then, and run side by side on 2 cores each, the tree before this step (62c4c5a) and after it took 769 and 763 s for them.
     - ``.ci/run`` on a clean clone of cb80c98 under ``taskset -c 0,1`` with an empty HOME and CI=true: 587 tests passed, every regression gate found nothing moved, and all five signoff runs ended in SIGNOFF PASS

The package split by stage
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The shared crossing search had no legal home. ramp.py's crossing search serves [Ramp] in the extraction and the V-t playback in verify/, so placing it in verify/ would make extract/ import verify/, against the layout's own rule.
     - serious
     - A spice/ folder, the stage after kit/, holds deck rendering, the session, the cache, the crossing search (``spice/crossing.py``) and the load writers (``spice/loads.py``). ``extract/ramp.py`` and ``verify/model_run.py`` both import the search from there.
     - ``test_layout.py::test_package_follows_the_layout``, ``test_import_inside_a_function_counts``; ``verify/test_vt_playback.py::test_first_crossing_starts_at_the_first_sample_on_the_starting_side``; the ``vt_playback_terminated_at_vc`` fault, remade against ``spice/loads.py``
   * - The flat package of 36 modules had two import circles (extract.py with input_models.py, vt_playback.py with pybis2spice_client.py) and two imports that ran back up. The extraction imported the V-t playback for the left-out edges, which are pad-file data, and it imported the report writer. ibis/assemble.py imported the extraction's tables, so the file format depended on the simulation. Input pads ran through a parallel corner job that borrowed fifteen names from the first.
     - minor
     - The package is split into the stage folders kit/, spice/, ibis/, extract/, verify/, regress/ and report/, and a module imports only from its own folder or an earlier one. Every pad runs through the one corner job of ``extract/job.py``, and ``extract/input_models.py`` keeps only the tables, structure check and trip points of the models under a [Model Selector]. The crossing search and the load writers are in spice/, the behavioural model run that the V-t playback and the pybis2spice client share is ``verify/model_run.py``, the left-out edges are read in ``kit/vt_settings.py``, and the assembly of the IBIS model object is ``extract/assemble.py``. ``ivwatch extract`` writes the extraction's record, build/ibis/CELL.report.json, after the extraction, which no longer writes it. No value moved. With the cache filled before the split, ``ivwatch extract`` of each pad after it read every sweep and transient from the cache and wrote the same .ibs files byte for byte, the same regression summaries and the same prepared netlists for all seven pads, and the records differ only in their timings.
     - ``test_layout.py::test_package_follows_the_layout``, ``test_kit_importing_extract_fails``; ``ivwatch regress`` of every pad in ``make check`` (nothing moved); every fault of the signoff configurations, remade against the moved files. ``.ci/run`` on clean clones of 873e0d6 (after the split) and 1a81f72 (before it), run side by side under ``taskset -c 2,3`` and ``taskset -c 0,1`` with an empty HOME and CI=true and nothing else running: 596 and 587 tests passed, every regression gate found nothing moved, all five signoff runs ended in SIGNOFF PASS with the 24 faults caught, and ``make check`` took 3658 s and 3672 s. Both are over the budget of 60 minutes on 2 cores, by 58 s and 72 s. An hour earlier the tree before the split took 3464 s, also beside another CI run of the project on two other cores, so the machine alone moves the time by about 6 %
   * - The first clean-clone CI after the split stopped in gpiov2's vt_tables bench on "name 'vt_settings' is not defined". ``verify/vt_check.py`` read the left-out edges from their new module without importing it, in a function that only signoff's bench runs, so every test passed.
     - minor
     - The import is in place. The layout test also walks every function of the package for names that it reads and that nothing defines, imports or provides as a builtin.
     - ``test_layout.py::test_every_name_is_defined``, ``test_name_left_behind_fails``; the vt_end, vt_fixture and vt_dc_end rows of ``signoff run signoff/gpiov2.toml``
   * - The prepared netlist's first line named the module that prepared it, and the netlist's hash keys every cache and summary, so a module path of the new layout in that line would have changed the key of every cache and summary.
     - minor
     - The line keeps its text, "prepared by odpad_ivwatch.netlist", which names the project's netlist preparation and not a module path.
     - ``kit/test_netlist_rows.py::test_gpiov2_header_unchanged``

The sg13g2_io input and analog pads
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The analog pad's clamps also float (finding 30 of the plan's review). sg13g2_Clamp_N20N0D and sg13g2_Clamp_P20N0D each hold an rppd (XRoff) whose third terminal is sub!. With only the secondary protection's row the preparation refuses the analog pad ("node sub! of XRoff in subcircuit sg13g2_Clamp_N20N0D"), and with the clamps' node put back by hand the three-state sweep at typ meets a singular matrix at xdut.xpclamp.sub! and falls back on a transient operating point, which the session refuses.
     - serious
     - A substitution row may name a kit device and one of its terminals instead of one instance. The ihp-sg13g2 row ties the third terminal of every rppd on sub! in the subcircuits a cell uses, and the prepared netlist's header names each edited instance. The prepared netlists of the three bidirectional pads, whose only rppd is XR, are byte for byte what they were, so none of their cache keys or summaries changed.
     - ``kit/test_netlist_rows.py::test_no_undeclared_global_node_after_preparation`` (every sg13g2 pad file), ``test_analog_pad_rows_tie_every_poly_resistor``, ``test_secondary_protection_row_alone_leaves_the_clamps_floating``, ``test_floating_clamp_node_stops_the_sweep``, ``test_device_row_refusals``; the ``clamp_sub_rows_left_out`` and ``sub_row_left_out`` faults; ``ivwatch regress`` of the three bidirectional pads (nothing moved, 0 inputs changed)
   * - The exchanged-threshold fault could not fail its check (finding 31). p2c enters its 10 % and 90 % bands at 0.5880 and 0.5895 V at typ, so an exchange moves each threshold by about 1.1 mV, inside the 10 mV of the ramp check.
     - serious
     - The writer refuses a Vinl at or above its Vinh in any column, and the strict reader refuses it in [Model] and in each column of [Model Spec], each naming the model. The fault exchanges the measured values in the extraction and must be stopped by the writer.
     - the ``vinl_vinh_exchanged`` fault of ``signoff/sg13g2_IOPadIn.toml``; ``ibis/test_ibis.py::test_writer_refuses_vinl_at_or_above_vinh`` (equal, 0.1 mV above and 0.1 mV below, in each column); the cases ``input_thresholds_exchanged.ibs`` and ``input_spec_min_equal.ibs``
   * - The writer and the strict reader had no rules for a model without thresholds. A Terminator would have been written with "Vinl = NA", and the reader took Vinl and Vinh from any model type. A refusal of a keyword named the type but not the model, and the peer comparison checked neither Model_type nor Vinl and Vinh.
     - minor
     - Terminator, Series and Series_switch hold no thresholds: the writer writes neither Vinl nor Vinh nor [Model Spec] for them and refuses a finite one, and the reader refuses either in [Model] and in [Model Spec] before it reads the value. Every refusal of a keyword by model type names the model, with its article (a Terminator, an Input). The comparison of ``ivwatch check`` compares Model_type and Vinl and Vinh with both readers. pyibis-ami 10.1.0 reads the written Terminator with no complaint.
     - ``ibis/test_ibis.py::test_terminator_round_trip``, ``test_writer_refuses_on_terminator``, the seven ``terminator_*.ibs`` cases; ``ibis/test_peer.py::test_peer_reads_terminator``, ``test_model_type_and_thresholds_are_compared``; the ``vinl_written_into_terminator`` fault; ``ivwatch check sg13g2_IOPadAnalog``
   * - The threshold plan refused every pad without an enable, so the input pad's Vinl and Vinh could not be measured, and the slow ramp of ``ivwatch trip`` took the output-off levels of the pad file's enable, which an input pad lacks.
     - minor
     - The plan and the ramp serve an input pad with no levels to set. The report and [Notes] say "with the output off" only of a pad that has one.
     - ``extract/test_thresholds.py::test_input_pad_plan_and_a_p2c_stuck_at_its_rail``; ``ivwatch trip sg13g2_IOPadIn --corner typ`` (0.0 and -0.1 mV from the DC values)
   * - The report of an input pad of the ihp-sg13g2 kit said that the diode transit-time comparison "was not run, because build/diode/... does not exist", though the pad has no waveforms for it to compare, and it printed the data-leak figure of an input pad as nan.
     - minor
     - The diode section says that the comparison does not apply to a pad without waveforms and that C_comp was not simulated with the kit's transit time. The data-leak column says none for an input pad.
     - ``report/test_report_kit.py::test_input_pad_report_sets_c_comp_beside_liberty``
   * - The kit's Liberty gives sg13g2_IOPadIn's pad pin 220.7 fF at typ, 2.09 times the AC C_comp of the extraction (105.8 fF, and 105.8 fF by charge), and 2.17 times at fast. The kit's library is the reference that a timing engineer reads first.
     - minor
     - None in the model, which keeps its own measured C_comp: the difference is a fact about the kit's library. The report sets C_comp, the clamp currents and the Liberty capacitance of the same corner side by side, with the run that made each. The Liberty reader converts by the library's capacitive_load_unit and refuses a value without one.
     - ``kit/test_corners.py::test_pin_capacitance_of_the_kit_at_typ``, ``test_pin_capacitance_in_farads``, ``test_pin_capacitance_refusals``; ``extract/test_record.py::test_clamp_currents_on_the_grid_and_past_it``; reports/sg13g2_IOPadIn.md
   * - The structure fit had no case on the analog pad, whose large clamps are off MOSFETs on the pad.
     - minor
     - None needed: the fit of the analog pad's own typ sweep is 345.5 pS, and with 9.9 uS or 10.1 uS to ground added it finds no termination or a termination to GND, on either side of the 10 uS threshold.
     - ``extract/test_structures.py::test_analog_pad_clamps_against_the_threshold``

Liberty for the sg13g2_io signal pads
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Both edges of a grid point in one transient started the second edge from a state that had not settled. sg13g2_IOPadInOut30mA at typ, 0.02 ns into 1 pF: after a window of 2 ns the rising pad stood at 3.263 V, within the 2 % band, but its pre-driver had not settled, and the falling edge gave a slew of 571 ps against 879 ps from the DC operating point, which signoff's arcs check measured.
     - serious
     - Each edge is its own transient from the DC operating point, as signoff's arcs check runs them, and a grid point, both edges together, is one cache entry. The fall slew at that point is now 878.5 ps.
     - the arcs check of ``signoff run signoff/sg13g2_io_liberty.toml``
   * - The plan counted about 6 minutes on 2 cores for the characterisation. At the project's reltol of 1e-4 and a step limit of a hundredth of the window, one grid point of a pad arc took 1.2 to 1.7 s, so the ten cells at three corners would have taken about 20 minutes on 2 cores.
     - minor
     - An edge of the pad runs at reltol = 1e-3, the setting of signoff's own arc runs, with the step limit at a sixtieth of the window. Against reltol = 1e-4 with a hundredth, the delays and slews of sg13g2_IOPadInOut16mA at typ moved by at most 0.3 % at twelve points, and 60 against 100 steps moved sg13g2_IOPadOut30mA's by at most 0.3 %. An edge of p2c keeps 1e-4, because at 1e-3 its fall slew at 3.5 ns and 0.024 pF moved from 132.6 ps (a 5 ps step limit) to 142.1 ps.
     - the arcs check; the budget row in signoff/pending where the characterisation is over its 10 minutes
   * - The first window of an edge was too short for many points of the weak pads at slow, and each retry doubles the window and runs the edge again.
     - minor
     - The first window is three times the cell's settle_ns_per_pf times the load, at least 3 ns after the input ramp; the retries fell from 136 of 1425 points to 29.
     - ``ivwatch liberty ihp-sg13g2`` (the tries kept with each cached point)
   * - The precharge switch closed with an on-resistance of 1 mohm onto a pad 0.38 V from its source, and ngspice stopped with "Timestep too small" (sg13g2_IOPadInOut16mA at slow).
     - minor
     - The switch closes at 1 ohm, which still charges 30 pF in 30 ps.
     - ``ivwatch liberty ihp-sg13g2``
   * - A core pin ramped with the driver off and the pad switch open left the pad tied only by reverse-biased junctions, and the operating point fell back to a transient one.
     - minor
     - The pad is held at 0 V through the switch while a core pin ramps.
     - ``ivwatch liberty ihp-sg13g2``
   * - The key of a pin capacitance named the pin and the ramp but not the sources, so a fault that ramps the pad with its driver on would have read the cached capacitance and passed.
     - serious
     - The key holds the whole plan of the ramp, as a grid point's key holds its plans.
     - the ``pad_capacitance_with_driver_on`` fault
   * - The shared signoff ``levels`` of the pad, 10 % and 90 % of iovdd, made signoff drive the input pad of sg13g2_IOPadIn between 0.33 V and 2.97 V, and its delays to p2c moved by up to 100 % at grid points.
     - minor
     - sg13g2_IOPadIn has a [[cell]] entry that drives its pad from rail to rail, as the characterisation does.
     - the arcs check
   * - Halfway between the five pad transitions the rising pad-to-p2c delay lay 5.6 ps from the straight line between its neighbours at typ, where signoff allows 2.4 ps, because it crosses zero near a pad edge of 0.6 ns.
     - minor
     - The pad transitions of that arc hold every midpoint, nine points in all.
     - the arcs check
   * - signoff's logic check pulls a disabled pad with a conductance that it scales as about 0.32 pF over its step time (8.8 uS at steps of 36 ns, 2.35 uS at 135 ns). A pad of 0.11 to 0.24 pF therefore reaches the same 0.645 V and 2.339 V (sg13g2_IOPadInOut30mA at typ) whatever step_ns is, and the z state of the six TriOut and InOut cells fails at every corner.
     - minor
     - The command can't serve a pad of this capacitance, so the items stand in signoff/pending with a reason that starts with 'tool:'. The project's own check stands in: ``ivwatch liberty`` stops when a disabled pad draws 1 uA or more at 0 V or at Vc with c2p low or high, and every one draws at most 6.6 nA (sg13g2_IOPadInOut30mA at slow), so it follows a pull of 8.8 uS to within 1 mV.
     - ``extract/test_characterise.py::test_disabled_pad_just_past_the_limit``; the record of ``ivwatch liberty ihp-sg13g2``; the logic row of signoff/pending
   * - signoff's arcs check found the enable fall slew of sg13g2_IOPadTriOut30mA at typ, between the grid points at 0.4857 ns and 2.125 pF, 6.6 % from the table (473.8 against 507.3 ps). Its first deck had stopped on the operating point of its second transient ("Timestep too small" on the dantenna_tt0 diode of the n-clamp's gate), and its retry deck drops trtol = 0.15 for ngspice's default of 7. The same retry deck run again with trtol = 1 gives 481.6 ps, and the project's own run gives 478.0 ps.
     - minor
     - The item stands in signoff/pending with a reason that starts with 'tool:'. A test runs the point again by the characterisation's own method and holds all four tables to it within 5 % or 2 ps.
     - ``extract/test_liberty_points.py::test_enable_fall_slew_between_points``; the arcs row of signoff/pending
   * - The kit's library is far from ngspice on the same netlist in places: for sg13g2_IOPadIn its rising pad-to-p2c delay stays near 83 ps at large pad slews, where the run gives about -0.79 ns at 3.5 ns and 0.024 pF, and its pad capacitance is 220.7 fF where the charge over the swing gives 110 fF.
     - minor
     - None in the libraries, which hold the project's own runs. The report states each fact with its point, and the kit comparison's median stays within its bound.
     - reports/sg13g2_io_liberty.md; ``ivwatch kit-tables ihp-sg13g2``
