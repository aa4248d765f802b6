Characterisation notes
======================

These notes say how UPTIC characterises a cell and what the seven combinational cells measured.
The figures below come from the runs named with each table.

Method
------

We characterise each corner in two steps.

- The speed reference runs first. inv_1's FO4 delay is the mean of its rise and fall delay into
  four times its own input capacitance, driven by a ramp equal to its own output transition
  (found as a fixed point to 0.5%). A corner's maximum transition is the kit's
  ``default_max_transition`` of 1.5 ns times its FO4 delay over that at tt_025C_1v80. The
  transition axis starts at inv_1's fastest output transition, at 0.5 fF driven by itself.
- Each cell then runs in a worker of its own. Two operating points at every input vector give
  the truth table: one with a 100 kohm pull to VDD/2 on every output, which finds outputs that
  are not driven, and one without, which must put every driven output within 10% of a rail
  (design review R28). The truth table gives the function as a sum of products and the arcs.
  An arc is an input, an output and a sense, with the side states under which the input moves
  the output that way. A pin that moves an output both ways, as mux2i_1's S and every input of
  fa_1 to SUM, has a positive_unate and a negative_unate arc.
- Two runs per side state and edge estimate delay and output ramp against load, which set each
  transient's window (R29). max_capacitance is the load at which the worst output transition,
  over every arc, edge, state and both ends of the transition axis, reaches the maximum
  transition, bracketed to 2% by bisection on the worst case (R31). The tables start on
  geometric axes of seven points, from the first transition to the maximum and from 0.5 fF to
  max_capacitance, and are refined.
- Every side state of an arc is simulated at every grid and check point, and a table entry is
  the worst over them, delay and transition each its own maximum.
- Refinement compares every table with a simulation at the centre of each grid cell and three
  quarters into the last interval of each axis. Where the difference exceeds 2.5% or 1 ps it
  inserts an index value on the axis that explains the miss, up to 16 points an axis. An arc that
  still misses is not written, and its cell is left out of the library with its measured miss.
- Pin capacitance is the charge the input source delivers over an edge, until the outputs settle,
  over the swing, with 1 fF on every output, for each edge and the largest over every state of the
  other inputs.
- The Verilog model of each cell written at the default corner, tt_025C_1v20, holds its function
  as continuous assignments and a ``specify`` path per timing group. A pin with both senses gets
  a ``posedge`` and a ``negedge`` path: a rising input takes its rise delay from the
  positive_unate group and its fall delay from the negative_unate one, and a falling input the
  reverse. Each delay is the table entry at the middle index of both axes.

Every timing point runs at least twice in ngspice (``method=gear reltol=1e-4``, KLU), with a
step limit of the slower of the input ramp and the expected output ramp over 40. The first pass
has a quarter of those time points and only finds where the outputs switch. The next adds
breakpoints from the input's 20% of swing to the measured output's edge and across that edge,
from two edges before its 20% crossing to half an edge after its 80% crossing, and stops after
it (design review R14 and R30). If that pass's
own edges call for a train a third finer or a quarter edge wider, one more pass runs with it,
at most four in all. The last pass gives the measurement. The cache keeps the crossings of every output at 10% to 90% of
the swing, and delays and transitions are taken from them afterwards with the header's
thresholds.

Every quantity that shapes a deck or chooses a point uses thresholds held in code: 50% for delays
and 20% and 80% for slews (design review R24). These set the input ramps, the estimates behind
each window, the speed reference, max_capacitance and the refinement checks. The written tables
come from the same crossings at the header's thresholds. A header whose output or slew thresholds
differ from these is refused. Its input thresholds may differ, and then only the tables change.

Reruns and the cache
--------------------

The same inputs give the same library to the byte, with one worker or several, from an empty or
a warm cache. A point's cache key holds its exact commands, and the cache gives back every number
as it was written (design review R26), so a rerun finds every point it ran before.

- A rerun on a warm cache simulates nothing.
- A run stopped part way, by a failed or killed worker or by the user, keeps every point it
  finished, and its rerun simulates only the rest.
- ``uptic characterize --cache DIR`` lets several build folders share one cache.
- The engine sends no ``reset`` between points, which in ngspice 45 loads the circuit again.
  Each point sets every source in full, so its numbers do not depend on the points before it
  (design review R27).

While it runs, ``uptic characterize`` prints a line per cell and corner on stderr, at most every
5 s, with the points done, those from the cache, those failed and the time since the start. None
of it goes into the library or ``characterize.md``. Each run ends with a line on stdout giving the
points it simulated and those it took from the cache.

Three consecutive ``make libs`` in the working tree at commit 1f9c7e8, on two cores with
``taskset``, from an empty ``build/``:

