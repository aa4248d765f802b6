Characterisation notes
======================

These notes say how UPTIC characterises a cell and what the seven combinational cells and the
three-state buffer ebufn_2 measured.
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

Three-state cells
-----------------

An output that the 100 kohm pull moves to within 10% of VDD/2 floats, and the vectors where it
floats give its ``three_state`` condition. For ebufn_2 that is TE_B. Each input that switches an
output between driven and floating gives an enable group and a disable group. TE_B enables Z as
it falls (negative_unate) and disables it as it rises (positive_unate). Each side state serves
one edge: A high gives the enable's cell_rise (Z to 1) and the disable's cell_fall (1 to Z), A low
the others, as Liberty and the kit's tables have them.

- A cell with a three-state output runs on a deck that adds a hold to that output: a conductance
  of 10 mS to a level source, switched by a control source. Other cells' decks are unchanged.
- An enable starts Z at the other rail through the hold, which is released from 10 ps to 20 ps,
  30 ps before the input ramp starts. Nothing is attached to Z during the edge but its load. The
  run fails where Z is not within 1% of the supply of its rail when the ramp starts (design
  review R3).
- A disable holds Z at VDD/2 through 1 mohm and reads the current of that source. The delay runs
  from the input's threshold crossing to where the driver's current has last fallen to half its
  value before the edge (R34). It does not depend on the load, so the table repeats each row
  along the load axis, and the transitions are a scalar zero, as the kit's are.
- Z's capacitance is measured with the driver off, for every vector that floats Z: Z is ramped
  from its pull source through 1 mohm, and the charge that source delivers, less that of the
  1 fF idle load, over the swing is the capacitance, per edge and the largest over the vectors.
- The load index of Z's tables is the whole net's capacitance, Z's own included, because OpenSTA
  adds the driver pin's capacitance of the output edge to its net (R1). A run attaches the index
  less ``rise_capacitance`` for a rising Z and less ``fall_capacitance`` for a falling one, and
  the load axis starts 0.5 fF above the larger of the two.
- In the Verilog model the enable and disable groups make one six-delay path from TE_B. A
  negative middle disable entry is written as zero (R36).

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

From ``characterize.md`` of each corner, written by ``taskset -c 2,3 make libs`` with two
workers in a clean clone of commit f59e0b0, from an empty ``build/``. Other jobs ran on other
cores of the machine meanwhile. The seven cells' tables of this run are those of the committed sample.

.. list-table::
   :header-rows: 1

   * - corner
     - inv_1 FO4 (ps)
     - maximum transition (ns)
     - first transition (ps)
   * - tt_025C_1v80
     - 79.34
     - 1.5000
     - 4.47
   * - tt_025C_1v20
     - 242.33
     - 4.5816
     - 9.41

Every cell was written at both corners; no arc missed at 16 points an axis.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - max_capacitance (fF)
     - tables
     - sizes
     - runs simulated
     - time points
     - simulation (s)
     - wall (s)
   * - tt_025C_1v80
     - inv_1
     - 140.34
     - 2
     - 11x12 to 14x16
     - 1,717
     - 410,299
     - 15.6
     - 23.5
   * - tt_025C_1v80
     - buf_8
     - 1122.74
     - 2
     - 9x9 to 11x8
     - 897
     - 275,745
     - 57.6
     - 66.7
   * - tt_025C_1v80
     - nand2_1
     - 138.08
     - 4
     - 11x11 to 12x15
     - 2,786
     - 651,578
     - 35.3
     - 42.0
   * - tt_025C_1v80
     - mux2i_1
     - 68.67
     - 8
     - 7x7 to 12x10
     - 5,182
     - 1,178,865
     - 136.9
     - 145.8
   * - tt_025C_1v80
     - a2bb2o_2
     - 282.21
     - 8
     - 7x7 to 9x7
     - 5,820
     - 1,822,278
     - 306.6
     - 316.6
   * - tt_025C_1v80
     - o311ai_1
     - 44.29
     - 10
     - 7x7 to 12x7
     - 13,876
     - 3,242,593
     - 393.5
     - 403.8
   * - tt_025C_1v80
     - fa_1
     - 140.34
     - 18
     - 7x7 to 9x8
     - 9,335
     - 2,897,133
     - 867.8
     - 878.7
   * - tt_025C_1v20
     - inv_1
     - 127.31
     - 2
     - 13x10 to 13x12
     - 1,423
     - 366,676
     - 14.8
     - 23.5
   * - tt_025C_1v20
     - buf_8
     - 1018.47
     - 2
     - 8x7 to 9x7
     - 598
     - 184,206
     - 42.4
     - 50.1
   * - tt_025C_1v20
     - nand2_1
     - 125.26
     - 4
     - 11x9 to 12x11
     - 2,405
     - 595,624
     - 34.1
     - 41.4
   * - tt_025C_1v20
     - mux2i_1
     - 54.70
     - 8
     - 7x7 to 11x8
     - 4,760
     - 1,184,245
     - 127.9
     - 135.9
   * - tt_025C_1v20
     - a2bb2o_2
     - 251.87
     - 8
     - 7x7 to 8x7
     - 5,399
     - 1,774,336
     - 293.4
     - 306.7
   * - tt_025C_1v20
     - o311ai_1
     - 33.60
     - 10
     - 8x7 to 13x8
     - 14,831
     - 3,918,345
     - 476.4
     - 487.3
   * - tt_025C_1v20
     - fa_1
     - 125.26
     - 18
     - 7x7 to 9x8
     - 8,863
     - 2,903,630
     - 870.2
     - 881.9

