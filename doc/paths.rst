Paths
=====

We time whole three-stage paths through RC nets two ways and compare them. OpenSTA reads our
Liberty, the path's gate-level netlist, a SPEF of its nets and an SDC with the input transition
and the output load. ngspice runs the kit's netlist of every instance with the same nets, the same
input ramp and the same load. The spec row ``paths`` gates the error of OpenSTA's default delay
calculator at the path end, at most 10% of ngspice's total, at tt_025C_1v80 and tt_025C_1v20.

Cases
-----

``uptic paths generate`` writes eight cases a corner into ``tests/cases/paths/CORNER/``, four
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

Together they hold every cell of the library as a stage, nets from nearly lumped to strongly
shielded, fanouts of one to four, receivers near their max_capacitance and inputs near the slow
end of the transition axis (R22). Every net is a tree, so no mesh stands in a path (R21), and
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

Results
-------

``uptic paths --corner tt_025C_1v80 --corner tt_025C_1v20 --workers 6`` gave the figures below and
the whole of ``reports/paths.md``. Errors are signed against ngspice's worst total, over both
input edges of every case. ``signoff sim signoff/uptic.toml paths --corner tt_025C_1v20`` gave
the row's figure of 7.802%, the same as the kit's models give here, and CI's 2-core run of commit
4f57613 gave 2.339% at tt_025C_1v80 and 7.802% at tt_025C_1v20 under ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - largest error at the path end
     - tt_025C_1v80
     - tt_025C_1v20
     - case
   * - dmp_ceff_elmore (gated, at most 10%)
     - -2.3%
     - -7.8%
     - fo4_inv fall, shielded_buf_8 fall
   * - dmp_ceff_two_pole
     - -7.4%
     - -12.8%
     - shielded_buf_8 rise, shielded_buf_8 fall
   * - arnoldi
     - +53.5%
     - +27.3%
     - ebufn_light rise at both
   * - our engine
     - -5.5%
     - -15.0%
     - fo4_inv rise, shielded_buf_8 fall

OpenSTA reads every case of both corners with no warning and finds no slew or capacitance
violation. ``arnoldi`` misses on ebufn_light, where the net is almost all Z's own capacitance. Our
engine does not time slow_heavy_inv_1's rising input at tt_025C_1v80, which ``signoff/pending``
lists as ``paths:engine-negative-delay``. The engine and the other calculators gate nothing.

Stage errors and the input shape
--------------------------------

The stage errors of ``dmp_ceff_elmore`` have a sign that follows the stage's place on the path.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - stage error, mean (least, greatest)
     - stage 1
     - stage 2
     - stage 3
   * - tt_025C_1v80
     - +2.8% (-3.3%, +18.0%)
     - +0.8% (-3.7%, +8.6%)
     - +0.5% (-11.4%, +44.6%)
   * - tt_025C_1v20
     - +1.8% (-2.0%, +7.3%)
     - -2.8% (-16.8%, +4.1%)
     - -5.6% (-16.3%, +7.9%)

- A first stage sees the port's straight ramp, the input its table was made with, and reads late
  where its receiver is heavily loaded. slow_heavy_inv_1's first inv_1, whose receiver drives 0.75
  of its max_capacitance, reads +18.0% (+8.9 ps) at tt_025C_1v80 on its rising input and +3.0% at
  tt_025C_1v20. This is R22, a receiver that draws part of its charge after its input has settled.
- A later stage sees the real output of the stage before, with its slow tail, and at 1.2 V reads
  early. fo4_inv's third inv_1 reads -14.2% and -11.9%, near the -14.5% of the architecture's
  single stage, and shielded_buf_8's nand2_1 and inv_1 behind the long line read -16.8% and
  -16.3%. This is R23.
- The two effects offset along a path, so the largest path error at tt_025C_1v20 is -7.8% where
  single stages reach -16.8%.
- mux_select's rising input at tt_025C_1v80 ends falling in ngspice's worst run and rising in
  OpenSTA's path. Its stages are compared with ngspice's latest run that ends rising, and its
  inv_1 after the select stage then reads +44.6% (+25.5 ps on 57.1 ps).

The paths row holds at tt_025C_1v20 with ramp-driven tables, so we did not run the study of one
normalized driver waveform that the architecture names for a miss (R23a to R23e). The tables stay
ramp-driven, as the kit's are, and nothing of the study was built.

Cost
----

Each corner's eight cases hold 21 combinations of side states, 42 ngspice runs with both input
edges, in eight worker circuits. They took 25,055 time points at tt_025C_1v80 and 28,668 at
tt_025C_1v20, against about 6.3 million for a corner's library. ``uptic paths`` for both corners
took 96 s of wall time with six workers from an empty cache, our engine's current tables
included, and ``signoff sim`` of the row at tt_025C_1v20 took 8.6 s. In CI's 2-core run of commit
4f57613 the bench took 11.9 s at tt_025C_1v80 and 8.9 s at tt_025C_1v20, and the whole
``.ci/run`` 26 min 31 s.
