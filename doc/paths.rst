Paths
=====

We time whole three-stage paths through RC nets two ways and compare them. OpenSTA reads our
Liberty, the path's gate-level netlist, a SPEF of its nets and an SDC with the input transition
and the output load. ngspice runs the kit's netlist of every instance with the same nets and the
same load, and drives the input port with an edge of the driver waveform at the SDC's transition,
the edge that every table of the library was made with. The spec row ``paths`` gates the error of
OpenSTA's default delay calculator at the path end, at most 10% of ngspice's total, at
tt_025C_1v80 and tt_025C_1v20.

Cases
-----

``uptic paths generate`` writes fourteen cases a corner into ``tests/cases/paths/CORNER/``, four
files each: the netlist (``.v``), the SPEF of every net by our writer (``.spef``), the SDC
(``.sdc``), and the case file (``.toml``) that the ngspice reference reads. The plans are fixed in
``src/paths/generate.rs``. Transitions and heavy loads are taken from each corner's library, so the
cases differ between corners only there.

Each stage's side inputs are ports of their own. The case file lists every side state under which
the stage's input moves its output, found from the Liberty ``function`` (and ``three_state``, which
must stay disabled). Off-path receivers sit on the stage nets in one such state, and every output
that leaves the path carries a lumped net of the characterisation's 1 fF, or its receiver's heavy
load.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - case
     - stages
     - what it covers
   * - fo4_inv
     - inv_1, inv_1, inv_1
     - fanout of four on nearly lumped nets, each stage's input the real output of the one before
   * - ebufn_light
     - inv_1, ebufn_2 (TE_B low), inv_1
     - ebufn_2 with 0.5 fF of wire and one inv_1 input on Z (design review R1)
   * - shielded_buf_8
     - buf_8, nand2_1, inv_1
     - a line of 5 kohm and 40 fF in ten segments, two more buf_8 inputs tapped along it
   * - heavy_o311ai_1
     - nand2_1 (B), o311ai_1 (A1), buf_8
     - o311ai_1 into a line whose off-path inv_1 drives 0.75 of its max_capacitance, and buf_8
       into 0.75 of its own at the output port
   * - mux_select
     - mux2i_1 (A0), mux2i_1 (S), inv_1
     - a tree of three loads, then a select input, which has both senses
   * - adder
     - fa_1 (A to COUT), fa_1 (CIN to SUM), nand2_1
     - a carry line into a sum input, which has both senses, eight combinations of side states
   * - slow_a2bb2o_2
     - a2bb2o_2 (A1_N), inv_1, o311ai_1 (A1)
     - an input at 0.6 of the last transition index, a tree of four loads
   * - slow_heavy_inv_1
     - inv_1, inv_1, mux2i_1 (A1)
     - an input at 0.6 of the last transition index into inv_1, whose receiver drives 0.75 of
       inv_1's max_capacitance
   * - resistive_buf_8
     - buf_8, nand2_1 (A), inv_1
     - after every stage 10 fF at the driver pin, 3 kohm to 0.5 fF and 3 kohm to 40 fF at the
       receiver, the output port at the far end of the last net with no load of its own
   * - resistive_inv_1
     - inv_1, inv_1, inv_1
     - after every stage 2 fF at the driver pin and four segments of 1 kohm to 1, 1, 1 and 40 fF,
       the output port at the far end of the last net with no load of its own
   * - receivers_nand2_1
     - nand2_1 (A), nand2_1 (A), nand2_1 (A)
     - one inv_1 input on the last net, the path ending on it with no capacitor at the port
   * - receivers_fanout_nand2_1
     - nand2_1 (A), nand2_1 (A), nand2_1 (A)
     - one more inv_1 input on each of the first two nets and two on the last, the path ending on
       them with no capacitor at the port
   * - receivers_four_inv_1
     - inv_1, inv_1, inv_1
     - four inv_1 inputs on every net, each inv_1 driving 0.1 fF, under a 20 ps input, the path
       ending on the last four with no capacitor at the port
   * - receivers_six_inv_1
     - inv_1, inv_1, inv_1
     - six inv_1 inputs on every net, each inv_1 driving the idle 1 fF, under a 50 ps input, the
       path ending on the last six with no capacitor at the port