A table size is transitions by loads, and ``sizes`` gives the smallest and largest of the
cell's tables. Runs simulated are those of the cell's own job: every pass of every point, the
estimates, bisection, refinement checks and capacitance runs. The speed reference simulated 48
runs at each corner, counted in its own rows of ``characterize.md``.

.. list-table::
   :header-rows: 1

   * - corner
     - runs simulated, with the corner's speed reference
     - time points
     - simulation (s)
     - cell jobs' wall over two workers (min)
   * - tt_025C_1v80
     - 39,661
     - 10,491,552
     - 1,813.7
     - 15.6
   * - tt_025C_1v20
     - 38,327
     - 10,940,632
     - 1,859.9
     - 16.1

Both corners ran together in one ``make libs`` of 33 min 36 s, with the build of ``uptic``. The
time per corner is the sum of its cell jobs' wall time over the two workers; no corner was run
alone. A run took 45.7 ms at 1.8 V and 48.5 ms at 1.2 V on average, from 9 ms for inv_1 to 98
ms for fa_1. Against a run of the same seven cells with two workers before the changes of design
review R30 and R31 (commit 406f5d2 with the fixes of R28 and R29 in the working tree),
simulation time fell from 5,383 s to 3,674 s for both corners together, and fa_1's runs from
10,400 to 9,335 at 1.8 V.

ebufn_2 joined in the CI run of commit 4e0d030 (two workers, ``taskset -c 0,1``, an empty cache).
Its ``characterize.md`` gives the rows below, and the seven other cells' libraries of that run
equal those of the run above. Every ebufn_2 table was written at both corners.

.. list-table::
   :header-rows: 1

   * - corner
     - max_capacitance (fF)
     - Z rise and fall capacitance (fF)
     - tables
     - sizes
     - runs simulated
     - time points
     - simulation (s)
     - wall (s)
   * - tt_025C_1v80
     - 137.57
     - 3.174, 2.943
     - 6
     - 7x7 to 10x9
     - 1,535
     - 429,495
     - 73.6
     - 96.6
   * - tt_025C_1v20
     - 111.38
     - 2.726, 2.506
     - 6
     - 7x7 to 10x8
     - 1,282
     - 369,141
     - 70.4
     - 94.9

Signoff
-------

