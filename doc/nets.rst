Nets and effective capacitance
==============================

We time a driver cell of our library into an RC net read from a SPEF file, and give the delay
and transition at every receiver pin. This note gives the method the shielding study chose, the
checks of the spec row ``ceff``, and the study itself. The numbers come from the runs named with
each table.

The method
----------

A net case is a TOML file and a SPEF file of one net in ``tests/cases/nets/CORNER/``: the driver
cell with its switching input and the levels of its other inputs, the receivers with the levels
of theirs, and the input transition. ``uptic nets generate --seed 1`` writes them.

For each case and input edge:

- The receivers load the net by their own charge. Characterisation writes beside each Liberty
  (``uptic__CORNER.receivers.toml``), for every input, edge and point of the transition axis,
  the charge to the delay threshold over the threshold's voltage and the charge delivered by
  each tenth of the swing, from the runs that give the pin capacitances, in the state of the
  largest charge to the threshold. The reduced net carries each receiver as a capacitor of its
  charge to the threshold, and the solve of the whole net as a capacitor that follows its
  charge from one tenth of the swing to the next. Both take the figures at the transition the
  model gives the receiver's pin, in rounds that start at the case's input transition and end
  when no pin's transition moves by more than 1% (10 rounds at most).
- The loaded net is reduced as its driver sees it. Every node within two resistors of the driver
  pin stays as it stands, and behind each node at that depth the part of the net it leads to
  becomes its pi model of O'Brien and Savarino, from the first three moments of its
  driving-point admittance, found by solves on its conductance and capacitance matrices. A net
  whose Elmore delay is below 0.01 ps is one capacitor. A loop behind the kept nodes gives the
  pi of the whole net. The architecture's pi of the whole net could not serve (see below).
- The driver is a current source tabulated from its own runs: its output held at 41 levels from
  -0.5 VDD to 1.5 VDD while its input moves along the driver waveform, the holding source's
  current sampled against time, and a constant output capacitance fitted so that the source into
  a lumped load gives the library's delay table at the case's input transition.
- A three-state output's load index holds its own pin capacitance, as OpenSTA reads it (design
  review R1). The net that the lookups and the current source take therefore holds the pin of
  the output edge on its driver node, and the fitted output capacitance is what lies beyond the
  pin. It may be less than zero, down to less the pin, where the pin holds more than the held
  runs miss (R62, R65).
- Ceff is found by charge. The source drives the reduced net, and Ceff at the delay threshold
  holds the charge the source has delivered by the time the driver pin reaches that threshold.
  With one source for both, no loop is needed. The driver pin's delay and transition are the
  library's at Ceff. A lookup outside a table's index is an error, never an extrapolation.
- Every pin's waveform is the source's solve of the whole net by the trapezoidal rule on steps
  of at most a fiftieth of a straight ramp of the input's transition, and its crossings are
  interpolated between steps.

The direct reference is one worker circuit per case: the driver's kit netlist into the whole net
and the receivers' kit netlists, and two more copies of the driver from the same input, one into
the reduced net and one into a single capacitor of Ceff. Both copies take the reduced net and
Ceff less the driver's own pin, because the transistor netlist holds that pin already, so the pin
counts once in every circuit (R59). The run of the whole net depends on nothing of our model, so
it stays in the cache when the model changes.

The spec row ceff
-----------------

The figure is the worst of three ratios over every case and edge, each error over 5% or 2 ps of
its own reference (design review S2):

- the load-pin delay of our method against the direct run,
- the driver pin's delay into the reduced net against the whole net,
- the driver pin's delay into Ceff against the reduced net.

``uptic bench nets`` computes it at signoff's corner with signoff's header and cell netlists, and
the planted faults ``pi_swap``, ``ceff_total``, ``pin_twice`` and ``reference_ramp`` must fail it.

The direct run loads each receiver's output with 1 fF, the idle load of the characterisation
runs that gave its charge. A receiver draws its Miller charge as its output moves, so its charge
holds for a lightly loaded receiver. With bare outputs the direct run of line12_mux2i_1 at
tt_025C_1v80 came 6.6% later than our model. A heavily loaded receiver is the paths issue's
case (design review R22).