Together they hold every cell of the library as a stage, nets from nearly lumped to strongly
shielded, fanouts of one to six, receivers near their max_capacitance, inputs near the slow
end of the transition axis (R22), paths whose every stage sees the long tail of a resistive
net (R23), and paths that end on cell inputs alone. The nets of the four cases that end on cell
inputs hold 10 aF of wire each, because OpenSTA's ``dmp_ceff_two_pole`` finds no path through a
net with no capacitance. Every net is a tree, so no mesh stands in a path (R21), and
``tests/paths.rs`` checks each of these and that the committed files of tt_025C_1v20 are what the
generator writes from the committed library.

Timing
------

- ngspice runs each case as one worker circuit, in the worker pool (``decks/path.sp``). Every
  combination of the stages' side states is run for both input edges, and the latest total from
  the input port's 50% crossing to the output port's is the reference, because our tables hold the
  worst state of each arc. Each pin is read at its last crossing, which must go in the direction
  the logic gives it.
- ``tcl/paths.tcl`` reads the files into OpenSTA and reports, for ``dmp_ceff_elmore`` (the default),
  ``dmp_ceff_two_pole`` and ``arnoldi``, the worst path from each input edge of ``in`` to ``out``,
  and then ``report_check_types -max_slew -max_capacitance -violators``. It reads the SPEF again
  after each change of calculator, as the net cases do. ``src/paths/opensta.rs`` reads every pin
  of the report in the unit that ``report_units`` prints.
- Our engine times each stage in ngspice's worst side states as a net case of the nets part: the
  stage's current source into its net, the next stage's input and the off-path receivers, at the
  transition that our engine gave the stage's input. The path is the sum of the stages.

``uptic paths`` prints all three, with the error of every stage and its sign, and writes
``reports/paths.md``. ``uptic bench paths --corner CORNER`` is the bench of the spec row, with
signoff's models and netlists; it runs no engine of ours. ``uptic paths files`` counts OpenSTA's
warnings and violations for the spec row ``files``.

Driver waveform
---------------

Every table of the library is made with one input shape, the driver waveform, and every reference
that feeds a table's input drives the same shape: the input ports of the path cases, the direct
and playback runs of the net cases, the current source's own runs, the disable bench and signoff's
arcs check. A straight ramp into the tables could not serve at 1.2 V, where a receiver's delay
depends on the tail of its input below 20% and above 80% of the swing and a stage behind a
resistive net read up to 17% early (design review R23).

- The shape is fixed by a rule, before any path runs and not tuned on them. ``uptic waveform``
  runs an inv_1 chain at tt_025C_1v20 in which every stage drives four inv_1 inputs and reads the
  third stage's output at 1%, 5%, 10%, 20% to 80% in steps of 10%, 90%, 95% and 99% of its swing.
  Each edge's times are counted from its 20% crossing in units of its own 20% to 80% time, the
  rising and falling edges are averaged at each share, because signoff takes one shape for both,
  and the 1% and 99% points become the edge's start and end.
- ``decks/driver_waveform.toml`` holds the result, 13 points from (0, 0) to (2.72769, 1), where a
  straight ramp would end at 1.667. An edge of transition S reaches each share at its time times
  S, so its 20% and 80% points lie S apart, and the same shape serves both edges, counted from the
  starting rail.
- The Liberty holds it as ``normalized_driver_waveform`` ``uptic_fo4_inv_1``, with times at the
  first and last transitions of the corner's axis, and every cell names it in
  ``driver_waveform_rise`` and ``driver_waveform_fall``. OpenSTA reads it without a warning.
- ``signoff/uptic.toml`` gives the same points as ``[models] waveform``. Signoff's arcs deck for
  ebufn_2 at tt_025C_1v20 put our 20% and 80% points one slew index apart, 3.2327 ns at that
  index, and every corner of its edge matches ours (R23b, ``tests/waveform.rs``). One shape serves
  every corner, because signoff takes one.
