Design review table
===================

We keep one row for each finding of the design review of the architecture (R1 to R13), for each
finding of the later rounds once its part is built (R20 to R24, R38 to R41, R59 and R62), for each
finding of our own while building it (R14 to R18, R26 to R37, R42 to R57 and R65 on), and for each case of the second review
of the plan (S1 to S3). A row names the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. A finding whose part is not built yet says so; its rule stands in the reason
of that part's row in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix, and its state
     - test or run
   * - R1
     - ebufn_2 A to Z at light load is read 2.75 fF too heavy, because OpenSTA adds Z's own pin
       capacitance to the net.
     - serious
     - Built: the load index of a three-state output is the whole net's capacitance, Z's own
       included, and the bench loads Z with the index less Z's capacitance for that edge
       (``rise_capacitance`` for cell_rise and rise_transition, ``fall_capacitance`` for the
       others), because OpenSTA takes the driver pin's capacitance of the output edge. The axis
       starts at 0.1 fF more than Z's larger capacitance (R20). Signoff's arcs deck loads Z with
       the index itself, so 27 of its 36 ebufn_2 delay and slew items at commit 5495752 differ by
       Z's share and stand in ``signoff/pending`` as 'tool:' rows with the figures seen.
     - Spec row ``tristate`` (every combinational and enable table of ebufn_2 against direct runs
       on its grid points and at the centres of its grid cells, with Z's capacitance read from
       the written Liberty); ``tests/paths.rs`` on the path case ``ebufn_light``, where OpenSTA's
       ``report_net`` gives Z 2.504 fF of its net's 4.763 fF at tt_025C_1v20.
   * - R2
     - inv_1 in the 20% library crosses 20% before its input does, so a crossing searched only
       after the input's would be missed, and the SDF would hold a negative IOPATH.
     - serious
     - Built for measurement: every crossing of every level is recorded over the whole
       transient, and a delay takes the last crossing in the output's direction. The 20%
       library and the SDF writer are not built yet.
     - ``measure::tests::last_crossing_is_taken_after_a_glitch``; the SDF part is pending
       (``sdf:writer``).
   * - R3
     - ebufn_2 enable and disable benches with pulls that fight a weak driver at 1.2 V.
     - serious
     - Built: an enable starts Z at the other rail through a 10 mS hold that is released 30 ps
       before the input ramp, and the run fails where Z is not within 1% of that rail when the
       ramp starts. A disable holds Z at VDD/2 through 1 mohm and reads the driver's current, so
       nothing fights the driver. The share at which the disable ends is one half (R34).
     - ``characterize::tests::an_enabled_output_starts_within_one_percent_of_the_other_rail``;
       ``bench::tests`` on the hold and the probe; signoff arcs on the enable items, whose decks
       also start Z at the other rail; spec row ``disable`` (a second method, R35).
   * - R4
     - Charge over swing and an AC capacitance differ by 10% on correct data.
     - serious
     - Built: an input's capacitance is its charge to the slew threshold where its edge ends
       (R67) and Z's its charge over the swing with the driver off, per edge, the largest over
       every state of the other inputs. The second fixture drives an input with the driver
       waveform and charges Z through 10 kohm from a step, and integrates the source's current.
     - Spec row ``capacitance`` (every input of every cell and Z of ebufn_2).
   * - R5
     - A net with no resistance gives 0/0 in the pi formulas; a mesh is not a tree.
     - minor
     - Built: moments come from solves on the conductance and capacitance matrices, so a mesh
       needs no tree walk, and a net whose Elmore delay is below 0.01 ps is one capacitor with
       Ceff equal to its total. Any other net whose pi gives a negative or non-finite element is
       an error.
     - ``rc::tests`` (single node, a 1 milliohm segment and one just past the limit, a two-path
       mesh against its equivalent resistor); ``tests/nets.rs``
       ``current_source_ceff_of_a_single_node_is_its_total``; the cases single_mux2i_1 and
       mesh_buf_8 in spec row ceff.
   * - R6
     - The step-halving test reran a point under the same cache key and could not fail.
     - serious
     - Built: a circuit's key holds the session settings, the rendered deck with its ``.temp``
       and options, the hashes of every file reached through ``.lib`` and ``.include``, the
       ngspice version and the measurement version; a point's key adds its exact ordered
       commands, its stop time and its probes with their levels. The step test bypasses the
       cache.
     - ``cache::tests::a_changed_tran_line_changes_the_key``,
       ``cache::tests::an_included_file_changes_the_circuit_key``,
       ``halving_the_step_limit_moves_delay_and_transition_little`` (keys differ, both runs
       simulate).
   * - R7
     - ``alter v dc=`` leaves a PWL in place, so a point depends on the arc before it.
     - serious
     - Built: every point sets every supply, input, load, pull and breakpoint train in full.
     - ``a_point_gives_the_same_numbers_in_a_fresh_worker_and_after_other_points`` (see R27).
   * - R8
     - o311ai_1 at 1.2 V with the kit's 1.5 ns limit reaches max_capacitance below four inv_1
       inputs.
     - serious
     - Built: each corner's maximum transition is the kit's ``default_max_transition`` times the
       ratio of inv_1's FO4 delay at the corner to that at tt_025C_1v80, both our own; a table
       lookup outside its index range is an error. Net and path cases are made per corner from
       its own library, with loads up to 0.75 of a max_capacitance and inputs up to 0.6 of the
       last transition index, and OpenSTA checks every path's slews and capacitances.
     - ``fo4_delay_agrees_with_a_chain_of_fanout_four``; ``table`` lookup tests; the spec row
       files, whose path_violations were 0 at both corners in the run of ``doc/paths.rst``.
   * - R9
     - The run count left out an edge and the checks, and a step limit from the faster edge made
       a fa_1 run take 10,014 time points.
     - serious
     - Built, with the change of R14: the step limit comes from the slower edge, and a second
       pass puts breakpoints across the output edges.
     - The 2-core CI time in ``doc/characterisation.rst``.
   * - R10
     - The threshold fault changed the cache key and would re-run the whole characterisation.
     - serious
     - Built: entries hold crossings at 10% to 90% in steps of 10% and any other header
       threshold; thresholds are applied after the cache. ``target/`` lies in the project. This
       held only once numbers came back from the cache exact (R26) and no deck depended on the
       header (R24).
     - The faults check of ``signoff run signoff/uptic.toml``. The fault's build log says
       ``simulated 0 points and took 4810 from the cache``, and the check's time before and
       after is in ``doc/characterisation.rst``.
       ``a_header_read_with_another_input_threshold_measures_from_the_cache_alone``.
   * - R11
     - An interpolation error that passes on the 50% table can break the 20% table.
     - serious
     - Not built yet: the 20% library is not written. Refinement judges a delay and a transition
       table from the same check runs, at the fixed thresholds of R24; the 20% library's delay
       thresholds must join them when it is built.
     - Not built yet (``library20:build``).
   * - R12
     - One Ceff and one resistance mis-shape the tail of a shielded net.
     - serious
     - Built: the shielding study at tt_025C_1v20 (``doc/nets.rst``) timed the inv_1 pin behind
       buf_8 and o311ai_1 on lines of 1 and 10 segments at 14 ratios from 0.02 to 15. One Ceff
       reached 4.10 times 5% or 2 ps and two Ceff 2.72, and two Ceff could not time 20 of the
       112 edges. The driver is therefore the plan's fallback, a current source tabulated from
       its own runs with a fitted output capacitance, which reached 0.63. Receivers load the net
       by their own charge curve (R52).
     - ``uptic nets study``; spec row ceff over all net cases; ``tests/current.rs``.
   * - R13
     - Checking each axis's midpoint alone lets two errors just under 2.5% add to 5% at a cell
       centre.
     - minor
     - Built: checks at the centre of every grid cell and three quarters into the last interval
       of each axis, against 2.5% or 1 ps.
     - ``characterize::tests::check_points_cover_centres_and_last_intervals``, the refinement
       tests, signoff arcs between-grid items.