.. list-table::
   :header-rows: 1

   * - run
     - points simulated
     - from the cache
     - time (s)
   * - first
     - 4,798
     - 12
     - 145.1
   * - second
     - 0
     - 4,810
     - 1.0
   * - third
     - 0
     - 4,810
     - 0.8

Both libraries of the three runs have the same SHA-256.

Speed reference and tables
--------------------------

From ``characterize.md`` of each corner, written by ``make libs`` in a CI run on a clean clone of
commit 1f9c7e8 under ``taskset -c 0,1 bash .ci/run``.

.. list-table::
   :header-rows: 1

   * - corner
     - inv_1 FO4 (ps)
     - maximum transition (ns)
     - first transition (ps)
   * - tt_025C_1v80
     - 79.33
     - 1.5000
     - 4.47
   * - tt_025C_1v20
     - 242.26
     - 4.5805
     - 9.41

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - max_capacitance (fF)
     - rise table
     - fall table
     - runs simulated
     - time points
   * - tt_025C_1v80
     - inv_1
     - 140.34
     - 11x12
     - 14x15
     - 1704
     - 555,220
   * - tt_025C_1v80
     - buf_8
     - 1122.74
     - 11x8
     - 9x9
     - 942
     - 352,952
   * - tt_025C_1v20
     - inv_1
     - 127.31
     - 13x10
     - 12x12
     - 1420
     - 460,856
   * - tt_025C_1v20
     - buf_8
     - 1018.47
     - 8x7
     - 9x7
     - 640
     - 248,459

A table size is transitions by loads. Runs simulated are those of the cell's own job: both
passes of every point, the estimates, bisection, refinement checks and capacitance runs. The
speed reference simulated 46 runs at each corner, counted in its own rows of ``characterize.md``.
A run took 37.6 ms on average at 1.8 V and 40.1 ms at 1.2 V, timed in the characteriser around
each point sent to a worker (simulation seconds over runs in the same reports). inv_1's runs took
12.4 and 16.3 ms and buf_8's 83 and 93 ms. Loading the circuit took 6.7 to 9.5 s a worker.

Signoff
-------

From the same CI run, ``signoff run signoff/uptic.toml``:

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - kit median at tt_025C_1v80, plain netlists
     - 14.45% of 934 entries (at most 25%); buf_8 is furthest, at 16%
   * - arcs, both cells at both corners
     - 36 of 36 items pass (grid point, between point, capacitance)
   * - planted fault ``threshold_attribute``
     - caught by 7 of 36 arcs items, the first buf_8's rising delay at 1.8 V (+361.2% at a
       1035 ps slew); the copy simulated 0 points and took 4,810 from the cache; 29 s
   * - liberty
     - open only on the six cells and the 1.0 V corner listed in ``signoff/pending``

Second simulations
------------------

From ``cargo test --release --test engine -- --nocapture`` in the working tree, each a figure
that signoff does not simulate again:

.. list-table::
   :header-rows: 1

   * - figure
     - ours
     - second simulation
   * - inv_1 FO4 delay at 1.2 V
     - 242.26 ps
     - 261.69 ps, stage three of a chain in which every stage drives four inputs (7.4% apart,
       bound 10%)
   * - inv_1 max_capacitance at 1.2 V with a 1 ns maximum
     - 27.202 fF
     - batch ngspice: 990.7 ps at that load and 1029.5 ps at 4% more
   * - halving the step limit, inv_1 and buf_8 at 1.2 V, ends of both axes
     - 
     - largest change 0.36 of 0.5% or 0.1 ps (buf_8, falling delay, 10 ps into 1 pF)

Engine benchmark
----------------

``uptic benchmark`` times the engine on the points the characteriser runs, in three ways in one
run. It takes the first arc of a cell, the characteriser's stimuli at input transitions of 10 ps,
100 ps and 1 ns and loads of 1, 10 and 100 fF, both output edges and every side state, and the
first N points of every pass of those stimuli.

- Session: every point in one worker, as the characteriser sends it, with the cache bypassed.
  The figure is the wall time of the point's request to the worker. Before the first timed
  point the worker has loaded the circuit and run the estimates and the first passes that place
  the breakpoints. Its load time is given apart.
- Fresh process: every point in its own ``ngspice -b``, in a run folder that is also its HOME.
  The folder holds a ``.spiceinit`` with the settings the worker sends before its circuit, and a
  deck made of the bench deck and a control block. The block sends the point's commands in
  order, prints the accepted time points, writes the probed vectors to a binary raw file and
  quits. The figure is the wall time of the whole process.