- The trip scaling and the 20% configuration uptic_t20 are not on main. When they land they take
  the shape's own 20% and 50% times and the same ``[models] waveform`` (R23c, R23e).

Results
-------

``uptic paths --corner tt_025C_1v80 --corner tt_025C_1v20 --workers 6`` gave the figures below and
the whole of ``reports/paths.md``, on the libraries written by ``uptic characterize --corner
tt_025C_1v80 --corner tt_025C_1v20``, whose input capacitances are each input's charge to the
slew threshold where its edge ends (``doc/characterisation.rst``, Method). Errors are signed
against ngspice's worst total, over both input edges of every case. ``signoff run
signoff/uptic.toml`` on the same libraries gave the row's figures of 4.652% at tt_025C_1v80 and
7.025% at tt_025C_1v20.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - largest error at the path end
     - tt_025C_1v80
     - tt_025C_1v20
     - case
   * - dmp_ceff_elmore (gated, at most 10%)
     - +4.7%
     - -7.0%
     - receivers_nand2_1 rise, receivers_four_inv_1 rise
   * - dmp_ceff_two_pole
     - -11.2%
     - -8.4%
     - resistive_inv_1 rise, shielded_buf_8 fall
   * - arnoldi
     - +53.7%
     - +36.8%
     - ebufn_light rise at both
   * - our engine
     - -5.4%
     - -8.4%
     - receivers_four_inv_1 rise at both

OpenSTA reads every case of both corners with no warning and finds no slew or capacitance
violation. ``dmp_ceff_elmore`` times the four cases that end on cell inputs from -7.0% to +4.7%
at both corners. ``arnoldi`` misses on ebufn_light, where the net is almost all Z's own
capacitance. Our engine does not time slow_heavy_inv_1's rising input, resistive_buf_8's falling
input or either input of resistive_inv_1 at tt_025C_1v80, which ``signoff/pending`` lists as
``paths:engine-negative-delay``. The engine and the other calculators gate nothing.

Stage errors
------------

The stage errors of ``dmp_ceff_elmore``, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - stage error, mean (least, greatest)
     - stage 1
     - stage 2
     - stage 3
   * - tt_025C_1v80
     - +1.4% (-4.7%, +6.5%)
     - +1.0% (-7.4%, +8.4%)
     - +1.7% (-6.1%, +16.9%)
   * - tt_025C_1v20
     - +0.1% (-4.3%, +7.5%)
     - -1.0% (-16.4%, +17.1%)
     - +2.0% (-16.4%, +26.8%)

- Stages behind a resistive net read from -7.4% to +6.9% at both corners. resistive_buf_8's
  nand2_1, whose input has the net's long tail, reads -5.8% and -7.4% at tt_025C_1v20.
- The nand2_1 stages of the two nand2_1 cases that end on cell inputs read from -3.8% to +8.4%.
- A stage after one that drives real inputs can still read early at tt_025C_1v20, where OpenSTA
  takes its input transition from the driver's table into a capacitor. The inv_1 stages of
  receivers_four_inv_1 and receivers_six_inv_1 after the first read from -16.4% to +7.1% at
  tt_025C_1v20 and from -4.4% to +4.8% at tt_025C_1v80, and fo4_inv's last inv_1 reads -10.4% at
  tt_025C_1v20.
- A stage whose receiver is heavily loaded reads late (R22). slow_heavy_inv_1's second inv_1,
  which drives 0.75 of its max_capacitance, reads +17.1% at tt_025C_1v20 on a falling input.
- The largest stage errors stand on short stages. adder's nand2_1 reads +26.8% (+59.3 ps on
  221.5 ps) at tt_025C_1v20 and +16.9% at tt_025C_1v80 on a rising input.

Cost
----

Each corner's fourteen cases hold 27 combinations of side states, 54 ngspice runs with both input
edges, in fourteen worker circuits. In the run above they took 46,543 time points at tt_025C_1v80
and 75,424 at tt_025C_1v20, against about 7 million for a corner's library.