Findings of the later rounds
----------------------------

R19 to R23 concern the nets, paths and SDF parts, and R25 the budget of all eight cells. Each gets
a row here with its part. R20's part, the start of the load axis, R21's, the nets, the paths of
R22 and the driver waveform of R23 are built. R19's part, the SDF writer, is not. R59 and R62, of
the seventh round, concern a three-state driver on a net and are built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix, and its state
     - test or run
   * - R20
     - Ceff of a strongly shielded net falls to about 0.3 fF (buf_8 at 1.2 V behind 20 kohm to one
       inv_1), below the first load index of 0.5 fF, and a lookup outside an index is an error,
       never an extrapolation.
     - serious
     - Built: every table's load axis starts at 0.1 fF, and a three-state output's at 0.1 fF more
       than its own larger capacitance. The estimates run at 0.1 fF and 10 fF, and the search for
       max_capacitance still chooses its worst case at 32 fF. With straight ramps at the inputs the
       pruning study on the new axes left out fa_1's B to COUT at tt_025C_1v20, where leaving a
       state out came within 0.945 of the bound of the worst, and halving the step limit at
       0.1 fF moved two cases of the step test just past its bound. With the driver waveform the
       study covers every group and the largest change is 0.67 of the bound. ``uptic nets
       generate`` runs the model on every case it writes and names any case that leaves an
       index; none does, and a load-pin slew past half of the receivers' transition axis makes
       the case's net smaller first.
     - ``characterize::tests::geometric_axis_ends_exactly``; the step test at 0.1 fF; the pruning
       study and the characterisation of the three corners in ``doc/characterisation.rst``.
   * - R21
     - OpenSTA's ``prima`` needs CCS data and falls back to ``dmp_ceff_elmore`` without a
       message on an NLDM library; its pi and Arnoldi reductions drop the resistor that closes a
       loop.
     - medium
     - Built: ``uptic nets`` runs ``dmp_ceff_elmore``, ``dmp_ceff_two_pole`` and ``arnoldi``
       only and says why not ``prima``, and ``reports/nets.md`` marks the mesh case as timed by
       OpenSTA as a tree. No mesh stands in a path: every net of every path case is a tree, and
       ``tcl/paths.tcl`` runs the same three calculators.
     - ``reports/nets.md``; ``tests/opensta.rs``; ``tests/paths.rs``
       ``every_cell_is_a_stage_and_the_cases_cover_their_plan_at_both_corners``.
   * - R22
     - A receiver's pin capacitance is its charge into 1 fF, while a heavily loaded receiver
       draws part of its gate-drain charge after its input has settled, so OpenSTA reads the
       driving stage late, against the early reading of a ramp-driven table under a real tail.
     - low
     - Built: the path cases hold receivers that drive 0.75 of their max_capacitance and inputs
       at 0.6 of the last transition index, and ``reports/paths.md`` gives every stage's error
       with its sign. slow_heavy_inv_1's first inv_1, whose receiver is heavily loaded, reads
       +4.9% at tt_025C_1v80 and -1.5% at tt_025C_1v20 on a rising input.
     - ``reports/paths.md``; ``doc/paths.rst``.
   * - R23
     - At 1.2 V ramp-driven tables read stages behind RC tails early; resistive_buf_8 missed
       paths by 13.2%.
     - serious
     - Built: one driver waveform, fixed by rule, drives every table, reference and signoff input.
     - Spec rows paths, ceff; fault ``reference_ramp``; ``tests/waveform.rs``.
   * - R24
     - The threshold fault's copy re-simulated the library. Each point's stop time came from a
       delay estimate at the header's thresholds, and the 1.2 V transition axis from an FO4 ratio
       measured the same way, so the patched threshold changed the ``tran`` lines and the axes.
     - serious
     - Built: thresholds held in code (50% for delays, 20% and 80% for slews, derate 1) shape every
       deck and choose every point. They set the input edges, the estimates behind each window,
       the speed reference, max_capacitance and the refinement checks. The written tables are
       read from the same crossings at the header's thresholds. A header whose output or slew
       thresholds or derate differ from the fixed ones is refused, because refinement would judge
       other tables than those written. An input threshold may differ, because an input edge
       crosses any level at a time linear in its transition, which bilinear interpolation
       follows exactly. The plan names 10% to 90% for ramps. We keep the kit's 20% and 80%,
       at which the kit defines its maximum transition and with which the windows and the step
       test were settled.
     - ``a_header_read_with_another_input_threshold_measures_from_the_cache_alone`` (no point
       simulated, the falling tables of inv_1 change and the rising ones do not),
       ``a_header_with_another_output_threshold_is_refused``,
       ``measure::tests::an_output_or_slew_threshold_just_off_the_fixed_one_fails_naming_it``;
       the faults check's build log.
   * - R38
     - inv_1 rising at 1.2 V, 9.4 ps into 38.67 fF, placed on the trains of its point at 11.75
       fF, stops before its output's 90% crossing; the settled test of the first engine would
       have taken the pass that found no whole edge. An ebufn_2 disable placed from the estimate
       of a fast input stops before the driver releases.
     - serious
     - Built: a table point runs once where it can be placed and accepted. Its first pass is
       placed from the estimate of its side state before the state's first point, and after it
       from the state's points measured earlier in the cell job's walk (bilinear inside a
       recorded cell, a parallelogram where records lie on both lines through the point, a
       straight line along one line). A pass is accepted only where the input crosses every
       recorded level in its own direction, the measured output's last crossing of every level
       goes its expected way or a disable's driver current releases, its own end lies within its
       stop, and its trains cover those its own crossings call for with a quarter edge to spare.
       Otherwise a pass runs on its own crossings, or over the full window where it found no
       edge. A pass that is not accepted is never read and is never an error. Estimates start
       over the full window with a quarter of the time points, as before.
     - ``tests/acceptance.rs`` on recorded passes: the inv_1 case and the ebufn_2 disable are
       rejected, and an accepted inv_1 pass is rejected just past each condition and accepted
       just inside it (``record_the_passes`` writes the cases); ``bench::tests`` on edges, trains
       and cover; ``characterize::tests`` on the verdict and the placement; the step test (R41).
   * - R39
     - One run per point and leaving states out of check runs save about 2.1 times, short of the
       2.5 times the budget needs.
     - serious
     - Built: ``characterize.md`` breaks runs and time points down by purpose and pass, and the
       cuts follow it. One run per point saved 10% of the time points, because a measuring pass
       cost five times a coarse one (R42). Trains with half the intervals, a pass that ends at its
       last 90% crossing, a load axis that starts with six points, the transition axis probed
       first on a miss, placed charge runs and pruned check runs (R40) gave the rest: 4,309,545
       and 4,365,428 time points at tt_025C_1v80 and tt_025C_1v20 at commit 47ad2ec, against
       10,921,047 and 11,322,834.
     - ``characterize.md`` of each corner; the runs and time points in
       ``doc/characterisation.rst``; the 2-core ``.ci/run`` of 20 min 20 s there.
   * - R40
     - The pruning rule would act unproven on groups whose states no study compared, and mux2i_1
       S has one state in each group.
     - medium
     - Built: ``uptic characterize --pruning-study`` runs every state at every check run and
       writes ``pruning.toml`` with the groups of two or more states where, at every check run,
       the worst of the states the rule keeps lies within a tenth of the refinement bound of the
       worst of all. Only those groups, at the corners of the study, leave states out. A group of
       one state is never pruned.
     - ``characterize::tests`` on the rule and the coverage, with unequal values in both orders;
       ``tests/pruning.rs`` runs the study again on three groups at 1.2 V; the study run in
       ``doc/characterisation.rst``.
   * - R41
     - The step test ran each case in a fresh characteriser, so none was a point accepted in one
       pass on a neighbour's edges.
     - medium
     - Built: the step test walks the tables of inv_1 and buf_8 at 1.2 V as the characteriser
       does and takes the last two loads of each table at both ends of its transition axis, both
       edges. It requires that some of them ran once on a neighbour's edges; the six arcs at the
       ends of the axes stay in.
     - ``halving_the_step_limit_moves_delay_and_transition_little``.
   * - R59
     - ebufn_2 enabled, A to Z, into a shielded line: the reduced net of the playback runs carried
       Z's pin as a capacitor on top of the pin inside the transistor netlist. On our case
       tapped10_ebufn_2 the reduced net against the tree read ratios of 7.76 at 1.8 V and 8.54 at
       1.2 V (rising input, ``uptic nets`` with the code of commit ce008fd). No net case had a
       three-state driver.
     - serious
     - Built: the playback runs take the reduced net and Ceff less the pin of the output edge,
       and the lookups and the current source's net keep it, so the pin counts once in each. The
       net cases single_ebufn_2, line2_ebufn_2 and tapped10_ebufn_2 stand at both corners; their
       worst ratio is 0.55 (``reports/nets.md``).
     - ``tests/nets.rs``
       ``a_three_state_driver_pin_is_counted_once_in_every_circuit_and_lookup``; row ceff with the
       three cases; fault ``pin_twice``.
   * - R62
     - A current source driving the net without Z's pin behaves like the table at the net's
       capacitance alone, because its output capacitance is fitted against index values that
       hold the pin.
     - serious
     - Built: the current source's net and the table lookups hold the pin. Its fit had a floor
       of zero, which ebufn_2 reached (R65).
     - ``nets::current::tests::a_pin_in_the_load_index_is_left_out_of_the_fitted_output_capacitance``.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R14
     - The step limit of the slower edge leaves a fast output edge under a slow input ramp with a
       few time points, and ngspice's truncation error control does not fill them in. inv_1 at
       1.8 V, a 1.27 ns input into 2.8 fF: a 53 ps limit gave a delay of 35.1 ps where a 1 ps
       limit gave 37.9 ps. buf_8 at 1.2 V with a 3.7 ns input into 0.5 fF stayed 1.3% off even
       with breakpoints on its output edge alone, because its first stage switches earlier.
       These figures come from batch ngspice runs made while fixing this; their decks were not
       kept.
     - serious
     - Each point runs twice. The first pass, with the slower edge's limit, finds where the
       outputs switch. The second adds two pulse trains on nodes of their own, whose corners are
       breakpoints: 40 from the input's 20% of swing to the first output edge, and 20 across the
       output edges. Measurements come from the second pass.
     - ``halving_the_step_limit_moves_delay_and_transition_little`` (inv_1 and buf_8 at 1.2 V,
       both ends of both axes: the largest change is 0.36 of 0.5% or 0.1 ps).
   * - R15
     - Refinement capped at 12 points could not hold inv_1's falling delay at 1.8 V to 2.5% or
       1 ps. Under slow inputs the delay bends with load (at a 1.29 ns input it rises 50 ps per
       fF at 0.5 fF and 17 ps per fF at 7 fF) and crosses zero near 1.6 fF, where the 1 ps floor
       binds. The arc missed by 1.6 ps at 12 by 12 points, and inv_1 was left out.
     - serious
     - The cap is 16 points; the bound is unchanged. The 1.8 V falling table now has 14 by 16
       points.
     - ``characterize.md`` of each corner lists every table's size and its worst check; the
       refinement unit tests.
   * - R16
     - The plan multiplies a measured transition by ``slew_derate_from_library``. Liberty
       defines a table value times the derate as the time between the slew thresholds.
     - minor (the kit's derate is 1.0)
     - We follow Liberty: a measured time is divided by the derate, and an input ramp lasts the
       index value times the derate over the share of swing between the thresholds.
     - ``measure::tests::delay_and_transition_of_two_ramps_by_hand`` and
       ``ramp_duration_by_hand``, each with a derate of 0.5.
   * - R17
     - ngspice 45's shared library misreads a long command without an error: an ``alter`` of a
       PWL of 1297 characters gave a wrong waveform where one of 881 was read right.
     - serious
     - The session refuses any command over 800 characters, and breakpoints are set by pulse
       trains rather than by corners added to an input's PWL.
     - ``spice::session::tests::a_long_command_fails_before_reaching_ngspice``.
   * - R18
     - ``ngSpice_nospiceinit`` crashes when called before ``ngSpice_Init`` in ngspice 45.
     - minor
     - Workers start with HOME set to their run folder, which holds no ``.spiceinit``.
     - No test: the run folders are written only by UPTIC.
   * - R26
     - Identical inputs gave a different library on every run that read the cache, and a rerun on
       a warm cache simulated nearly every point again. At commit 5da8435, ``uptic characterize
       --corner tt_025C_1v20`` with two workers simulated 2,088 points and took 4 from the cache
       of a whole run before it, and ``default_max_transition`` moved from 4.5808535450 to
       4.5808458485. serde_json's default parser may return a number one unit in the last place
       off. A crossing read back from the cache then differed in its last bit from the one
       measured, the breakpoint trains and windows made from it moved, and with them every later
       cache key. The first key that differed was the second pass of the speed reference's first
       estimate point.
     - serious
     - serde_json is built with its ``float_roundtrip`` feature, which parses every number it
       wrote back to the same bits. Two runs from an empty cache already agreed, because each
       read the worker's numbers once.
     - ``cache::tests::an_entry_gives_back_every_number_to_the_last_bit`` and
       ``protocol::tests::a_reply_crosses_the_pipe_to_the_last_bit``, which both fail without the
       feature; ``a_second_run_on_a_shared_cache_simulates_nothing_and_writes_the_same_bytes``
       (one and two workers);
       ``a_run_whose_worker_ends_after_a_count_of_answers_reruns_only_the_rest``; three
       consecutive ``make libs`` in ``doc/characterisation.rst``.
   * - R27
     - The statement of work runs every point after ``alter`` and ``reset`` in one session, and
       the engine sends no ``reset``. In ngspice 45 ``reset`` loads the circuit again. In batch
       ngspice with the combined tt models and only the cell's subcircuit, 100 resets took 3.3 s
       on an inv_1 bench and 13.2 s on a buf_8 bench, 33 and 132 ms each. A run of those cells
       at tt_025C_1v20 took 16 and 93 ms in the CI run of ``doc/characterisation.rst``. The
       decks were not kept.
     - minor
     - No ``reset``, which would make each run two and a half to three times as long. A point already does
       not depend on the points before it, because each one sets every source, load, pull and
       breakpoint train in full (R7). The test below shows it to the last bit.
     - ``a_point_gives_the_same_numbers_in_a_fresh_worker_and_after_other_points``: nand2_1
       through A and B on both edges and buf_8 on both edges, at light and heavy loads, fast and
       slow inputs, with and without the charge probe and breakpoint trains. Each point runs
       first in a fresh worker of its own and after an operating point and the other points in
       every other worker, and the 14 pairs of observations are equal.
   * - R28
     - o311ai_1 at 1.2 V: with A1 to A3 low and B1 and C1 high, Y is driven high through three
       pull-ups in series, and the 100 kohm pull to VDD/2 held it at 1.0199 V. That is outside 10%
       of the rail, so the truth table failed and the cell could not be characterised. In the
       same run mux2i_1 at 1.2 V stopped after its first point; its message was not kept.
     - serious
     - Each input vector has two operating points. The one with the pull finds outputs that are
       not driven (within 10% of VDD/2). The one without it judges a driven level, which must lie
       within 10% of a rail.
     - ``logic::tests::classify_levels_and_limits`` (a pulled 1.02 V with a free 1.199 V is high);
       ``truth_tables_and_side_states_follow_each_cells_documented_function`` (all five new
       cells at 1.2 V against the kit's documented functions, written in the test as Boolean
       expressions, and the count of side states of every arc).
   * - R29
     - fa_1's A to SUM at 1.2 V, input falling in 20 ps into 0.5 fF, with CIN high: SUM never rose
       through 80% inside the stop time. The window came from the estimate of the arc's first
       side state (B high), and with CIN high SUM waits for the carry.
     - serious
     - Every side state has its own estimate of delay and output ramp, and so its own window.
     - The characterisation of fa_1 at both corners (``characterize.md``).
   * - R30
     - Halving the step limit moved fa_1's SUM transition at 1.2 V by up to 5.6 times the step
       test's bound (A falling in 4.5 ns into 0.5 fF with B high, 58.14 ps against 56.52 ps). The
       edge train spread 20 breakpoints over the 10% to 90% span of both outputs as the first
       pass saw it, and COUT falls about 400 ps before SUM rises. The second pass also ran the
       whole settling time of the window, three delays and six ramps after the input, where
       nothing is measured. Figures from ``uptic point`` runs at 40 and 80 time points per edge;
       their outputs were not kept.
     - serious
     - The edge train follows the 20% to 80% part of the measured output's edge, from two edges
       before it, where the inner stage that drives the output switches, to half an edge after,
       with a spacing of a 40th of 1.6 edges. With half an edge before, a2bb2o_2's X rising under
       a 4.5 ns input into 0.5 fF moved by 3% (46.17 ps against 44.77 ps) when the step limit was
       halved, and with two by 0.1%. With two edges before, fa_1's SUM under the same input moved
       by 0.1% with or without COUT's edge in the train; with COUT's edge and the gap at SUM's
       spacing, one run took up to 13,000 time points, so the train leaves it out. The second pass
       stops one and a half edges after the last 90% crossing. A pass whose own edges call for a
       train a third finer, or wider by a quarter edge, runs once more with it, at most four
       passes in all. The first pass, which only finds the edges, has a quarter of the time
       points.
     - ``halving_the_step_limit_moves_delay_and_transition_little`` (eight arcs of six cells at
       the ends of both 1.2 V axes; the cases still past the bound are listed in the test and in
       ``signoff/pending`` as ``step:slow-input``); ``bench::tests`` on when breakpoints have
       settled.
   * - R31
     - max_capacitance simulated every arc, edge and side state at both ends of the transition
       axis at each load of the bisection: 136 runs a load for o311ai_1's 17 side states, about a
       tenth of its runs.
     - minor
     - The bisection follows the worst case at 32 fF. Every case is then simulated at the load
       found, and one past the maximum there joins the bisection, which runs again.
     - ``characterize::tests::the_largest_load_holds_for_the_worst_case_in_either_order`` and
       ``a_case_past_the_maximum_at_the_found_load_joins_the_bisection``.
   * - R32
     - The spec row ``files`` as a bench that signoff runs once per corner gives one item for the
       whole row, so the 1.0 V corner, which has no library, could only be listed as
       ``uptic:spec:files``, and that row would hide a failure at the two built corners. A bench
       that prints the same figures at every corner is refused unless it says that no corner
       bears on it.
     - minor
     - The bench maps with the Liberty files of the corners it is given on its command line, and
       says ``no_corners``. The 1.0 V corner stays open on its liberty row, and joins the
       command when it has a library.
     - ``signoff run signoff/uptic.toml``, spec row ``files``; ``tests/mapping.rs``.
   * - R33
     - Yosys's ``abc`` hung on this machine when TMPDIR was 37 characters long and TERM was unset.
     - minor
     - The bench runs Yosys with TMPDIR unset and under a time-out of 300 s, which fails the
       bench.
     - No test: the hang was seen while the bench was written and is not reproduced by any test.
   * - R34
     - ebufn_2's disable from a high Z (cell_fall) with the end at 10% of the driver's current, as
       planned: the table could not follow the delay along the transition axis at 16 points. It
       missed by -6.05% (1.88 ps) at 33.3 ps at 1.8 V and by -47.0% (31.3 ps) at 149.7 ps at 1.2 V
       in a run of ``uptic characterize`` on both corners with the share at 10%, before commit
       132a0fd. After the enable devices are off, the driver's inner node between them and the
       output devices still sends current into Z, near 10% of the current before the edge at
       1.2 V, and the input edge couples current in through the gate overlap while it lasts.
       Which of these last crosses 10% changes along the axis, and the delay jumps.
     - serious
     - The disable ends where the driver's current has fallen to half its value before the edge,
       the library's own delay threshold, well above that tail. Both disable tables are then
       written at both corners, with 7 to 11 points on the transition axis.
     - ``make libs`` (every ebufn_2 table written at both corners); spec row ``disable``.
   * - R35
     - The planned second method for the disable delay (Z floating on its load at the driven
       level, a 1 uA sink, the start of the drift found by extrapolating its slope back) finds
       the start of the drift 0.58 to 1.09 ns after the planned probe's figure of 30 to 92 ps
       (``ngspice -b`` on ``tests/cases/disable/drift.sp``, 10 ps input, 5 fF, both edges at 1.8 V
       and 1.2 V). The TE_B edge kicks Z by 63 to 118 mV through the enable devices' gate
       overlap, which a 1 uA sink takes hundreds of ps to undo.
     - serious
     - The second method is a sense-resistor fixture in its own deck and ngspice process: Z is
       tied to VDD/2 through 100 ohm, and the disable ends where Z's offset from VDD/2 has fallen
       to the same share of its value before the edge. It is compared at both ends of the
       transition axis, where the two edges differ most. Between them the delay from a high Z
       passes through zero, where a relative error has no meaning. At 1.8 V the delay from a low
       Z also falls to 3.1 ps at the slow end, where the two methods lie 14.7% apart.
     - Spec row ``disable``; ``tests/cases/disable/`` holds the deck of the drift method.
   * - R36
     - A specify path cannot hold a negative delay, and ebufn_2's disable from a high Z has a
       negative middle entry at 1.2 V (-46.6 ps).
     - minor
     - The Verilog writer writes a negative middle disable entry as zero, the nearest delay a
       path can hold, which lies within the table's range while some entry is not negative. A
       disable table of negative entries alone fails.
     - ``verilog::tests::a_negative_middle_disable_delay_is_written_as_zero`` and
       ``a_disable_table_of_negative_entries_alone_fails``.
   * - R37
     - The capacitance bench first failed any fixture whose charge moved by more than 1% between
       5 ns and 10 ns. ebufn_2's Z falling with its driver off moves by 1.41% there at 1.2 V and
       keeps creeping (3.7% from 5 ns to 50 ns): the node between Z's two series pull-up devices
       follows Z down until the device on Z reaches threshold and then moves on in subthreshold.
       No window settles it, and the bench could give no figure.
     - serious
     - The fixture's charge is read at 5 ns and at 10 ns and the library's figure must hold against
       both, the error being the larger. A creeping charge thus counts in the figure instead of
       stopping the bench. We chose this after seeing the failure; the row's bound of 5% is
       unchanged.
     - ``benches::capacitance::tests::the_error_is_the_worse_of_the_two_readings_in_either_order``;
       spec row ``capacitance`` (3.90% at tt_025C_1v80 on Z falling, 1.22% at tt_025C_1v20).
   * - R42
     - One run per point alone saved 10% of the time points (9.86 and 10.13 million at
       tt_025C_1v80 and tt_025C_1v20, against 10.92 and 11.32), because a measuring pass took
       about 480 time points and a coarse pass about 80 (the breakdown run of commit 4fbd9d1).
       Each corner of a pulse train is a breakpoint, after which ngspice goes on at order one
       from a tenth of its step, so one train interval took about four time points where the
       trains were counted at one: an inv_1 pass at 1.2 V, 300 ps into 10 fF with Y falling, took
       418 time points with its trains and 89 without them (a probe of the working tree before
       commit 07e310c; its script was not kept).
     - serious
     - Trains have half their intervals, a 20th of 1.6 edges, and a lead is never finer than the
       edge train after it. Halving the lead as well moved a2bb2o_2's X rising under a 4.5 ns
       input into 0.5 fF at 1.2 V by 1.30 times the step test's bound, and leaving out every
       train no finer than the step limit moved it by 2.46 times, so neither was kept.
     - ``halving_the_step_limit_moves_delay_and_transition_little``;
       ``bench::tests::trains_of_an_output_edge_by_hand`` and
       ``a_short_lead_is_no_finer_than_the_edge_train_after_it``.
   * - R43
     - A pass placed exactly at the end that its own edges called for was never accepted. Its
       crossings move by femtoseconds with its stop time, so each pass ended a hair before its
       own end: the FO4 run of inv_1 at 1.8 V, 20 ps into 8.226 fF, stopped with no pass accepted
       in four.
     - serious
     - A placed pass stops a quarter of its longest 10% to 90% edge after the end its edges call
       for, the same spare as the cover of its trains.
     - ``bench::tests::trains_of_an_output_edge_by_hand``; ``characterize::tests`` on the
       verdict; the characterisation of every corner.
   * - R44
     - fa_1's SUM rising after B falls in 13.8 ns with CIN high (0.5 fF, tt_025C_1v00): the coarse
       pass put SUM's edge at 23.19 to 23.57 ns, the pass placed from it stopped at 23.70 ns
       without a whole edge, and going back to the coarse pass gave the same crossings, so the
       run stopped with no pass accepted.
     - serious
     - A placed pass that finds no edge is followed by a pass over the full window with the whole
       step limit and no trains, whose crossings place the next. A coarse pass runs only where
       nothing places the first.
     - ``tests/corners.rs``, ``an_edge_that_a_pass_placed_from_a_coarse_pass_misses_is_found_over_the_full_window``,
       which fails with a coarse pass in its place.
   * - R45
     - A disable run that stopped before the driver released failed its worker: the release
       probe was an error, so a pass that had to run again over the full window stopped the cell.
     - serious
     - The probe reads a release that the waveform does not reach as missing, and such a pass is
       one that found no edge.
     - ``measure::tests::a_current_still_above_its_share_at_the_end_has_no_release``;
       ``bench::tests::a_probe_pass_finds_its_edge_only_where_both_releases_are_reached``.
   * - R46
     - ebufn_2's disable with Z falling from state 0b1 stopped the run at ss_n40C_1v28 (817.14 ps,
       "TE_B never rises through 50% inside the stop time") and at tt_025C_1v00 (1534.20 ps). The
       measuring pass ended one and a half release spans after the release, and where the driver
       releases early in a slow input ramp that came before the input's own 50% crossing.
     - serious
     - A pass never ends before its input ramp has ended, and it is accepted only where the input
       crosses every recorded level. ebufn_2 then characterised at ss_n40C_1v28 with every table
       written (a run of commit 30fe1fd with a configuration of that corner outside the project).
     - ``tests/corners.rs`` at both corners, which failed at commit 4fbd9d1 with the messages of
       the runs; ``bench::tests::a_pass_runs_until_its_input_ramp_has_ended_however_early_the_driver_releases``.
   * - R47
     - With five loads to start, buf_8's falling transition at 1.8 V, 1.5 ns into 310 fF, read
       193.2 ps from its table where ``uptic point`` gives 184.4 ps, 4.8% off. Its last load
       interval, 163 fF to 1123 fF, passed the check at its centre while its bend lay near its
       lower end. Signoff's between items lie at the arithmetic centres of grid cells (801.7 ps
       and 17.39 fF in ebufn_2's A to Z item at 1.8 V are the centres of its intervals), where
       our checks lie too, so no signoff item would see such an error.
     - medium
     - The load axis starts with six points, not five; the same point then reads 187.9 ps, 1.9%
       off. Refinement still checks only centres and the last intervals, so an error between them
       stays possible where a bend lies near one end of a long interval.
     - No test checks points off the centres.
   * - R48
     - A pruning margin of half the refinement bound left out the slowest state of fa_1's B to
       COUT at one check run at 1.2 V, 1.094 bounds from the worst of all (the study run of the
       working tree before commit 07e310c).
     - medium
     - The margin is the whole refinement bound. The study would have left that group out.
     - The study run in ``doc/characterisation.rst``; ``characterize::tests`` on the rule.
   * - R49
     - ebufn_2's disable with Z falling at tt_025C_1v00 misses by -4.16% (-2.69 ps, 1.66 times the
       refinement bound) at 82.9 ps with 16 points on the transition axis (the three-corner run of
       commit 47ad2ec), so ebufn_2 is left out of the 1.0 V library.
     - medium
     - Gone with the driver waveform (R23): ``uptic characterize --corner tt_025C_1v00`` writes
       ebufn_2, the table at 12x6 and its worst check at 0.96 of the bound. The corner is not in
       CI or signoff yet.
     - ``characterize.md`` of tt_025C_1v00.
   * - R50
     - The pi of the whole net misses the driver pin's delay into a net whose first segments
       shield it themselves: 14% to 53% for a linear 2 to 20 kohm driver into the net of
       line12_mux2i_1 at tt_025C_1v80, and a ratio of 7.66 in row ceff on the first cases.
     - serious
     - Fixed: the reduced net keeps every node within two resistors of the driver pin and puts
       a pi of O'Brien and Savarino behind each node at that depth; keeping one segment gave
       1.23 and two give 0.56 at worst. A loop behind the kept nodes takes the pi of the whole
       net.
     - ``nets::reduce::tests``; ``tests/nets.rs``
       ``a_long_line_keeps_two_segments_and_the_first_three_moments``; row ceff's second ratio;
       fault ``pi_swap``.
   * - R51
     - Ceff taken where the driver source brings Ceff itself to the delay threshold missed the
       real driver's delay into the reduced net by 6.7% (tree2x3_buf_8, 1.2 V).
     - medium
     - Fixed: Ceff holds at the threshold the charge the current source has delivered into the
       reduced net when the reduced net's driver pin reaches it; row ceff's third ratio is 0.50
       at worst.
     - Row ceff's third ratio; fault ``ceff_total``; ``tests/nets.rs``
       ``current_source_ceff_of_a_shielded_line_and_its_load_pin_follow_the_exact_response``.
   * - R52
     - A receiver taken as its charge to the threshold at the fastest input read load pins up to
       12% early at 1.8 V; at the right transition a linear capacitor still came 8.7% early,
       because a receiver draws most of its charge near its threshold; and its charge holds for
       a lightly loaded output only.
     - serious
     - Fixed for lightly loaded receivers: the receivers file holds each input's charge curve by
       tenths of the swing at every point of the transition axis, the solve of the whole net
       follows it at the transition the model gives the pin, and the direct run loads receiver
       outputs with the characterisation's 1 fF. Not fixed for heavily loaded receivers, which
       the paths issue must study (R22).
     - ``receivers::tests``; row ceff's first ratio (0.90 at worst).
   * - R53
     - The closed form of a ramp through a resistance into a capacitor overflowed for a ramp far
       longer than its time constant and gave NaN, which sent the resistance fit of the Ceff
       study to a false root and stalled its loop.
     - medium
     - Fixed: the tail is written with exponents that are never positive.
     - ``nets::driver::tests::a_fitted_source_follows_a_resistive_table``.
   * - R54
     - Our Liberty writes an arc with both senses, mux2i_1 S and fa_1's inputs to SUM, as one
       timing group of each sense, which the net driver's reader refused as two groups.
     - medium
     - Fixed: a path stage is read in its side state, which picks the group of its sense.
     - ``uptic paths``, whose engine times mux_select and adder at both corners.
   * - R55
     - A slow input into a light load gives a negative library delay (inv_1 at tt_025C_1v80
       under 900 ps, -35.3 ps at 0.1 fF), and the current source refused to sample it and to
       fit its output capacitance by relative error.
     - low
     - Fixed for the samples, which are spaced by the transition where the delay is not
       positive. The fit still fails, so our engine does not time slow_heavy_inv_1's rising
       input at tt_025C_1v80; it gates nothing and stands as ``paths:engine-negative-delay``.
     - ``nets::current::tests::a_delay_of_zero_or_less_is_spaced_by_the_transition``.
   * - R56
     - A path with a stage of both senses can end on one edge in ngspice's worst run and on the
       other in OpenSTA's worst path, so its stages compared different transitions (mux_select's
       rising input at tt_025C_1v80 read -21.1% and +72.5% on two stages).
     - medium
     - Fixed: the path end compares worst with worst, as the row needs, and the stages are
       compared with ngspice's latest run that ends on OpenSTA's edge. The report shows both end
       edges. Every case has at most one stage of both senses, so the end edge fixes every pin's.
     - ``paths::report::tests::the_tables_give_each_stage_and_the_path_end``; ``reports/paths.md``.
   * - R57
     - Our engine loaded ebufn_2's net without Z's own capacitance, so its Ceff of 1.9 fF fell
       below the three-state load index, which starts past that capacitance.
     - medium
     - Fixed in the net engine: a driver arc reads its output's own ``rise_capacitance`` and
       ``fall_capacitance``, and the engine puts the one of the output edge on the driver node,
       as OpenSTA does. The net cases have no three-state driver, so their figures stay.
     - ``tests/paths.rs``
       ``a_three_state_driver_carries_its_own_capacitance_for_each_edge``; ``uptic paths`` on
       ebufn_light at both corners.
   * - R65
     - ebufn_2's current source fits its output capacitance against index values that hold Z's
       pin, and the best value lies below zero, because the pin holds more than the held runs
       miss. The fit stopped at its floor of zero and read the table 25.8% slow at the lightest
       index point (A rising, 164 ps, 1.2 V), so tapped10_ebufn_2 read its first load pin +5.5%
       late (ratio 1.11) and Ceff against the reduced net 1.04 at 1.2 V.
     - serious
     - Fixed: the fit's range starts at less the pin of the output edge, where the driver node
       holds nothing of its own. ebufn_2 fits -2.04 fF rising and -0.96 fF falling at 1.8 V,
       -1.63 fF and -0.72 fF at 1.2 V, within 1.74% of its table at every index point (printed
       by a probe build of the working tree, not committed). A solve fails where the driver node
       would hold less than nothing, as on a net that lacks the pin.
     - ``nets::current::tests::a_pin_in_the_load_index_is_left_out_of_the_fitted_output_capacitance``;
       row ceff.
   * - R66
     - OpenSTA's dmp_ceff_elmore reads the first load pin of tapped10_ebufn_2 +36.7% and +51.7%
       late at 1.8 V and +44.1% and +50.4% at 1.2 V, rising and falling input,
       against the direct run; dmp_ceff_two_pole reads -6.8% to +5.3% on the same pin.
     - medium
     - Not studied. The nets report's OpenSTA columns gate nothing, and no path case has a
       three-state driver into a shielded net. It stands as ``opensta:three-state-shielded`` in
       ``signoff/pending``.
     - ``reports/nets.md``.
   * - R67
     - Pin capacitance over the swing timed paths into inputs 11.5% late; to the delay
       threshold, without later Miller charge, inv_1 chains 11.0% early.
     - serious
     - Built: charge to the slew threshold ending the edge.
     - Spec rows ``paths``, ``capacitance``; arcs.