- Analysis: ngspice's own total analysis time of each point, taken from the session. After each
  point the benchmark asks the worker for ``rusage time accept`` and takes the difference from
  the answer before the point. The characteriser never sends this request. This ngspice build
  times analyses with OpenMP's wall clock and prints the total to six digits, which is at most
  10 us at the totals of these runs.

The benchmark fails unless each point accepted as many time points in its fresh process as in
the session and crossed every level at the same times, to the last bit. It also fails where the
session's count of accepted time points over a point differs from the worker's, and on a
missing, repeated or garbled ``rusage`` line. ngspice 45 prints nothing for ``rusage
totanalysis``, so we ask for ``time``, whose line is ``Total analysis time (seconds)``.

We ran it twice at tt_025C_1v20 on inv_1, buf_8 and fa_1 in turn, in the working tree after
``cargo build --release --locked``, with one core for uptic, its worker and every fresh ngspice::

    taskset -c 6 target/release/uptic benchmark --corner tt_025C_1v20 --cell sky130_fd_sc_hd__inv_1 --points 36

and the same with ``--cell sky130_fd_sc_hd__buf_8`` and ``--cell sky130_fd_sc_hd__fa_1``.
The first run was at commit 1d2268f and the second at a3c6aa0, which only adds the range of each
figure to the printed text. All 216 points agreed between the session and their fresh process.

.. list-table::
   :header-rows: 1

   * - commit
     - cell and arc
     - session (ms/point)
     - fresh process (ms/point)
     - analysis (ms/point)
     - fresh/session
     - session/analysis
     - worker load (s)
   * - 1d2268f
     - inv_1, A to Y
     - 12.20
     - 8,264.2
     - 11.59
     - 678
     - 1.05
     - 6.74
   * - 1d2268f
     - buf_8, A to X
     - 84.85
     - 7,413.3
     - 84.12
     - 87
     - 1.01
     - 8.57
   * - 1d2268f
     - fa_1, A to COUT
     - 162.89
     - 7,711.9
     - 161.90
     - 47
     - 1.01
     - 6.82
   * - a3c6aa0
     - inv_1, A to Y
     - 10.27
     - 7,116.6
     - 9.77
     - 693
     - 1.05
     - 7.44
   * - a3c6aa0
     - buf_8, A to X
     - 105.58
     - 8,971.0
     - 104.71
     - 85
     - 1.01
     - 10.78
   * - a3c6aa0
     - fa_1, A to COUT
     - 188.86
     - 7,686.6
     - 187.78
     - 41
     - 1.01
     - 9.22

inv_1 and buf_8 have one side state, so their 36 points are every point of the benchmark's
stimuli. fa_1's arc has two, and its 36 points cover the 10 ps transition at all three loads, the
100 ps transition at 1 fF, and the rising output at 100 ps and 10 fF.

- A fresh process took 5.4 to 10.4 s a point in the second run, about as long as a worker
  takes to load the circuit, so nearly all of it is the models. One session per worker makes a point 41 to 693
  times cheaper.
- The session adds 5% to ngspice's analysis time for inv_1 and 1% for buf_8 and fa_1, 0.5 to
  1.1 ms a point, for the ``alter`` commands, the vectors read from memory, the crossings and the
  reply. A faster characteriser has to come from fewer or cheaper analyses, not from the engine
  around them.
- fa_1's points took about twice as long as buf_8's. These points are not the characteriser's mix,
  so they do not replace the timing of whole tables of fa_1, a2bb2o_2 and o311ai_1 that the
  design's budgets ask for.
- Other jobs ran on the machine's other cores. Between the two runs the time of a point moved
  by up to 24% (buf_8 in the session), the worker's load by up to 35% (fa_1), fresh/session by
  up to 13% (fa_1) and session/analysis not at all.

CI time
-------

Whole ``.ci/run`` runs on clean clones, restricted to two cores with ``taskset -c 0,1 bash
.ci/run``, on the same machine. Each downloaded the crates into an empty ``CARGO_HOME``.

.. list-table::
   :header-rows: 1

   * - commit
     - build and tests (s)
     - both libraries (s)
     - signoff (s)
     - faults check (s)
     - whole run
   * - 5da8435, before the repair
     - 252
     - 145
     - 178
     - 171
     - 9 min 35 s
   * - 1f9c7e8, after it
     - 389
     - 140
     - 35
     - 29
     - 9 min 24 s

The faults check now builds the patched copy (20 s) and measures it from the cache. The tests
added for reruns and for fresh workers take most of the 137 s more in build and tests. An earlier
run on commit 003333f took 6 min 11 s on another machine. The plan's budget is 35 min on two
cores.
