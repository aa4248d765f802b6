Characterisation notes
======================

These notes say how UPTIC characterises a cell and what the seven combinational cells and the
three-state buffer ebufn_2 measured.
The figures below come from the runs named with each table.

Method
------

Every input edge of a table follows one driver waveform, the shape that ``uptic waveform`` takes
from the third stage of an inv_1 chain at tt_025C_1v20 in which every stage drives four inv_1
inputs (``doc/paths.rst``, Driver waveform). The edge is scaled so that its 20% to 80% time is the
table's input transition, and its slow tail lasts until 2.73 of those times after its start,
where a straight ramp ends after 1.67. The library names it as ``normalized_driver_waveform``.

We characterise each corner in two steps.

- The speed reference runs first. inv_1's FO4 delay is the mean of its rise and fall delay into
  four times its own input charge over the whole swing (below), driven by an edge whose transition
  equals its own output transition
  (found as a fixed point to 0.5%). A corner's maximum transition is the kit's
  ``default_max_transition`` of 1.5 ns times its FO4 delay over that at tt_025C_1v80. The
  transition axis starts at inv_1's fastest output transition, at 0.1 fF driven by itself.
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
  geometric axes of seven transitions, from the first to the maximum, and six loads, from 0.1 fF
  to max_capacitance, and are refined. The load axis starts at 0.1 fF because Ceff of a strongly
  shielded net falls to about 0.3 fF, and a lookup outside an index is an error (design review
  R20).
- Every side state of an arc is simulated at every grid point, and a table entry is the worst
  over them, delay and transition each its own maximum.
- Refinement compares every table with a simulation at the centre of each grid cell and three
  quarters into the last interval of each axis. Where the difference exceeds 2.5% or 1 ps it
  probes the miss along the transition axis, and along the load axis where that does not explain
  it, and inserts an index value on the axis that does, up to 16 points an axis. An arc that
  still misses is not written, and its cell is left out of the library with its measured miss.
- A check run leaves out a side state that lies more than the refinement bound below the
  slowest state at each of the four grid points around it, in delay and in transition, but only
  in the groups that the pruning study covers at that corner (R40, and below).
- Charge runs at every point of the transition axis give each input's charge from its rail to
  the delay threshold of its edge (the header's ``input_threshold_pct``, 50%), over the voltage
  between them, with 1 fF on every output, per edge and the largest over every state of the other
  inputs, and in that state the charge delivered by each tenth of the swing. The input edge
  follows the driver waveform, so the time it crosses a level is known, and each charge run
  integrates the source's current up to its crossing of every recorded level. A header with another input threshold therefore runs no new point. The
  figures go to ``uptic__CORNER.receivers.toml`` beside the Liberty for the cells written, one
  row per transition. The net engine loads a net with each receiver's charge at the transition
  its pin sees (``doc/nets.rst``). The six points past the first add 2,218 runs and 905,253 time
  points at tt_025C_1v80 and 2,241 runs and 949,163 time points at tt_025C_1v20, from CI's run of
  commit 30c7d44 (24,688 runs and 6,385,817 time points, and 22,997 and 6,226,174) against the
  run of commit 5495752.
- An input's ``rise_capacitance`` and ``fall_capacitance`` come from the same runs at the middle
  point of the transition axis, the geometric mean of its ends (64.7 ps at tt_025C_1v80 and
  168.9 ps at tt_025C_1v20). Each is the charge from the rail to the slew threshold where the edge
  ends (the header's ``slew_upper_threshold_pct_rise`` rising and ``slew_lower_threshold_pct_fall``
  falling, 80% of the way), over the voltage between them, the largest over every state of the
  other inputs. Its ``capacitance`` is the larger of the two. That is the charge a driver delivers
  before its own transition ends, part of the charge the input draws as its outputs move included,
  and OpenSTA takes both the driver's delay and its transition from it (R67).
- The charge to the delay threshold would leave out the charge that the input draws after it,
  which stretches the upper part of its driver's edge, and the charge until the outputs settle,
  over the swing, would count all of it against the driver's delay. The charge over the swing
  sets only the FO4 load of the speed reference.
- The Verilog model of each cell written at the default corner, tt_025C_1v20, holds its function
  as continuous assignments and a ``specify`` path per timing group. A pin with both senses gets
  a ``posedge`` and a ``negedge`` path: a rising input takes its rise delay from the
  positive_unate group and its fall delay from the negative_unate one, and a falling input the
  reverse. Each delay is the table entry at the middle index of both axes.

A table point runs once in ngspice (``method=gear reltol=1e-4``, KLU) wherever that pass can
be placed from what is already known and is accepted (design review R38). The step limit is the
slower of a straight ramp of the input's transition and the expected output ramp over 40.

- The pass carries breakpoints, as pulse trains on nodes of their own, from the input's 20% of
  swing to the measured output's edge and across that edge, from two edges before its 20%
  crossing to half an edge after its 80% crossing (R14, R30). A train interval is a 20th of 1.6
  edges, and a lead train is never finer than the edge train after it (R42).
- The pass stops a quarter edge after its last 90% crossing, and never before its input edge
  has ended (R43, R46).
- The first point of a side state is placed from its estimate. Every later one is placed from
  the edges of the state's points that the cell job measured before it: by bilinear
  interpolation inside a recorded grid cell, by a parallelogram where records lie on both lines
  through the point, and along one line otherwise. The walk order is fixed, so a rerun places
  every point the same way.
- A pass is accepted only where the input crosses every recorded level in its own direction, the
  measured output's last crossing of every level goes its expected way (for a disable, the
  driver current releases), its own end lies within the stop it ran with, and its trains cover
  those that its own crossings call for with a quarter edge to spare. Otherwise a pass runs on
  its own crossings, or over the full window without trains where it found no edge (R44). A pass
  that is not accepted is never read and is never an error; five passes without one accepted
  fail the point.