Cases of the second review of the plan
--------------------------------------

These cases were found by reading the plan. S2's part, the nets, is built; the parts of S1 and S3
are not, so nothing was simulated for them and each holds for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The SDF writer zeroes a negative IOPATH and takes the deficit from the load's one
       INTERCONNECT for that input edge, which also shortens every other IOPATH from that edge.
       A pin with both senses (mux2i_1 S, fa_1 inputs, ebufn_2 TE_B) has several such IOPATHs.
     - serious
     - Not built yet. The writer must add what it takes from an INTERCONNECT edge to every other
       IOPATH from that pin edge, and write posedge and negedge IOPATHs, with matching specify
       paths, where a pin has both senses.
     - Not built yet: trip cases with mux2i_1 and fa_1 loads (``sdf:writer``, ``sdf:cases``).
   * - S2
     - Row ceff bounds only the load-pin error, which is relative to driver plus net delay, so a
       Ceff 20 ps off on an 80 ps driver-pin delay reads 0.67 on a 600 ps load-pin delay.
     - serious
     - Built: row ceff is the worst of three ratios over all net cases and edges (load pin,
       reduced net against the whole net, Ceff against the reduced net), each error over
       max(5%, 2 ps) of its own reference delay, with signoff's models and netlists. The reduced
       net stands where the plan has the pi of the whole net (R50).
     - Spec row ceff; faults ``pi_swap`` and ``ceff_total``; ``tests/nets.rs``
       ``a_ratio_crosses_one_just_past_five_percent_or_two_picoseconds``.
   * - S3
     - A primary input at 50% driving a 20% cell directly gives a negative net delay with no
       driver IOPATH upstream to take it, so the writer stops.
     - serious
     - Not built yet. A negative net delay is absorbed first in the load's IOPATHs for that
       input edge, and only the rest moves upstream.
     - Not built yet: a trip case with a port driving a 20% cell (``sdf:cases``).