``signoff run signoff/uptic.toml`` in the working tree after commit 8af9514, on the libraries
that ``uptic characterize`` wrote at commit 132a0fd (the seven combinational cells from the cache
of the run above, ebufn_2 simulated), with the committed sample rebuilt from them. The verdict
was SIGNOFF OPEN, open only on the 21 ebufn_2 arcs items that ``signoff/pending`` lists as 'tool:'
rows (design review R1).

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - kit median at tt_025C_1v80, plain netlists
     - 11.87% of 7,238 entries (at most 25%)
   * - arcs, eight cells at both corners
     - 469 of 490 items pass; the other 21 are ebufn_2 items at light load, 5.1% to 42.4% below
       signoff's ngspice, which loads Z with the load index itself
   * - worst arc error of the seven combinational cells against signoff's ngspice
     - o311ai_1 B1 to Y falling delay at tt_025C_1v80, +4.40% (0.88 of 5%); fa_1 B to SUM
       (negative_unate) rising delay at tt_025C_1v20, +2.89%, as in the run before
   * - ebufn_2 items that pass
     - 11 delay and slew items, from -1.06% to -4.79%, every one below signoff's ngspice
   * - logic
     - 36 of 36 items pass with the Verilog models
   * - spec row ``files``
     - 0 Yosys errors, unmapped cells and Icarus mismatches at both corners
   * - spec row ``tristate``
     - 0.495 of 5% or 2 ps at tt_025C_1v80, 0.462 at tt_025C_1v20
   * - spec row ``disable``
     - 14.67% at tt_025C_1v80 (bound 20%), 0.51% at tt_025C_1v20
   * - spec row ``capacitance``
     - 3.90% at tt_025C_1v80 (bound 5%), 1.22% at tt_025C_1v20
   * - planted fault ``threshold_attribute``
     - caught by a2bb2o_2's A1_N to X falling delay at 1.8 V (+17.7%); 79 s
   * - rebuilt and liberty
     - the sample and the eight Verilog models equal the fresh build; 64 of 64 liberty items

We checked the R1 explanation on three of the 21 items with ``uptic point`` at the item's load
plus Z's own capacitance of the output edge. It gives 138.82 ps and 91.31 ps for A to Z rising at
tt_025C_1v80 (81.87 ps, 6.72 fF), where signoff's ngspice gives 138.9 ps and 91.39 ps. For the
enable to a high Z at tt_025C_1v20 (9.406 ps, 18.96 fF) it gives 701.8 ps and 843.4 ps against
696.5 ps and 844.2 ps, and for the enable to a low Z at tt_025C_1v80 (1034 ps, 3.674 fF) 316.2 ps
and 39.89 ps against 310.9 ps and 41.01 ps.

Both worst items lie above the slowest side state that signoff simulated. For o311ai_1 at that
point, ``uptic point`` gives 227.3 ps with A1 alone high, 217.6 ps with A2 alone high and 169.0
ps with all three high (run on the libraries of the run before R30). Signoff's range ends near
the second, so it did not run the state with A1 alone high, which our table holds. Both items
pass.

``uptic report`` draws the errors of every arc class against signoff's ngspice and against the
kit's tables from that signoff run into ``reports/arcs.md``, with an SVG per corner. Against
ngspice, the medians of the combinational classes lie between -0.42% and -0.02%. The enable
classes hold two items each, and their medians of -3.10% to -37.85% come from the 'tool:' items
and Z's own capacitance.

Second simulations
------------------

From ``cargo test --release --locked --test engine -- --nocapture`` at commit ad5b6a5, each a
figure that signoff does not simulate again:

.. list-table::
   :header-rows: 1

   * - figure
     - ours
     - second simulation
   * - inv_1 FO4 delay at 1.2 V
     - 242.33 ps
     - 261.69 ps, stage three of a chain in which every stage drives four inputs (7.4% apart,
       bound 10%)
   * - inv_1 max_capacitance at 1.2 V with a 1 ns maximum
     - 27.202 fF
     - batch ngspice: 990.7 ps at that load and 1029.5 ps at 4% more
   * - halving the step limit, eight arcs of six cells at 1.2 V, ends of both axes
     - 
     - largest change 0.47 of 0.5% or 0.1 ps (mux2i_1 S to Y, rising delay, 10 ps into 0.5 fF);
       no case past the bound
   * - truth tables of nand2_1, mux2i_1, a2bb2o_2, o311ai_1 and fa_1 at 1.2 V
     - every row and every arc's count of side states
     - the kit's documented functions, written in the test
   * - Yosys mapping and Icarus against the RTL (``tests/mapping.rs``)
     - 0 mismatches over 32,768 vectors with the sample
     - a model with one operator changed gives mismatches; a Liberty without inv_1 and nand2_1
       gives a Yosys error

Pin capacitance bench
---------------------

``uptic bench capacitance --corner NAME`` checks the pin capacitances of a written Liberty with a
second fixture of the same definition, because signoff holds pin capacitance only within a
factor of 1.35. It reads every cell of the corner's library with our parser and takes
``rise_capacitance`` and ``fall_capacitance`` of every input and of every output that has a
``three_state`` condition. It shares no code with the characteriser's benches.