Net cases
---------

``uptic nets generate --seed 1`` writes 17 cases a corner, for tt_025C_1v80 and tt_025C_1v20:
a single node, lines of 1 to 20 segments, lines with two or three receivers along them, trees of
two to four branches, and a mesh of two paths, with buf_8, o311ai_1, mux2i_1 and ebufn_2 (TE_B
low) as drivers and inv_1, nand2_1 (B high) and buf_8 inputs as receivers. ebufn_2 drives a
single node, a short line of two segments and a line of ten with an inv_1 halfway and a buf_8 at
its end, at a shielding ratio of 6. Each net's resistance is scaled to its case's
shielding ratio R_pi C_far / (R_drv C_total), from 0 to 9, where R_drv is the driver's delay
slope over its whole load index at the case's input transition. Its wire capacitance is 5% of
buf_8's max_capacitance or 30% of the weak drivers', made smaller where the load pins' slew,
estimated as the driver's transition into the whole net plus ln 4 times the slowest Elmore
delay, would pass half of the receivers' transition axis. The generator runs the model on every
case it writes and names any case that leaves an index. None does.

The shielding study
-------------------

Before the driver model was fixed, we swept the shielding ratio from 0.02 to 15 in 14 steps for
buf_8 (A to X) and o311ai_1 (A1 to Y, A2 and A3 low, B1 and C1 high) at tt_025C_1v20, on lines of
1 and 10 segments into one inv_1 (design review R12), and timed the inv_1 pin by four models
against the direct run:

- one Ceff, a saturated ramp behind a resistance fitted at Ceff to the library's delay,
  transition and slope of delay with load, with Ceff by charge to the delay threshold (30 rounds
  at most, to 0.1%),
- two Ceff, the same with a second Ceff and source for the tail, matched by charge between the
  delay and the upper slew threshold,
- the current source above,
- OpenSTA's ``dmp_ceff_two_pole`` on the same net from our Liberty and a SPEF.

.. list-table:: Worst ratio over the sweep's 112 edges, from ``uptic nets study --corner tt_025C_1v20 --workers 2``
   :header-rows: 1

   * - model
     - load-pin delay
     - load-pin transition
     - edges it could not time
   * - one Ceff
     - 4.10
     - 18.13
     - 2
   * - two Ceff
     - 2.72
     - 5.72
     - 20
   * - current source
     - 0.63
     - 2.85
     - 0
   * - dmp_ceff_two_pole
     - 11.70
     - 19.70
     - 0

Neither Ceff model held 5% or 2 ps on the delay, so we built the fallback, and it holds across
the sweep. The two-Ceff model could not time 20 edges because its tail Ceff left the load index.
The transition at the load pin is reported, not gated: the current source misses it by up to
2.85 times 5% or 2 ps. The delay columns of every edge are in the last section, as the study
command wrote them (``build/nets/study/CORNER/study.rst``, beside ``study.md`` with the
transition and driver pin columns).

Findings on the way
-------------------

- The pi of the whole net misses the driver pin's delay into the net where the first segments
  of a line shield it themselves. A linear driver of 2 to 20 kohm behind a 50 ps ramp into the
  net of line12_mux2i_1 at tt_025C_1v80 gave 14% to 53% against the net, and the row's second
  ratio reached 7.66 on the first cases. Keeping the first segment gave 1.23, keeping two gives
  0.56 (design review R50).
- Ceff taken where the source brings Ceff itself to the threshold missed the delay into the
  reduced net by 6.7% (tree2x3_buf_8, 1.2 V). Taken where the source brings the reduced net to
  the threshold, it holds 2.5% (R51).
- A receiver's charge to the threshold at the fastest transition read load pins up to 12% early
  at 1.8 V. The charge grows with the input's transition (inv_1 at 1.8 V, rising: 1.55 fF at
  2.8 ps, 2.29 fF at 1.5 ns), and a linear capacitor of the right charge still comes 8.7% early,
  because a receiver draws most of its charge near its threshold. The charge curve at every
  point of the transition axis and the direct run's receiver load bring the worst load pin to
  0.90 (R52).