- Estimates have nothing to place them from. Their first pass runs over the full window with a
  quarter of the time points and only places the next. Pin capacitance runs are placed from the
  estimates of the arcs that their input edge moves.

The cache keeps the crossings of every output at 10% to 90% of the swing, and delays and
transitions are taken from them afterwards with the header's thresholds.

Every quantity that shapes a deck or chooses a point uses thresholds held in code: 50% for delays
and 20% and 80% for slews (design review R24). These set the input edges, the estimates behind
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
  30 ps before the input edge starts. Nothing is attached to Z during the edge but its load. The
  run fails where Z is not within 1% of the supply of its rail when the edge starts (design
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
  the load axis starts 0.1 fF above the larger of the two.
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

Runs and time points
--------------------

Every ``characterize.md`` gives, for each cell, the runs it simulated and their accepted time
points by purpose and by pass. The purposes are the speed reference, the truth table, the
estimates, pin capacitance, the max_capacitance search, the grid points of a table's first round,
the check points of refinement, the probes of a miss along each axis, and the points of inserted
index values. A coarse pass only places the pass after it. A measuring pass is the first placed
pass of a point, which in the engine of fc949e9 always followed a coarse one. A repeated pass
runs after a pass that was not accepted, and a single run is an operating point or a charge run
of an output. Time points are deterministic, so each change
below was judged on them first and on wall time second.

The first table compares the engine of commit fc949e9 with this one. "Before" is the run of
``uptic characterize --corner tt_025C_1v80 --corner tt_025C_1v20 --workers 6`` at commit 4fbd9d1,
which only adds the counts to fc949e9 and wrote a tt_025C_1v20 library equal to fc949e9's sample
to the byte. It counted the axis probes with the check points. "After" is the run of commit
47ad2ec below. Each entry is runs / time points, the speed reference included at each corner (at tt_025C_1v20 also
that of the reference corner).

.. list-table::
   :header-rows: 1

   * - purpose
     - tt_025C_1v80 before
     - tt_025C_1v80 after
     - tt_025C_1v20 before
     - tt_025C_1v20 after
   * - speed reference
     - 48 / 13,061
     - 39 / 9,975
     - 96 / 26,631
     - 77 / 19,668
   * - truth table
     - 148 / 148
     - 148 / 148
     - 148 / 148
     - 148 / 148
   * - estimates
     - 483 / 129,789
     - 483 / 80,670
     - 489 / 130,500
     - 489 / 80,610
   * - pin capacitance
     - 588 / 239,788
     - 296 / 177,936
     - 588 / 240,701
     - 296 / 180,454
   * - max_capacitance search
     - 1,093 / 251,269
     - 676 / 137,479
     - 1,256 / 317,845
     - 798 / 167,363
   * - grid points
     - 11,180 / 3,179,331
     - 5,049 / 1,278,750
     - 11,303 / 3,355,165
     - 5,039 / 1,307,756
   * - check points
     - 26,150 / 6,761,610
     - 8,540 / 1,875,886
     - 23,915 / 6,774,494
     - 8,348 / 1,959,950
   * - axis probes of a miss
     - with the check points
     - 1,485 / 387,502
     - with the check points
     - 1,252 / 331,936
   * - inserted points
     - 1,506 / 346,051
     - 1,746 / 361,199
     - 1,862 / 477,350
     - 1,377 / 317,543
   * - all
     - 41,196 / 10,921,047
     - 18,462 / 4,309,545
     - 39,657 / 11,322,834
     - 17,824 / 4,365,428

By pass:

.. list-table::
   :header-rows: 1

   * - pass
     - tt_025C_1v80 before
     - tt_025C_1v80 after
     - tt_025C_1v20 before
     - tt_025C_1v20 after
   * - coarse
     - 20,443 / 1,770,728
     - 244 / 33,311
     - 19,499 / 1,682,382
     - 248 / 33,020
   * - measuring
     - 20,443 / 9,044,886
     - 17,304 / 4,050,403
     - 19,499 / 9,321,112
     - 16,613 / 4,091,013
   * - repeated
     - 154 / 93,445
     - 758 / 214,159
     - 499 / 303,212
     - 803 / 225,643
   * - single
     - 156 / 11,988
     - 156 / 11,672
     - 160 / 16,128
     - 160 / 15,752

Before, the check points of refinement took 60% to 62% of the time points and the grid points 29%
to 30%. Coarse passes took 15% to 16%, and a measuring pass averaged 442 time points at
tt_025C_1v80 and 478 at tt_025C_1v20 against 87 and 86 of a coarse one, because every corner of
a breakpoint train makes ngspice go on from a tenth of its step at order one (design review R42).

The changes were measured one after another on both corners with six workers from an empty cache,
in the working tree between commits 4fbd9d1 and 07e310c, and then at the commits named.

.. list-table::
   :header-rows: 1

   * - engine
     - tt_025C_1v80 runs
     - tt_025C_1v80 time points
     - tt_025C_1v20 runs
     - tt_025C_1v20 time points
   * - commit fc949e9, counted at commit 4fbd9d1
     - 41,196
     - 10,921,047
     - 39,657
     - 11,322,834
   * - one run per point, with the trains and stop of fc949e9
     - 21,982
     - 9,859,801
     - 21,168
     - 10,127,723
   * - and half the train intervals, stopping half an edge after the last 90% crossing
     - 21,891
     - 5,837,447
     - 20,985
     - 5,910,206
   * - commit 07e310c with every state at every check run, the pruning study below
     - 20,069
     - 4,656,370
     - 19,128
     - 4,673,889
   * - the run of commit 47ad2ec below, with check runs pruned
     - 18,462
     - 4,309,545
     - 17,824
     - 4,365,428

The steps between the third and the fourth row were the placement of check points inside a
recorded cell and by parallelogram, a pass that ends at its last 90% crossing, six loads to start
(R47), the transition axis probed first on a miss, and charge runs placed from the estimates.
Leaving states out of check runs saved another 7% to 8%. tt_025C_1v00 took
19,478 runs and 4,822,919 time points in the same run.

The load axis from 0.1 fF (design review R20) costs about a fifth more. The table compares the run
of commit 47ad2ec above with ``taskset -c 4-7 uptic characterize --corner tt_025C_1v20 --corner
tt_025C_1v80 --corner tt_025C_1v00 --workers 4`` at commit 5495752, from an empty ``build/``. That
run also starts each transition axis lower, because the speed reference takes its fastest output
transition at the smallest load, and it leaves out side states by the study of the new axes below.
Each entry is runs / time points, the speed reference included as before.

.. list-table::
   :header-rows: 1

   * - purpose
     - tt_025C_1v80 at 47ad2ec
     - tt_025C_1v80 at 5495752
     - tt_025C_1v20 at 47ad2ec
     - tt_025C_1v20 at 5495752
   * - speed reference
     - 39 / 9,975
     - 42 / 11,685
     - 77 / 19,668
     - 82 / 22,101
   * - truth table
     - 148 / 148
     - 148 / 148
     - 148 / 148
     - 148 / 148
   * - estimates
     - 483 / 80,670
     - 523 / 92,451
     - 489 / 80,610
     - 526 / 91,428
   * - pin capacitance
     - 296 / 177,936
     - 296 / 185,184
     - 296 / 180,454
     - 296 / 189,642
   * - max_capacitance search
     - 676 / 137,479
     - 688 / 141,228
     - 798 / 167,363
     - 731 / 156,416
   * - grid points
     - 5,049 / 1,278,750
     - 5,112 / 1,399,088
     - 5,039 / 1,307,756
     - 5,125 / 1,422,836
   * - check points
     - 8,540 / 1,875,886
     - 10,915 / 2,512,601
     - 8,348 / 1,959,950
     - 9,837 / 2,383,804
   * - axis probes of a miss
     - 1,485 / 387,502
     - 2,127 / 575,389
     - 1,252 / 331,936
     - 1,768 / 495,786
   * - inserted points
     - 1,746 / 361,199
     - 2,619 / 562,790
     - 1,377 / 317,543
     - 2,243 / 514,850
   * - all
     - 18,462 / 4,309,545
     - 22,470 / 5,480,564
     - 17,824 / 4,365,428
     - 20,756 / 5,277,011

- Time points grew by 27% at tt_025C_1v80, 21% at tt_025C_1v20 and 18% at tt_025C_1v00, where
  the run took 22,295 runs and 5,714,578 time points against 19,478 and 4,822,919.
- Refinement took most of it. The check points, the axis probes and the inserted points gave
  1,026,193 of the 1,171,019 more time points at tt_025C_1v80 and 785,011 of the 911,583 more at
  tt_025C_1v20.
- The first transition moved from 4.47 ps to 2.79 ps at tt_025C_1v80, from 9.41 ps to 5.85 ps at
  tt_025C_1v20 and from 18.97 ps to 11.81 ps at tt_025C_1v00.
- The run took 10 min 10 s of wall time with four workers on cores 4 to 7. The run of commit
  47ad2ec took 15 min 8 s with two workers on two cores.

Pruning study
-------------

``uptic characterize --pruning-study --corner tt_025C_1v80 --corner tt_025C_1v20 --corner
tt_025C_1v00 --workers 6`` at commit 07e310c ran every side state at every check run, in the
check points and the axis probes alike, and recorded at each what the rule would have left out.
It wrote the first ``pruning.toml``, which was committed as it was written. A group is covered
where at each of its check runs the worst of the states kept lies within a tenth of the
refinement bound of the worst of all states (design review R40).

.. list-table::
   :header-rows: 1

   * - corner
     - groups of two or more states
     - covered
     - check runs
     - runs that left a state out
     - states left out
     - worst kept against all, over the bound
   * - tt_025C_1v80
     - 17
     - 17
     - 3,771
     - 839
     - 2,811
     - 0.000
   * - tt_025C_1v20
     - 17
     - 17
     - 3,487
     - 751
     - 1,979
     - 0.000
   * - tt_025C_1v00
     - 17
     - 17
     - 3,969
     - 862
     - 2,578
     - 0.000

A ratio of zero means that no check run left out the state that was its worst. mux2i_1's S has
one state in each of its groups, and inv_1, buf_8, nand2_1 and ebufn_2 have one in each of
theirs, so none of them is pruned. o311ai_1's B1 and C1 groups, with seven states, gave the most:
989 of the 1,979 states left out at tt_025C_1v20 were C1's. The study's runs are the fourth row of
the table above at the first two corners, and 20,895 runs and 5,152,234 time points at
tt_025C_1v00. ``tests/pruning.rs`` runs the study again on o311ai_1's C1, a2bb2o_2's A1_N and
fa_1's B to SUM at 1.2 V, at three check runs each, both edges, and fails where the figure passes
a tenth of the bound or the group is missing from ``pruning.toml``.

The study ran again with every input on the driver waveform, as ``uptic characterize
--pruning-study --corner tt_025C_1v80 --corner tt_025C_1v20 --corner tt_025C_1v00 --workers 6``,
in 7 min 30 s. Its ``pruning.toml`` is the one committed now. It covers every group at every
corner, fa_1's B to COUT at tt_025C_1v20 among them, which the study of commit 4cc4717 with
straight ramps had left out. The libraries of both corners of CI are the same to the byte with
this file and with the one before it.

.. list-table::
   :header-rows: 1

   * - corner
     - groups of two or more states
     - covered
     - check runs
     - runs that left a state out
     - states left out
     - worst kept against all, over the bound
   * - tt_025C_1v80
     - 17
     - 17
     - 4,423
     - 1,058
     - 3,225
     - 0.000
   * - tt_025C_1v20
     - 17
     - 17
     - 3,939
     - 883
     - 2,581
     - 0.000
   * - tt_025C_1v00
     - 17
     - 17
     - 4,916
     - 969
     - 2,210
     - 0.000

The study took 24,156, 22,093 and 24,158 runs and 7,959,718, 7,429,779 and 8,154,708 time points
at tt_025C_1v80, tt_025C_1v20 and tt_025C_1v00.

A margin of half the refinement bound was tried first. The study of the working tree before
commit 07e310c then left out the slowest state of fa_1's B to COUT at one check run at 1.2 V, 1.094
bounds from the worst of all, so the margin is the whole bound (R48).

Speed reference and tables
--------------------------

From ``characterize.md`` of each corner, with every input on the driver waveform. tt_025C_1v80 and
tt_025C_1v20 come from ``uptic characterize --corner tt_025C_1v80 --corner tt_025C_1v20 --workers
7`` from an empty build folder, with the ``pruning.toml`` of the study above, whose tt_025C_1v20
library and Verilog models are the committed sample and whose libraries are those of the signoff
run below. tt_025C_1v00 comes from ``uptic
characterize --corner tt_025C_1v00 --workers 4`` into a build folder of its own.

.. list-table::
   :header-rows: 1

   * - corner
     - inv_1 FO4 (ps)
     - maximum transition (ns)
     - first transition (ps)
   * - tt_025C_1v80
     - 89.41
     - 1.5000
     - 2.79
   * - tt_025C_1v20
     - 290.63
     - 4.8758
     - 5.85
   * - tt_025C_1v00
     - 907.27
     - 15.2211
     - 11.81

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - written
     - max_capacitance (fF)
     - tables
     - sizes
     - runs simulated
     - time points
     - simulation (s)
     - wall (s)
   * - tt_025C_1v80
     - inv_1
     - yes
     - 123.10
     - 2
     - 11x12 to 13x15
     - 900
     - 275,762
     - 5.6
     - 9.8
   * - tt_025C_1v80
     - buf_8
     - yes
     - 1121.49
     - 2
     - 10x9
     - 561
     - 199,312
     - 24.3
     - 28.3
   * - tt_025C_1v80
     - nand2_1
     - yes
     - 123.10
     - 4
     - 11x9 to 12x14
     - 1,501
     - 435,116
     - 14.0
     - 18.7
   * - tt_025C_1v80
     - mux2i_1
     - yes
     - 60.23
     - 8
     - 8x6 to 12x10
     - 2,797
     - 793,535
     - 48.2
     - 52.9
   * - tt_025C_1v80
     - a2bb2o_2
     - yes
     - 281.89
     - 8
     - 7x6 to 9x8
     - 3,617
     - 1,402,559
     - 109.6
     - 114.7
   * - tt_025C_1v80
     - o311ai_1
     - yes
     - 39.48
     - 10
     - 8x6 to 11x9
     - 7,130
     - 2,091,429
     - 126.3
     - 131.7
   * - tt_025C_1v80
     - fa_1
     - yes
     - 140.19
     - 18
     - 7x6 to 8x9
     - 4,888
     - 1,840,890
     - 276.3
     - 281.3
   * - tt_025C_1v80
     - ebufn_2
     - yes
     - 130.85
     - 6
     - 7x6 to 12x8
     - 887
     - 314,632
     - 25.6
     - 34.2
   * - tt_025C_1v20
     - inv_1
     - yes
     - 119.17
     - 2
     - 12x10 to 11x13
     - 708
     - 208,268
     - 4.4
     - 8.4
   * - tt_025C_1v20
     - buf_8
     - yes
     - 1085.63
     - 2
     - 9x8
     - 454
     - 158,888
     - 19.5
     - 23.4
   * - tt_025C_1v20
     - nand2_1
     - yes
     - 117.25
     - 4
     - 11x9 to 11x12
     - 1,223
     - 346,965
     - 10.8
     - 14.9
   * - tt_025C_1v20
     - mux2i_1
     - yes
     - 52.04
     - 8
     - 7x6 to 12x8
     - 2,345
     - 691,058
     - 42.1
     - 46.8
   * - tt_025C_1v20
     - a2bb2o_2
     - yes
     - 268.48
     - 8
     - 7x6 to 9x6
     - 3,323
     - 1,313,151
     - 100.6
     - 104.9
   * - tt_025C_1v20
     - o311ai_1
     - yes
     - 32.49
     - 10
     - 7x6 to 10x9
     - 7,139
     - 2,138,693
     - 134.2
     - 140.3
   * - tt_025C_1v20
     - fa_1
     - yes
     - 133.52
     - 18
     - 7x6 to 9x9
     - 4,589
     - 1,774,410
     - 266.5
     - 272.2
   * - tt_025C_1v20
     - ebufn_2
     - yes
     - 109.22
     - 6
     - 8x6 to 9x7
     - 728
     - 280,109
     - 20.5
     - 30.1
   * - tt_025C_1v00
     - inv_1
     - yes
     - 109.87
     - 2
     - 13x11
     - 779
     - 226,347
     - 4.5
     - 8.7
   * - tt_025C_1v00
     - buf_8
     - yes
     - 984.81
     - 2
     - 10x8 to 12x9
     - 554
     - 196,938
     - 22.1
     - 26.6
   * - tt_025C_1v00
     - nand2_1
     - yes
     - 109.87
     - 4
     - 10x9 to 12x10
     - 1,171
     - 327,102
     - 9.4
     - 13.2
   * - tt_025C_1v00
     - mux2i_1
     - yes
     - 45.70
     - 8
     - 8x6 to 12x8
     - 2,763
     - 816,420
     - 45.4
     - 49.6
   * - tt_025C_1v00
     - a2bb2o_2
     - yes
     - 247.54
     - 8
     - 7x6 to 9x7
     - 3,541
     - 1,395,055
     - 101.7
     - 106.1
   * - tt_025C_1v00
     - o311ai_1
     - yes
     - 28.53
     - 10
     - 7x6 to 13x8
     - 7,992
     - 2,396,506
     - 132.5
     - 137.5
   * - tt_025C_1v00
     - fa_1
     - yes
     - 123.10
     - 18
     - 7x6 to 10x10
     - 5,251
     - 2,042,032
     - 308.7
     - 313.7
   * - tt_025C_1v00
     - ebufn_2
     - yes
     - 97.86
     - 6
     - 10x6 to 12x6
     - 808
     - 325,164
     - 21.9
     - 29.5


Every cell was written at all three corners, with no arc missing at 16 points an axis. A table
size is transitions by loads, and ``sizes`` gives the smallest and largest of the cell's tables.
Runs simulated are those of the cell's own job; the speed references are counted in their own rows
of ``characterize.md``. The two corners of CI took 4 min 45 s of wall time with seven workers, and
tt_025C_1v00 5 min 17 s with four while tests ran on the same machine.

Signoff
-------

``signoff run signoff/uptic.toml`` on the libraries that ``make libs`` writes with the input
capacitances of Method, whose tables are those of the run above to the byte, with ``[models]
waveform`` set to the driver waveform, gave SIGNOFF OPEN, open only on the 26 ebufn_2 arcs items
that ``signoff/pending`` lists as 'tool:' rows (design review R1).

.. list-table::
   :header-rows: 1

   * - item
     - figure
   * - kit median at tt_025C_1v80, plain netlists (at most 25%)
     - 10.12% of 4,904 entries
   * - arcs items of the seven combinational cells
     - 416 of 416 pass
   * - pin capacitance items, every input and Z, within a factor of 1.35 of signoff's charge
       over the swing
     - 42 of 42 pass
   * - worst of them against signoff's ngspice
     - fa_1 A to SUM (negative_unate) rising delay at tt_025C_1v20, +2.90%
   * - arcs items of ebufn_2
     - 6 of 32 pass, the other 26 'tool:' rows
   * - logic, rebuilt and liberty
     - 36, 9 and 64 items pass
   * - spec row ``files``
     - 0
   * - spec row ``tristate`` (at most 1)
     - 0.497 at tt_025C_1v80, 0.480 at tt_025C_1v20
   * - spec row ``disable`` (at most 20%)
     - 1.84% at tt_025C_1v80, 0.52% at tt_025C_1v20
   * - spec row ``capacitance`` (at most 5%)
     - 3.95% at tt_025C_1v80, 0.63% at tt_025C_1v20
   * - planted faults
     - 7 of 7 caught; ``threshold_attribute`` by a2bb2o_2's A1_N to X falling delay at 1.8 V,
       ``reference_ramp`` by the row ceff at 2.3596, ``pin_full_swing`` by the row capacitance
       at 27.0% and ``pin_delay_threshold`` by it at 17.7%

Signoff compares each pin capacitance only roughly, with its charge over the whole swing, so the
spec row ``capacitance`` holds every pin to 5% of a second fixture of our definition (below).

Signoff takes its grid point and its point between grid points from our index values, so with new
indices it judges ebufn_2 at other loads. Every ebufn_2 item that fails lies where Z's own
capacitance is a large share of the load index.

``uptic report`` draws the errors of every arc class against signoff's ngspice and against the
kit's tables from this signoff run into ``reports/arcs.md``, with an SVG per corner. Against
ngspice, the medians of the combinational classes lie between -0.58% and -0.06%. The enable
classes hold two items each, and their medians come from the 'tool:' items and Z's own
capacitance.

Second simulations
------------------

From ``cargo test --release --locked --test engine -- --nocapture`` with every input on the driver
waveform, each a figure that signoff does not simulate again (the truth tables and the mapping as
at commit ad5b6a5):

.. list-table::
   :header-rows: 1

   * - figure
     - ours
     - second simulation
   * - inv_1 FO4 delay at 1.2 V
     - 290.62 ps
     - 261.69 ps, stage three of a chain in which every stage drives four inputs (11.1% apart,
       past the bound of 10%, listed in the test and on ``signoff/pending`` as
       ``tests:fo4-chain``)
   * - inv_1 max_capacitance at 1.2 V with a 1 ns maximum
     - 24.251 fF
     - batch ngspice with the driver waveform: 998.1 ps at that load and 1027.7 ps at 4% more
   * - halving the step limit at 1.2 V: inv_1 and buf_8 at the last two loads of their walked
       tables and both ends of the transition axis, both edges, and six arcs of four other cells
       at the ends of both axes
     - 
     - largest change 0.67 of 0.5% or 0.1 ps (a2bb2o_2 A1_N to X, X rising transition, 4.5 ns
       into 0.1 fF); all 16 table cases had run once on a neighbour's edges; no case past the
       bound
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
second fixture of the same definition. Signoff compares them only within a factor of 1.35 of the
charge over the whole swing, which an input's figure is not. The bench reads every cell of the corner's library with our parser and
takes ``rise_capacitance`` and ``fall_capacitance`` of every input and of every output that has a
``three_state`` condition. It shares no code with the characteriser's benches.

- An input is driven by the library's own ``normalized_driver_waveform`` at the geometric mean of
  its two transitions, which are the ends of the transition axis, so at the axis's middle point.
  The times between the two transitions are interpolated as Liberty interpolates the table. The
  edge starts at 10 ps, from 0 to VDD for rise and from VDD to 0 for fall.
- A three-state output is charged with its driver off through 10 kohm from a step to full swing,
  with a 1 ps edge at 10 ps.
- The other inputs are held at every vector, and for a three-state output at every vector where
  its condition holds. Every other output carries 1 fF.
- A current-controlled source copies the pin source's current into a 1 fF integrator. For an
  input it is read at 0 and where the edge crosses the slew threshold where it ends, the header's
  ``slew_upper_threshold_pct_rise`` rising and ``slew_lower_threshold_pct_fall`` falling, and the
  charge between them over the voltage from the rail to that threshold is the capacitance. The
  edge gets a point at that crossing where the waveform has none, so that ngspice takes a time
  point there. For a
  three-state output it is read at 0, 5 and 10 ns, and the charge from 0 to 10 ns over the swing
  is the capacitance. A pin's figure per edge is the largest over its vectors.
- All fixtures of a corner are instances of one circuit, run by one ``ngspice -b`` with one
  thread; the eight cells make 296 instances. A failed measure, a missing or garbled line, a
  library without exactly one driver waveform, an ngspice error or a non-zero exit fails the
  bench.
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

A three-state output's figure must hold against the fixture at both readings, 5 ns and 10 ns, and
its error is the larger of the two (design review R37). Its charge need not settle: a stacked node
behind a device that has turned weak moves on in subthreshold, and ebufn_2's Z falling with its
driver off moves by 1.41% from 5 ns to 10 ns at 1.2 V and by 3.7% from 5 ns to 50 ns.

.. list-table::
   :header-rows: 1

   * - check of the fixture (unit tests, ``cargo test --release --locked --lib benches::capacitance -- --nocapture``)
     - result
   * - a plain 2 fF capacitor on an input
     - 2.00000 fF at both edges, bound 0.5%
   * - the same capacitor leaking 12 pA to VDD through 100 Gohm
     - 2.00000 fF at both edges
   * - 1 fF plus 1 fF per volt on an input, with the test library's slew thresholds of 80% rising
       and 30% falling at 1.2 V, both between the points of its waveform: by hand 1.4208 fC over
       0.96 V rising and 1.4952 fC over 0.84 V falling
     - 1.48044 fF against 1.48 fF, and 1.77972 fF against 1.78 fF; 1.48710 fF and 1.77626 fF
       before the edge got a point at the crossing
   * - a plain 2 fF capacitor on a three-state output
     - 1.99998 fF at both edges
   * - a 10 ps step limit instead of 200 ps, both corners (a probe build)
     - the largest change of a fixture's figure is 0.070%, inv_1's A rising at tt_025C_1v80,
       whose charge grows fast near the end of the slew

The eight cells, from ``uptic bench capacitance --corner CORNER`` on the libraries of this
method, whose tt_025C_1v20 one is the committed sample. Each entry is the cell's worst pin and
edge:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - tt_025C_1v20
   * - inv_1
     - A rise, 0.21%
     - A rise, 0.19%
   * - buf_8
     - A fall, 0.09%
     - A rise, 0.17%
   * - nand2_1
     - A fall, 0.05%
     - A rise, 0.14%
   * - mux2i_1
     - S fall, 0.05%
     - S rise, 0.16%
   * - a2bb2o_2
     - A2_N rise, 0.11%
     - A2_N rise, 0.17%
   * - o311ai_1
     - A2 fall, 0.17%
     - A1 fall, 0.29%
   * - fa_1
     - CIN fall, 0.05%
     - A fall, 0.12%
   * - ebufn_2
     - Z fall, 3.95%
     - Z fall, 0.63%

One corner took 23 s with both corners run at once on the same machine. The inputs lie within
0.29% of the fixture, because both drive the pin with the same edge and differ only in how they
integrate the current and where they read it. The worst pin is ebufn_2's Z falling at both
corners: at 1.8 V the library holds 2.9418 fF against 3.0420 fF at 5 ns and 3.0628 fF at 10 ns,
and at 1.2 V 2.5039 fF against 2.5052 fF and 2.5198 fF. Z's pull-up is two devices in series,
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
  point the worker has loaded the circuit and run the estimates and every pass of the points once,
  to find them. Its load time is given apart.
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
   * - 47ad2ec, one run per point and pruned check runs
     - 380
     - 641
     - 199
     - 75
     - 20 min 20 s
   * - 9e1b8ac, every input on the driver waveform
     - 372
     - 634
     - 406
     - 248
     - 23 min 32 s
   * - 94089ad, input capacitance to the delay threshold and a sixth fault
     - 446
     - 747
     - 542
     - 363
     - 28 min 55 s
   * - 0085023, input capacitance to the end of the slew and a seventh fault
     - 389
     - 730
     - 596
     - 425
     - 28 min 35 s

The faults check builds the patched copy and measures it from the cache; at ad5b6a5 the copy
simulated 0 points and took 78,004 from the cache. An earlier run on commit 003333f took 6 min
11 s on another machine. The plan's target is 35 min on two cores and its limit 60 min. The seven
cells' libraries alone took 36.6 min of the run, and the eight cells' 37.5 min at 4e0d030, so
the target was missed until commit 47ad2ec.

At 47ad2ec the clean clone ran on cores 0 and 1 while another clone characterised the three
corners on cores 2 and 3 (``Speed reference and tables``). Of its 380 s of build and tests, 112 s
were the two cargo builds and 266 s the test binaries: engine 126 s, rerun 44 s, pruning 37 s,
corners 20 s, benchmark 17 s, disable 17 s, mapping 4 s, and acceptance, paths and the unit tests
under 1 s each. The faults check's copy simulated 0 points and took 36,263 from the cache. The
libraries this CI run wrote are those of the runs above, byte for byte at both corners.

At 9e1b8ac the clean clone ran beside the shared folder on cores 0 and 1, with no other job on
the machine. It simulated 7,368,863 time points at tt_025C_1v80 and 6,942,746 at tt_025C_1v20, as
the runs of ``Speed reference and tables`` did, and wrote their libraries to the byte. Signoff was
OPEN only on the 26 ebufn_2 'tool:' rows, with every figure of the signoff run above.

At 94089ad the clean clone ran the same way. It simulated the same time points as at 9e1b8ac and
wrote the committed sample to the byte, and signoff was OPEN only on the same 26 rows. The
libraries took 18% longer than at 9e1b8ac for the same points, and the build and tests 20%
longer, which we have not traced. The faults check has a sixth fault, ``pin_full_swing``.