- Each pin is charged through 10 kohm from a step to full swing, 0 to VDD for rise and VDD to 0
  for fall, with a 1 ps edge at 10 ps.
- The other inputs are held at every vector, and for a three-state output at every vector where
  its condition holds. Every other output carries 1 fF.
- A current-controlled source copies the step source's current into a 1 fF integrator, which is
  read at 0, 5 and 10 ns. The charge from 0 to 10 ns over the swing is the capacitance, and a
  pin's figure per edge is the largest over its vectors.
- All fixtures of a corner are instances of one circuit, run by one ``ngspice -b`` with one
  thread; the seven cells make 284 instances. A failed measure, a missing or garbled line, an
  ngspice error or a non-zero exit fails the bench.
- The bench prints ``error_pct``, the worst of |library - fixture| / fixture over every pin and
  edge. Signoff names it ``capacitance.error_pct``, and the spec row holds it to 5% at the two
  corners that have a library.

Two details of the fixture are not obvious.

- We integrate in the circuit because ngspice's step control ignores a pin's charge, whose whole
  size is below the charge tolerance of 1e-14 C. Integrating the stored current afterwards with
  ``.meas integ`` gave 1.895 fF for a plain 2 fF capacitor at a 10 ps step limit. The integrator
  uses the circuit's own integration formula and keeps the charge whatever the step.
- The integrator's 1 Tohm path to ground starts it at a leaking pin's current times 1 Tohm, 5.7 V
  for ebufn_2's Z with the driver off at 1.2 V. The charge is therefore taken from the value at
  0 ns.

The library's figure must hold against the fixture at both readings, 5 ns and 10 ns, and a pin's
error is the larger of the two (design review R37). Our first version read the charge at 2 ns and
failed a fixture whose charge moved by more than 0.1% after 1 ns, and fa_1's CIN falling with A
and B low moved 5.6%. Seven such fixtures at 1.2 V, run to 1 us, settle in a fast part that ends
by about 5 ns and then creep by 0.4% to 1% of the charge per decade of time, as a stacked node
behind a device that has turned weak moves on in subthreshold. ebufn_2's Z falling with its
driver off creeps more, by 1.41% from 5 ns to 10 ns at 1.2 V and by 3.7% from 5 ns to 50 ns.

.. list-table::
   :header-rows: 1

   * - check of the fixture
     - result
   * - a plain 2 fF capacitor (unit test)
     - 1.99998 fF at both edges, bound 0.5%
   * - the same capacitor leaking 12 pA to VDD through 100 Gohm (unit test)
     - 2.00008 fF at both edges
   * - a 10 ps step limit instead of 200 ps, tt_025C_1v20
     - the largest change of a fixture's figure is 0.006%, one unit of the table's last digit

The seven cells, from ``taskset -c 2,3 target/release/uptic bench capacitance --corner CORNER``
at commit e4e05bc on the libraries of the build of commit ad5b6a5 (its tt_025C_1v20 library
equals the sample committed there). Each entry is the cell's worst pin and edge:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - tt_025C_1v20
   * - inv_1
     - A fall, 0.13%
     - A fall, 0.22%
   * - buf_8
     - A rise, 0.05%
     - A fall, 0.17%
   * - nand2_1
     - B fall, 0.47%
     - B fall, 0.66%
   * - mux2i_1
     - A0 fall, 0.37%
     - S fall, 1.04%
   * - a2bb2o_2
     - B1 fall, 0.60%
     - B1 rise, 0.75%
   * - o311ai_1
     - A1 fall, 1.08%
     - B1 fall, 0.70%
   * - fa_1
     - CIN fall, 0.83%
     - A fall, 1.22%

``signoff sim signoff/uptic.toml capacitance`` at the same commit gives "met: 1.221 % (at most
5) at tt_025C_1v20; 2 values from 1.084 to 1.221" in 48 s, both corners at once on two cores.
One corner took 31 to 45 s and 2.3 GB in our runs, of which ngspice's analysis took 12 to 17 s
and reading the models and expanding the 284 instances the rest.

