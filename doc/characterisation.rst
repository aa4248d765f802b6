Characterisation notes
======================

These notes say how UPTIC characterises a cell and what the first two cells measured. The
figures below come from the runs named with each table.

Method
------

We characterise each corner in two steps.

- The speed reference runs first. inv_1's FO4 delay is the mean of its rise and fall delay into
  four times its own input capacitance, driven by a ramp equal to its own output transition
  (found as a fixed point to 0.5%). A corner's maximum transition is the kit's
  ``default_max_transition`` of 1.5 ns times its FO4 delay over that at tt_025C_1v80. The
  transition axis starts at inv_1's fastest output transition, at 0.5 fF driven by itself.
- Each cell then runs in a worker of its own. Operating points over every input vector give the
  truth table, the function and the arcs with their side states. Two runs per arc and edge
  estimate delay and output ramp against load, which set each transient's window.
  max_capacitance is the load at which the worst output transition, over every arc, edge, state
  and both ends of the transition axis, reaches the maximum transition, bracketed to 2% by
  bisection. The tables start on geometric axes of seven points, from the first transition to the
  maximum and from 0.5 fF to max_capacitance, and are refined.
- Refinement compares every table with a simulation at the centre of each grid cell and three
  quarters into the last interval of each axis. Where the difference exceeds 2.5% or 1 ps it
  inserts an index value on the axis that explains the miss, up to 16 points an axis. An arc that
  still misses is not written, and its cell is left out of the library with its measured miss.
- Pin capacitance is the charge the input source delivers over an edge, until the outputs settle,
  over the swing, with 1 fF on every output, for each edge and the largest over every state of the
  other inputs.

Every timing point runs twice in ngspice (``method=gear reltol=1e-4``, KLU). The first pass has
a step limit of the slower of the input ramp and the expected output ramp over 40. The second adds
breakpoints across the span where the cell switches and across the output edges (design review
R14), and gives the measurement. The cache keeps the crossings of every output at 10% to 90% of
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
