Design review table
===================

We keep one row for each finding of the design review of the architecture (R1 to R13), for each
finding of our own while building it (R14 on), and for each case of the second review of the plan
(S1 to S3). A row names the failing case, its severity, the fix or the reason for none, and the test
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
     - Not built yet: ebufn_2 is not characterised. Its load index will be the total net
       capacitance and its bench will load Z with the index less Z's capacitance.
     - Not built yet: spec row tristate and a lightly loaded ebufn_2 path case (pending row
       ``ebufn:benches``).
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
     - Not built yet: ebufn_2 is not characterised.
     - Not built yet: spec row disable (``ebufn:benches``).
   * - R4
     - Charge over swing and an AC capacitance differ by 10% on correct data.
     - serious
     - Built in part: pin capacitance is charge over swing per edge, the largest over every state
       of the other inputs. The second fixture of the same definition comes with ebufn_2.
     - signoff arcs, capacitance items (inv_1 A at 1.8 V: 2.055 fF ours, 2.054 to 2.057 fF
       signoff's ngspice); spec row capacitance pending (``ebufn:benches``).
   * - R5
     - A net with no resistance gives 0/0 in the pi formulas; a mesh is not a tree.
     - minor
     - Not built yet: the net engine is not written.
     - Not built yet (``nets:engine``).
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
     - ``a_point_gives_the_same_numbers_in_a_fresh_worker_and_after_another_arc`` (nand2_1, B
       after A).
   * - R8
     - o311ai_1 at 1.2 V with the kit's 1.5 ns limit reaches max_capacitance below four inv_1
       inputs.
     - serious
     - Built: each corner's maximum transition is the kit's ``default_max_transition`` times the
       ratio of inv_1's FO4 delay at the corner to that at tt_025C_1v80, both our own; a table
       lookup outside its index range is an error. Net cases are not built yet.
     - ``fo4_delay_agrees_with_a_chain_of_fanout_four``; ``table`` lookup tests; net cases
       pending (``nets:engine``).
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
       threshold; thresholds are applied after the cache. ``target/`` lies in the project.
     - The faults check of ``signoff run signoff/uptic.toml``; its time is in
       ``doc/characterisation.rst``.
   * - R11
     - An interpolation error that passes on the 50% table can break the 20% table.
     - serious
     - Not built yet: the 20% library is not written. Refinement judges a delay and a transition
       table from the same check runs.
     - Not built yet (``library20:build``).
   * - R12
     - One Ceff and one resistance mis-shape the tail of a shielded net.
     - serious
     - Not built yet.
     - Not built yet (``nets:engine``).
   * - R13
     - Checking each axis's midpoint alone lets two errors just under 2.5% add to 5% at a cell
       centre.
     - minor
     - Built: checks at the centre of every grid cell and three quarters into the last interval
       of each axis, against 2.5% or 1 ps.
     - ``characterize::tests::check_points_cover_centres_and_last_intervals``, the refinement
       tests, signoff arcs between-grid items.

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

Cases of the second review of the plan
--------------------------------------

These cases were found by reading the plan. Each part they concern is not built yet, so nothing
was simulated; each case holds for the plan as written.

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
     - Not built yet. Row ceff will be the worst of three ratios over all nets and edges (load
       pin, pi against tree, Ceff against pi), each error over max(5%, 2 ps) of its own
       reference delay.
     - Not built yet (``nets:engine``).
   * - S3
     - A primary input at 50% driving a 20% cell directly gives a negative net delay with no
       driver IOPATH upstream to take it, so the writer stops.
     - serious
     - Not built yet. A negative net delay is absorbed first in the load's IOPATHs for that
       input edge, and only the rest moves upstream.
     - Not built yet: a trip case with a port driving a 20% cell (``sdf:cases``).