The largest differences at 1.2 V come from the window. The library integrates until the outputs
settle and the fixture to 10 ns. fa_1's A falling at 1.2 V with B and CIN high gives 3.3681 fF by
0.5 ns, 3.3814 fF by 0.7 ns and 3.4208 fF by 10 ns, and the library holds 3.3791 fF. mux2i_1's S
falling at 1.2 V passes the library's 3.4958 fF between 0.5 and 0.7 ns in the same way. o311ai_1's
A1 falling at 1.8 V does not fit: the library's 1.9985 fF lies above the fixture's charge in every
state at every time up to 10 ns, 1.9770 fF at most. We have not traced it. The ramp input and the
trapezoidal integral of the stored current are the differences left between the two methods.

ebufn_2 is not in these libraries. On the libraries written at commit 132a0fd, which hold it,
``uptic bench capacitance`` at commit 8af9514 gives a worst error of 3.90% at tt_025C_1v80 and
1.22% at tt_025C_1v20 (fa_1 A falling, as above). ebufn_2's worst pin is Z falling at both
corners: at 1.8 V the library holds 2.9434 fF against 3.0420 fF at 5 ns and 3.0628 fF at 10 ns,
and at 1.2 V 2.5063 fF against 2.5052 fF and 2.5200 fF. Z's pull-up is two devices in series,
one driven from A and one from TE_B. With TE_B high the second is off, and the node between them
follows Z down through the first until that device reaches threshold, and then moves on in
subthreshold. The library's window ends earlier than the fixture's, so its figure lies below
both readings at 1.8 V.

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

We ran it at tt_025C_1v20 on inv_1, buf_8 and fa_1 in turn, at commit f59e0b0 after
``cargo build --release --locked``, with one core for uptic, its worker and every fresh
ngspice::

    taskset -c 0 target/release/uptic benchmark --corner tt_025C_1v20 --cell sky130_fd_sc_hd__inv_1 --points 36

and the same with ``--cell sky130_fd_sc_hd__buf_8`` and ``--cell sky130_fd_sc_hd__fa_1``. All
108 points agreed between the session and their fresh process.

.. list-table::
   :header-rows: 1

   * - cell and arc
     - session (ms/point)
     - fresh process (ms/point)
     - analysis (ms/point)
     - fresh/session
     - session/analysis
     - time points per point
     - worker load (s)
   * - inv_1, A to Y
     - 8.60
     - 7,650.5
     - 8.09
     - 890
     - 1.06
     - 244
     - 7.31
   * - buf_8, A to X
     - 84.88
     - 7,326.4
     - 84.04
     - 86
     - 1.01
     - 319
     - 7.68
   * - fa_1, A to COUT
     - 97.90
     - 7,750.6
     - 97.00
     - 79
     - 1.01
     - 324
     - 7.39

inv_1 and buf_8 have one side state, so their 36 points are every pass of the benchmark's
stimuli at the first transitions and loads. fa_1's arc has two side states, so its 36 points
reach fewer of the stimuli.

- A fresh process took 6.1 to 10.1 s a point, about as long as a worker takes to load the
  circuit, so nearly all of it is the models. One session per worker makes a point 79 to 890
  times cheaper.
- The session adds 6% to ngspice's analysis time for inv_1 and 1% for buf_8 and fa_1, 0.5 to
  0.9 ms a point, for the ``alter`` commands, the vectors read from memory, the crossings and the
  reply. A faster characteriser has to come from fewer or cheaper analyses, not from the engine
  around them.
- These points are not the characteriser's mix, so the benchmark does not replace the timing of
  whole cells in the tables below.
- Other jobs ran on the machine's other cores during the run. Two earlier runs of the same
  command, before the benchmark was merged, differed by up to 24% in a point's time and not at
  all in session/analysis.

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
   * - ad5b6a5, seven cells
     - 456
     - 2,194
     - 128
     - 95
     - 46 min 18 s
   * - 4e0d030, eight cells and the three own benches
     - 530
     - 2,250
     - 286
     - 104
     - 51 min 6 s

The faults check builds the patched copy and measures it from the cache; at ad5b6a5 the copy
simulated 0 points and took 78,004 from the cache. An earlier run on commit 003333f took 6 min
11 s on another machine. The plan's target is 35 min on two cores and its limit 60 min. The seven
cells' libraries alone take 36.6 min of the run, and the eight cells' 37.5 min at 4e0d030, so
the target is missed; ``signoff/pending`` lists it as ``budget:ci-time``. The libraries this CI run wrote equal those of the run in the
tables above, byte for byte at both corners.