- The closed form of a ramp through a resistance overflowed for a ramp far longer than its time
  constant and gave NaN, which sent the resistance fit to a false root (R53).
- The playback copies of a three-state driver drove Z's pin twice, once in the netlist and once
  as a capacitor on the reduced net. On tapped10_ebufn_2 the reduced net against the net read
  7.76 at 1.8 V and 8.54 at 1.2 V (R59). With the pin taken off the playback nets, that case
  still read 1.11 on its load pin at 1.2 V, because ebufn_2's output capacitance had stopped at
  the fit's floor of zero and the source was 25.8% slow at the lightest index point (R65).

Results
-------

.. list-table:: Worst ratio of each figure over every case and edge, from ``uptic nets --corner tt_025C_1v80 --corner tt_025C_1v20 --workers 6``
   :header-rows: 1

   * - corner
     - load pin
     - reduced net against net
     - Ceff against reduced net
   * - tt_025C_1v80
     - 0.90 (single_mux2i_1, rise)
     - 0.48 (tree3x2_o311ai_1, fall)
     - 0.50 (tapped10_ebufn_2, fall)
   * - tt_025C_1v20
     - 0.58 (single_mux2i_1, rise)
     - 0.35 (tapped10_ebufn_2, rise)
     - 0.45 (tapped10_ebufn_2, fall)

.. list-table:: Largest load-pin delay error over every case and edge, same run
   :header-rows: 1

   * - corner
     - ours
     - dmp_ceff_elmore
     - dmp_ceff_two_pole
     - arnoldi
   * - tt_025C_1v80
     - 4.5%
     - 51.7%
     - 57.9%
     - 17.6%
   * - tt_025C_1v20
     - 2.9%
     - 50.4%
     - 436.6%
     - 28.0%

OpenSTA's columns use our Liberty's pin capacitances for the receivers, each input's charge to
the slew threshold where its edge ends at the middle of the transition axis. Its largest errors
stand on the lines with receivers along them. On tapped8_o311ai_1 ``dmp_ceff_two_pole`` gives the
first receiver a delay more than five times the direct run's at 1.2 V, and on tapped10_ebufn_2
``dmp_ceff_elmore`` reads the first receiver 37% to 52% late, which we have not studied (R66).
``prima`` is not run, because it
needs CCS data and falls back to ``dmp_ceff_elmore`` without a message. OpenSTA's pi and Arnoldi
reductions drop the resistor that closes a loop, so the mesh case is timed by them as a tree, and
``reports/nets.md`` says so under its table.

Cost
----

CI's run of commit 30c7d44 on two cores (``.ci/run`` in a clean clone, 29 min 37 s in all) spent
about 4.6 min more than the run of commit bbb8675 on the nets, and 2.5 min more on the receivers'
charge runs:

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - spec row ceff's bench at both corners and the faults pi_swap and ceff_total (signoff 408 s
       against 155 s, with the files row's SPEF check)
     - 253 s
   * - the tests of the current source, the nets and OpenSTA
     - 23 s
   * - the charge runs of the receivers' curves, both corners (17% of the libraries' 894 s)
     - about 150 s

Limits
------

- The model holds for receivers whose outputs are lightly loaded, as above.
- The solve of the whole net is numerical: the current source makes it nonlinear, so the exact
  modal response serves the Thevenin models of the study and the unit tests only. Its steps are
  a fiftieth of a straight ramp of the input's transition at most, and halving them moved a test line's crossing by 0.004 ps.
- The tt_025C_1v00 corner has no net cases yet. It joins with its library.

The study table
---------------

.. csv-table:: Load-pin delay against the direct run, error and its ratio to 5% or 2 ps, made by ``uptic nets study --corner tt_025C_1v20 --workers 2``
   :header: "case", "shielding", "input", "direct (ps)", "one Ceff", "two Ceff", "current source", "dmp_ceff_two_pole"

   "sweep_buf_8_line1_00", "0.020", "rise", "369.53", "-0.2% 0.04", "-0.2% 0.04", "-0.8% 0.16", "+0.1% 0.01"
   "sweep_buf_8_line1_00", "0.020", "fall", "411.67", "-1.3% 0.27", "-1.4% 0.27", "-2.0% 0.40", "-1.3% 0.26"
   "sweep_buf_8_line1_01", "0.033", "rise", "370.40", "-0.2% 0.04", "-0.2% 0.04", "-0.8% 0.16", "+0.1% 0.01"
   "sweep_buf_8_line1_01", "0.033", "fall", "412.63", "-1.3% 0.26", "-1.3% 0.26", "-2.0% 0.41", "-1.3% 0.25"
   "sweep_buf_8_line1_02", "0.055", "rise", "371.85", "-0.2% 0.04", "-0.2% 0.05", "-0.8% 0.17", "+0.1% 0.02"
   "sweep_buf_8_line1_02", "0.055", "fall", "414.22", "-1.2% 0.24", "-1.3% 0.26", "-2.1% 0.42", "-1.2% 0.24"
   "sweep_buf_8_line1_03", "0.092", "rise", "374.29", "-0.2% 0.04", "-0.2% 0.05", "-0.8% 0.17", "+0.1% 0.03"
   "sweep_buf_8_line1_03", "0.092", "fall", "416.83", "-1.0% 0.20", "-1.2% 0.24", "-2.2% 0.43", "-1.1% 0.23"
   "sweep_buf_8_line1_04", "0.153", "rise", "378.37", "-0.2% 0.05", "-0.3% 0.06", "-0.8% 0.17", "+0.2% 0.03"
   "sweep_buf_8_line1_04", "0.153", "fall", "421.12", "-0.7% 0.14", "-1.1% 0.22", "-2.2% 0.45", "-1.0% 0.20"
   "sweep_buf_8_line1_05", "0.255", "rise", "385.22", "-0.2% 0.04", "-0.3% 0.07", "-0.8% 0.17", "+0.2% 0.05"
   "sweep_buf_8_line1_05", "0.255", "fall", "428.07", "-0.2% 0.03", "-1.0% 0.19", "-2.4% 0.47", "-0.6% 0.13"
   "sweep_buf_8_line1_06", "0.425", "rise", "396.76", "+0.1% 0.01", "-0.3% 0.06", "-0.8% 0.17", "+0.2% 0.05"
   "sweep_buf_8_line1_06", "0.425", "fall", "439.12", "+0.7% 0.13", "-0.5% 0.10", "-2.5% 0.50", "+0.2% 0.04"
   "sweep_buf_8_line1_07", "0.707", "rise", "416.02", "+0.9% 0.17", "+0.1% 0.01", "-0.8% 0.17", "+0.4% 0.09"
   "sweep_buf_8_line1_07", "0.707", "fall", "456.66", "+1.9% 0.38", "+0.7% 0.14", "-2.5% 0.50", "+2.1% 0.42"
   "sweep_buf_8_line1_08", "1.176", "rise", "447.39", "+2.5% 0.50", "+1.2% 0.24", "-0.8% 0.17", "+1.6% 0.32"
   "sweep_buf_8_line1_08", "1.176", "fall", "486.57", "+3.3% 0.66", "+2.3% 0.47", "-2.2% 0.45", "+5.5% 1.10"
   "sweep_buf_8_line1_09", "1.956", "rise", "497.90", "+4.8% 0.97", "+3.4% 0.68", "-0.9% 0.17", "+5.3% 1.06"
   "sweep_buf_8_line1_09", "1.956", "fall", "540.20", "+4.0% 0.81", "+3.4% 0.67", "-1.7% 0.35", "+10.1% 2.02"
   "sweep_buf_8_line1_10", "3.255", "rise", "583.92", "+6.8% 1.35", "+5.6% 1.12", "-0.8% 0.17", "+11.8% 2.36"
   "sweep_buf_8_line1_10", "3.255", "fall", "633.76", "+4.0% 0.80", "+3.6% 0.71", "-1.2% 0.24", "+15.8% 3.15"
   "sweep_buf_8_line1_11", "5.417", "rise", "735.69", "+7.0% 1.40", "+6.3% 1.26", "-0.6% 0.13", "+19.5% 3.90"
   "sweep_buf_8_line1_11", "5.417", "fall", "792.76", "+3.9% 0.77", "+3.3% 0.65", "-0.8% 0.17", "+21.9% 4.39"
   "sweep_buf_8_line1_12", "9.014", "rise", "997.92", "+5.9% 1.18", "+5.5% 1.11", "-0.4% 0.07", "+26.7% 5.33"
   "sweep_buf_8_line1_12", "9.014", "fall", "1058.89", "+3.3% 0.67", "+2.7% 0.53", "-0.6% 0.11", "+28.0% 5.60"
   "sweep_buf_8_line1_13", "15.000", "rise", "1345.07", "+4.4% 0.87", "+4.2% 0.84", "-0.2% 0.04", "+32.2% 6.44"
   "sweep_buf_8_line1_13", "15.000", "fall", "1413.00", "+2.6% 0.53", "+2.5% 0.50", "-0.4% 0.08", "+32.7% 6.55"
   "sweep_buf_8_line10_00", "0.020", "rise", "369.54", "-0.2% 0.04", "-0.2% 0.04", "-0.8% 0.17", "+0.1% 0.01"
   "sweep_buf_8_line10_00", "0.020", "fall", "411.78", "-1.3% 0.26", "-1.3% 0.27", "-2.0% 0.41", "-1.3% 0.25"
   "sweep_buf_8_line10_01", "0.033", "rise", "370.41", "-0.2% 0.04", "-0.2% 0.04", "-0.8% 0.17", "+0.1% 0.02"
   "sweep_buf_8_line10_01", "0.033", "fall", "412.81", "-1.2% 0.24", "-1.3% 0.26", "-2.1% 0.42", "-1.2% 0.25"
   "sweep_buf_8_line10_02", "0.055", "rise", "371.88", "-0.2% 0.04", "-0.2% 0.05", "-0.8% 0.17", "+0.1% 0.03"
   "sweep_buf_8_line10_02", "0.055", "fall", "414.51", "-1.0% 0.20", "-1.2% 0.24", "-2.2% 0.43", "-1.2% 0.23"
   "sweep_buf_8_line10_03", "0.092", "rise", "374.33", "-0.2% 0.05", "-0.3% 0.06", "-0.9% 0.17", "+0.2% 0.04"
   "sweep_buf_8_line10_03", "0.092", "fall", "417.33", "-0.8% 0.15", "-1.1% 0.23", "-2.3% 0.46", "-1.1% 0.21"
   "sweep_buf_8_line10_04", "0.153", "rise", "378.46", "-0.2% 0.05", "-0.4% 0.08", "-0.9% 0.18", "+0.2% 0.05"
   "sweep_buf_8_line10_04", "0.153", "fall", "421.99", "-0.3% 0.06", "-1.1% 0.21", "-2.5% 0.49", "-0.9% 0.18"
   "sweep_buf_8_line10_05", "0.255", "rise", "385.45", "-0.1% 0.03", "-0.5% 0.10", "-0.9% 0.18", "+0.2% 0.04"
   "sweep_buf_8_line10_05", "0.255", "fall", "429.63", "+0.5% 0.11", "-0.9% 0.17", "-2.7% 0.54", "-0.6% 0.11"
   "sweep_buf_8_line10_06", "0.425", "rise", "397.28", "+0.5% 0.10", "-0.4% 0.09", "-0.9% 0.19", "+0.1% 0.01"
   "sweep_buf_8_line10_06", "0.425", "fall", "442.19", "+4.7% 0.93", "+0.7% 0.13", "-2.9% 0.59", "-0.3% 0.06"
   "sweep_buf_8_line10_07", "0.707", "rise", "417.31", "+2.7% 0.53", "+0.3% 0.06", "-1.0% 0.19", "-0.5% 0.09"
   "sweep_buf_8_line10_07", "0.707", "fall", "463.58", "+8.3% 1.66", "+1.7% 0.34", "-3.0% 0.61", "-0.7% 0.13"
   "sweep_buf_8_line10_08", "1.176", "rise", "451.46", "+7.3% 1.45", "+2.3% 0.46", "-1.0% 0.20", "-1.7% 0.34"
   "sweep_buf_8_line10_08", "1.176", "fall", "502.57", "+10.3% 2.07", "+2.6% 0.53", "-2.7% 0.53", "-1.7% 0.34"
   "sweep_buf_8_line10_09", "1.956", "rise", "511.76", "fails", "fails", "-1.0% 0.20", "-5.2% 1.05"
   "sweep_buf_8_line10_09", "1.956", "fall", "573.94", "fails", "fails", "-2.0% 0.40", "-1.9% 0.38"
   "sweep_buf_8_line10_10", "3.255", "rise", "624.74", "+15.5% 3.09", "+7.1% 1.41", "-0.8% 0.16", "-6.7% 1.34"
   "sweep_buf_8_line10_10", "3.255", "fall", "699.64", "+6.3% 1.26", "+5.8% 1.16", "-1.3% 0.26", "-1.5% 0.29"
   "sweep_buf_8_line10_11", "5.417", "rise", "830.23", "+14.7% 2.95", "+7.6% 1.52", "-0.6% 0.11", "-4.8% 0.96"
   "sweep_buf_8_line10_11", "5.417", "fall", "913.97", "+4.6% 0.93", "+6.6% 1.33", "-0.8% 0.16", "-0.8% 0.17"
   "sweep_buf_8_line10_12", "9.014", "rise", "1186.10", "+8.6% 1.72", "+7.2% 1.44", "-0.3% 0.06", "-2.9% 0.58"
   "sweep_buf_8_line10_12", "9.014", "fall", "1274.19", "+3.3% 0.67", "+4.2% 0.83", "-0.4% 0.08", "-0.2% 0.05"
   "sweep_buf_8_line10_13", "15.000", "rise", "1408.89", "+6.8% 1.36", "+6.6% 1.32", "-0.2% 0.04", "-1.4% 0.29"
   "sweep_buf_8_line10_13", "15.000", "fall", "1508.36", "+5.1% 1.01", "+2.0% 0.41", "-0.2% 0.04", "+0.4% 0.07"
   "sweep_o311ai_1_line1_00", "0.020", "rise", "424.81", "-0.1% 0.02", "-0.1% 0.03", "-2.1% 0.42", "+1.8% 0.36"
   "sweep_o311ai_1_line1_00", "0.020", "fall", "1782.66", "-0.2% 0.05", "-0.2% 0.05", "-1.3% 0.26", "+0.9% 0.18"
   "sweep_o311ai_1_line1_01", "0.033", "rise", "429.79", "-0.1% 0.01", "-0.2% 0.04", "-2.0% 0.41", "+1.9% 0.38"
   "sweep_o311ai_1_line1_01", "0.033", "fall", "1787.57", "-0.2% 0.04", "-0.2% 0.04", "-1.3% 0.25", "+0.9% 0.19"
   "sweep_o311ai_1_line1_02", "0.055", "rise", "438.06", "+0.1% 0.01", "-0.3% 0.06", "-1.9% 0.37", "+2.1% 0.42"
   "sweep_o311ai_1_line1_02", "0.055", "fall", "1795.78", "-0.2% 0.03", "-0.2% 0.04", "-1.2% 0.24", "+1.0% 0.20"
   "sweep_o311ai_1_line1_03", "0.092", "rise", "451.80", "+0.6% 0.13", "-0.2% 0.04", "-1.6% 0.32", "+2.5% 0.51"
   "sweep_o311ai_1_line1_03", "0.092", "fall", "1809.54", "-0.1% 0.02", "-0.1% 0.03", "-1.1% 0.23", "+1.2% 0.23"
   "sweep_o311ai_1_line1_04", "0.153", "rise", "474.45", "+2.3% 0.46", "fails", "-1.2% 0.23", "+3.3% 0.65"
   "sweep_o311ai_1_line1_04", "0.153", "fall", "1832.54", "+0.0% 0.01", "fails", "-1.0% 0.20", "+1.3% 0.26"
   "sweep_o311ai_1_line1_05", "0.255", "rise", "512.20", "+5.3% 1.06", "fails", "-0.7% 0.14", "+5.5% 1.11"
   "sweep_o311ai_1_line1_05", "0.255", "fall", "1870.86", "+0.3% 0.07", "fails", "-0.7% 0.15", "+1.6% 0.32"
   "sweep_o311ai_1_line1_06", "0.425", "rise", "577.77", "+8.7% 1.74", "+5.6% 1.12", "-0.4% 0.09", "+10.7% 2.13"
   "sweep_o311ai_1_line1_06", "0.425", "fall", "1934.62", "+1.2% 0.23", "+0.2% 0.04", "-0.3% 0.07", "+2.1% 0.42"
   "sweep_o311ai_1_line1_07", "0.707", "rise", "668.35", "+10.6% 2.13", "fails", "-0.4% 0.08", "+18.4% 3.68"
   "sweep_o311ai_1_line1_07", "0.707", "fall", "1963.21", "+3.3% 0.67", "fails", "+0.3% 0.07", "+3.0% 0.61"
   "sweep_o311ai_1_line1_08", "1.176", "rise", "774.52", "+10.5% 2.09", "fails", "-0.3% 0.06", "+26.5% 5.31"
   "sweep_o311ai_1_line1_08", "1.176", "fall", "1921.58", "+7.4% 1.49", "fails", "+1.4% 0.29", "+5.6% 1.12"
   "sweep_o311ai_1_line1_09", "1.956", "rise", "915.38", "+9.1% 1.82", "+7.8% 1.56", "-0.1% 0.03", "+34.1% 6.82"
   "sweep_o311ai_1_line1_09", "1.956", "fall", "1890.51", "+12.8% 2.56", "+7.2% 1.44", "+2.4% 0.49", "+10.8% 2.16"
   "sweep_o311ai_1_line1_10", "3.255", "rise", "1088.97", "+7.2% 1.43", "+6.5% 1.30", "+0.0% 0.00", "+40.8% 8.16"
   "sweep_o311ai_1_line1_10", "3.255", "fall", "1910.17", "+15.3% 3.07", "+10.3% 2.06", "+2.6% 0.52", "+18.2% 3.63"
   "sweep_o311ai_1_line1_11", "5.417", "rise", "1303.44", "+5.1% 1.02", "+4.8% 0.97", "+0.1% 0.02", "+47.0% 9.41"
   "sweep_o311ai_1_line1_11", "5.417", "fall", "2017.89", "+14.8% 2.96", "+12.1% 2.41", "+2.3% 0.45", "+25.7% 5.14"
   "sweep_o311ai_1_line1_12", "9.014", "rise", "1587.31", "+1.8% 0.36", "+1.9% 0.37", "+0.2% 0.04", "+53.0% 10.59"
   "sweep_o311ai_1_line1_12", "9.014", "fall", "2246.46", "+6.8% 1.37", "+8.1% 1.61", "+2.0% 0.39", "+32.7% 6.53"
   "sweep_o311ai_1_line1_13", "15.000", "rise", "1999.09", "+1.3% 0.25", "+1.3% 0.26", "+0.3% 0.06", "+58.5% 11.70"
   "sweep_o311ai_1_line1_13", "15.000", "fall", "2651.70", "+5.3% 1.07", "+5.2% 1.05", "+1.9% 0.37", "+38.8% 7.75"
   "sweep_o311ai_1_line10_00", "0.020", "rise", "424.99", "-0.1% 0.02", "-0.2% 0.04", "-2.1% 0.41", "+1.9% 0.38"
   "sweep_o311ai_1_line10_00", "0.020", "fall", "1782.75", "-0.2% 0.04", "-0.2% 0.04", "-1.3% 0.25", "+0.9% 0.18"
   "sweep_o311ai_1_line10_01", "0.033", "rise", "430.08", "-0.1% 0.02", "-0.3% 0.07", "-1.9% 0.39", "+2.0% 0.41"
   "sweep_o311ai_1_line10_01", "0.033", "fall", "1787.73", "-0.2% 0.04", "-0.2% 0.04", "-1.2% 0.24", "+1.0% 0.20"
   "sweep_o311ai_1_line10_02", "0.055", "rise", "438.56", "+0.2% 0.04", "-0.5% 0.10", "-1.7% 0.35", "+2.3% 0.46"
   "sweep_o311ai_1_line10_02", "0.055", "fall", "1796.08", "-0.1% 0.02", "-0.2% 0.03", "-1.2% 0.23", "+1.1% 0.22"
   "sweep_o311ai_1_line10_03", "0.092", "rise", "452.67", "+1.4% 0.29", "-0.3% 0.05", "-1.4% 0.28", "+2.4% 0.49"
   "sweep_o311ai_1_line10_03", "0.092", "fall", "1810.09", "-0.0% 0.00", "-0.1% 0.03", "-1.1% 0.21", "+1.3% 0.25"
   "sweep_o311ai_1_line10_04", "0.153", "rise", "476.25", "+5.5% 1.09", "fails", "-0.9% 0.18", "+2.5% 0.49"
   "sweep_o311ai_1_line10_04", "0.153", "fall", "1833.61", "+0.2% 0.03", "fails", "-0.9% 0.17", "+1.5% 0.30"
   "sweep_o311ai_1_line10_05", "0.255", "rise", "517.71", "+13.0% 2.60", "fails", "-0.4% 0.08", "+1.8% 0.35"
   "sweep_o311ai_1_line10_05", "0.255", "fall", "1872.94", "+0.7% 0.14", "fails", "-0.5% 0.11", "+1.9% 0.37"
   "sweep_o311ai_1_line10_06", "0.425", "rise", "597.70", "+19.9% 3.99", "fails", "-0.2% 0.04", "-1.4% 0.29"
   "sweep_o311ai_1_line10_06", "0.425", "fall", "1938.66", "+2.4% 0.48", "fails", "-0.0% 0.00", "+2.2% 0.44"
   "sweep_o311ai_1_line10_07", "0.707", "rise", "693.50", "+20.5% 4.10", "fails", "-0.1% 0.02", "-2.5% 0.50"
   "sweep_o311ai_1_line10_07", "0.707", "fall", "1901.88", "+7.5% 1.50", "fails", "+0.9% 0.18", "+2.9% 0.59"
   "sweep_o311ai_1_line10_08", "1.176", "rise", "825.79", "+12.3% 2.46", "+9.7% 1.94", "+0.0% 0.00", "-0.2% 0.03"
   "sweep_o311ai_1_line10_08", "1.176", "fall", "1852.77", "+15.2% 3.04", "+6.7% 1.34", "+2.2% 0.44", "+3.4% 0.67"
   "sweep_o311ai_1_line10_09", "1.956", "rise", "990.10", "+8.0% 1.60", "fails", "+0.2% 0.03", "+2.6% 0.52"
   "sweep_o311ai_1_line10_09", "1.956", "fall", "1836.53", "+19.4% 3.89", "fails", "+3.1% 0.63", "+2.1% 0.42"
   "sweep_o311ai_1_line10_10", "3.255", "rise", "1178.52", "+4.7% 0.94", "+5.1% 1.02", "+0.3% 0.05", "+5.3% 1.06"
   "sweep_o311ai_1_line10_10", "3.255", "fall", "1893.19", "+11.7% 2.35", "+11.5% 2.31", "+3.1% 0.61", "+0.3% 0.06"
   "sweep_o311ai_1_line10_11", "5.417", "rise", "1395.90", "+2.9% 0.59", "+3.2% 0.65", "+0.3% 0.06", "+8.0% 1.60"
   "sweep_o311ai_1_line10_11", "5.417", "fall", "2036.39", "+9.2% 1.84", "+13.6% 2.72", "+2.6% 0.51", "+1.7% 0.33"
   "sweep_o311ai_1_line10_12", "9.014", "rise", "1671.33", "+2.1% 0.41", "+1.9% 0.39", "+0.3% 0.06", "+10.7% 2.14"
   "sweep_o311ai_1_line10_12", "9.014", "fall", "2284.01", "+7.0% 1.39", "+7.2% 1.44", "+2.2% 0.44", "+3.4% 0.68"
   "sweep_o311ai_1_line10_13", "15.000", "rise", "2067.56", "+1.4% 0.29", "+1.4% 0.28", "+0.4% 0.08", "+13.4% 2.68"
   "sweep_o311ai_1_line10_13", "15.000", "fall", "2693.11", "+5.5% 1.09", "+5.5% 1.10", "+2.0% 0.39", "+4.9% 0.99"
