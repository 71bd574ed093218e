N-sweep study
=============

The N sweep is the study that holds the sizer's cancellation to ngspice. It
steps M3a and M4a one finger at a time over the prediction plus or minus six
fingers, reads the transconductor's common-mode IM2 current into the quad with
the single-bin DFT, and takes the optimum where the real part of that reading
over the reading without M3a crosses zero, interpolated between fingers. The
generated doc/n_sweep.rst gives every reading, plot and verdict, and the
Cancellation section of the sizer's note gives the model.

Forms
-----

.. list-table::
   :header-rows: 1

   * - Stage and form
     - Deck
     - Role
   * - tile, LO on
     - the transconductor of the record with its C_N and the quad, the LO at
       600 mV on the switch gates, tones at 2.404 and 2.410 GHz, IM2 at 6 MHz
     - binding
   * - summed drain, LO on
     - the stage of the paper's Figure 2, both auxiliary drains on one diode,
       no C_N, the same quad and tones
     - binding
   * - tile, LO at DC
     - the switch gates at their bias
     - diagnostic
   * - tile, low offset
     - node A held at V_A, no quad and no C_N, tones at 100 and 104 MHz, IM2
       at 4 MHz
     - diagnostic

The gates sit at the Vgs that give the record's currents at each corner, and
the quad's drains at the outputs' DC voltage. Every element is a kit device.
The range and the convergence point, the prediction rounded, are fixed
before any run.

A binding form passes when its optimum lies within one finger of its own
prediction and nearer it than the other stage's prediction (design review,
finding 6). The diagnostic forms print their distance and gate nothing.

Settings
--------

Every run steps at most T_LO / 32 with reltol 1e-6, vntol 1e-9 and chgtol
1e-18, and the convergence run repeats the rounded prediction at T_LO / 64.
We got there in three tries at tt, with the LO on and no C_N.

- The two-tone bench's own settings, T_LO / 32 at reltol 1e-4, gave readings
  that jumped in sign and by 20 dB from one finger to the next.
- T_LO / 64 at reltol 1e-4 read 16 fingers 3 dB away from T_LO / 128 with the
  tight tolerances, and reltol 1e-5 alone was worse than 1e-4. The first
  full study ran this way and failed its convergence check on most LO-on
  sweeps.
- T_LO / 32 with the tight tolerances read 8 and 16 fingers within 0.1 dB of
  T_LO / 128. It costs about 35 s a run on one core, about as much as
  T_LO / 16 with the same tolerances, because reltol then sets the step.

The DFT needs its exact 19,200 samples here too. A probe whose record held
6,401 points leaked M1's DC current into the 4 MHz bin and read its IM2 22
degrees and 3.6 dB off.

Results
-------

The full study ran on build/sizing/bare/mixer.toml, the tile sized without
C_N by ``size --cn 0``, through ``make n-sweep``: 300 transient runs in
37 min on 4 jobs, with every transistor at its finger width (Mixer netlist
and benches). doc/n_sweep.rst is its generated report. Every binding optimum
lies within one finger of its own prediction.

.. list-table:: M3a fingers, predicted and swept, without C_N
   :header-rows: 1

   * - Corner
     - Tile, LO on
     - Summed drain, LO on
     - Tile, LO at DC
     - Tile, low offset
   * - tt
     - 16.02 / 15.42
     - 8.83 / 8.48
     - 14.35 / 14.37
     - 24.07 / 24.08
   * - ff_cold
     - 15.32 / 15.67
     - 8.27 / 8.16
     - 15.83 / 15.89
     - 24.58 / 24.60
   * - ss_hot
     - 14.39 / 13.79
     - 7.95 / 7.62
     - 9.87 / 9.89
     - 21.15 / 21.16
   * - sf
     - 17.02 / 16.69
     - 9.37 / 9.09
     - 15.23 / 15.25
     - 25.27 / 25.28
   * - fs
     - 15.13 / 14.69
     - 8.37 / 8.15
     - 13.56 / 13.58
     - 23.01 / 23.02

- The binding forms lie 0.11 to 0.60 fingers from their predictions, and
  every one lies nearer its own stage's prediction than the other's.
- The diagnostic forms, with the LO held, lie within 0.06 fingers. The LO-on
  forms carry the error of the quasi-static LO states.
- The nulls are 26 to 40 dB deep against no M3a.
- Five convergence checks miss 0.5 dB at the null: the tile at sf (+1.13 dB)
  and fs (+0.82 dB), and the summed-drain stage at ff_cold (+1.73 dB), sf
  (-2.58 dB) and fs (-0.53 dB). The study therefore fails at those five. Its
  runs take their step from the truncation error, and in the two-tone bench
  such runs scattered by up to 1.45 dB with the step while runs at a fixed
  step agreed within 0.05 dB (Mixer netlist and benches, Convergence). A
  fixed step of T_LO / 32 is not the cure here, though. In a probe of the CI
  form at tt with trtol 1e7 the convergence run differed by 8.9 dB for the
  tile and 5.8 dB for the summed-drain stage, so the sweep needs a finer fixed
  step, which the whole-tile sweep will choose.
- The study before the transistors took their finger width read the corners
  away from tt 1.1 to 5.5 fingers elsewhere (tile at sf 20.56 against 16.69
  now), because the old form misread the kit's corner shift.
- With the diode's second-order term of the sign of Eq. (A.17), the tile's
  LO-on prediction at tt is 12.28 fingers, 3.1 fingers from the swept 15.42.
  The sweep supports our sign at every corner, by 2.4 to 4.6 fingers.
- The low-offset reference at tt reads 5.72e-7 A of M1's own IM2, against
  g'_m1 (5 mV)^2 = 5.68e-7 A from the fits. ``held_main_im2_against_the_fits``
  in tests/nsweep.rs holds this within 1 dB.

C_N
---

With one unit of C_N the tile's LO-on reading never crosses zero. In the
first full study (T_LO / 64 at reltol 1e-4, the tile of the committed record)
Re z stayed between about 0.3 and 0.7 at every corner, about 6 dB deep at
best, and a probe at tt with the tight settings gave the same from 0 to 24
fingers. The LO-at-DC deck with C_N still cancels (17.2 fingers at tt), so it
is node A's swing at twice the LO, carried into node C by C_N, that spoils
the cancellation (design review, finding 15). The quasi-static LO states of
the model do not see it, and with C_N the sizer's LO-on search finds no
cancelling count at some corners.

Without C_N the schematic misses the gain row. A signoff run on that netlist
gave 11.87 dB at ss_hot against the 12 dB limit, and the two-tone bench's IM3
convergence goal gave 0.74 dB against 0.5 dB. The committed tile therefore
keeps its unit of C_N, and release1:n_sweep stays open in signoff/pending
until the tile is sized again for the gain without C_N. Meeting the gain costs
current or R_L. R_L is already the largest that the headroom at 1.62 V
allows, and an I1 of 0.9 mA was refused for the supply current of its replica
spread (2.78 mA at ss_hot).

Sizing without C_N
------------------

We sized the tile again without C_N in a work tree, to meet the gain row
there, and weighed C_N on the LO-on deck of that tile. The tile ran its
switches at 16 uA/um instead of 20 and its coupling capacitors at a divider
loss of 0.25 dB instead of 0.5 dB, with N = 8, R_L of 3 by 7 segments and no
C_N. It did not land, and the committed tile is still the one above with one
unit of C_N, for the reason at the end of this section.

``benches/probes/miller_size.sh`` on that tile's record put one square MiM
plate from A to C and one from B to D into it, ran the conversion bench at
ss_hot, and ran the tile's LO-on sweep at tt from 11 to 23 fingers with the
same plate.

.. list-table:: C_N against the gain at ss_hot and the least IM2 of the LO-on sweep at tt
   :header-rows: 1

   * - Plate side (um)
     - Gain at ss_hot (dB)
     - Least IM2 against no M3a (dB)
     - Crossing
   * - none
     - 12.42
     - -34.0
     - 17.30 fingers
   * - 3
     - 13.69
     - -22.1, at 23 fingers
     - none in the range
   * - 5
     - 14.20
     - -9.3, at 23 fingers
     - none in the range
   * - 7
     - 14.40
     - -6.6, at 23 fingers
     - none in the range
   * - 10, the unit
     - 14.52
     - -5.1, at 19 fingers
     - none in the range

- With C_N the IM2 floor hardly moves with M3a, so C_N brings an IM2 that the
  mirror's path does not cancel, even with a quarter of the unit.
- Without C_N the gain row held at 12.42 dB at ss_hot in a signoff run of that
  tile, and the other rows as well. The worst IIP2 sample rose from 21.57 dBm
  to 29.43 dBm, with 58 of 100 samples under 50 dBm against 66.
- The 3 um plate keeps 1.3 dB of the gain, and its IM2 still falls at the
  range's end. Whether it cancels further out was not swept.
- The full N sweep of that tile held nine of the ten binding forms within
  0.98 fingers of their predictions. The tile at ff_cold missed by 2.09
  fingers (prediction 18.16, swept 20.25), and the summed-drain sweep at tt
  missed the convergence check by +0.61 dB at its null.

The same probe with a 3 um plate on the committed bare record, the tile with
the plan's 20 uA/um switches and no C_N, gave 13.17 dB at ss_hot against
11.87 dB without the plate, and its LO-on sweep at tt crossed zero between 20
and 21 fingers (Re z of +0.029 and -0.001 against the reading without M3a),
34.1 dB deep at 21 fingers. So a C_N of about a tenth of the unit, some 20 fF,
keeps most of its gain and still lets M3a cancel, at a larger N. That is the
next candidate for the tile. It needs a C_N plate of its own in the sizer, its
prediction, the full sweep and the two-tone convergence goal, none of which
is built yet.

The gain of the re-sized tile came from the switches and the dividers. Probe runs of the
conversion bench at ss_hot, with ``signoff sim`` on netlists written by
work-tree builds and edited by hand, gave 11.89 dB for the tile with 20 uA/um
switches and no C_N, and 12.08 dB with the smaller divider loss. At 10 and
12 uA/um the sizer's headroom rule took R_L to 1 by 2 segments, and the bench
read 11.85 dB at 10 uA/um. With the LO on, R_L's current rose from 0.59 mA at
the DC operating point to 0.73 mA and node A's mean from 0.19 V to 0.35 V, so
the output sat at 0.53 V and the switches left saturation. The headroom rule
holds node A and the switch current at their DC values, which is optimistic.
The same tile with R_L of 3 by 7 segments written in by hand read 12.46 dB.

The tile without C_N failed the two-tone bench's IM2 convergence goal. Its
nominal tt run read -120.89 dBV of IM2 against -126.43 dBV in the convergence
run, 5.54 dB apart, where the committed tile's readings lie 0.18 dB apart.
Reruns of that tt deck, each on one core beside other runs, gave these
differences.

.. list-table:: IM2 at tt of the tile without C_N against the convergence run's -126.43 dBV
   :header-rows: 1

   * - Setting
     - Difference (dB)
     - Run time (s)
   * - the bench, T_LO / 32, reltol 1e-4
     - 5.54
     - 55
   * - reltol 1e-5
     - 1.41
     - 111
   * - vntol 1e-9
     - 3.51
     - 57
   * - vntol 1e-9 and chgtol 1e-18
     - 6.61
     - 70
   * - abstol 1e-15
     - 3.27
     - 103
   * - trtol 1
     - 1.91
     - 169
   * - method gear
     - 0.64
     - 136
   * - T_LO / 64
     - 0.68
     - 99
   * - T_LO / 64, reltol 1e-5
     - 1.00
     - 152
   * - T_LO / 64, method gear
     - 0.47
     - 167
   * - T_LO / 128
     - 0.44
     - 219
   * - T_LO / 32 with the convergence run's tolerances
     - 0.23
     - 339

Only settings of three times the bench's run time or more meet 0.5 dB. Over
the 105 two-tone runs of signoff that takes CI past its 60 minutes, and the
goal cannot be listed as open, since it was met before. So the tile without C_N
stays out until the bench reaches convergence within the budget, for example
with fewer or wider R_L segments, which take most of a run's time (Benches,
Mixer netlist).

CI and time
-----------

``make test`` sizes the tile without C_N as well and runs the whole tile's sign
check at tt, described under Whole tile below. The whole
study is ``make n-sweep``. The sizer's cancellation runs now take one ngspice
run a corner and search round, with every M3a count of the round in one deck
(Operating point sizer, Cancellation).

Whole tile
----------

The binding form is the netlister's whole tile, ``whole``, driven as the
two-tone bench drives it through its coupling, with 0 V sense sources between
A and B and the quad's sources in the run's copy of the netlist. The
summed-drain stage is the same copy with M2a's drain on C, M5a left out and
M3a's gate on C. The binding range runs from 0.4 times the smaller to 2.5
times the larger of the two stages' predictions, and a corner counts only where
those predictions lie at least 3 fingers apart. Each stage is held to its own
``whole`` prediction, which models the loaded tile (Operating point sizer,
Cancellation).

We ran ``n-sweep --corners tt --forms whole -j 3`` on the tile sized without
C_N, 28 transient runs in 1925 s on three cores beside other work. Its record
was that of step 2 below, whose sizes are those of ``size --cn 0`` now and
whose predictions set the range. Its readings give these figures.

.. list-table:: The whole tile at tt, sized without C_N, Re z against the reading without M3a
   :header-rows: 1

   * - M3a fingers
     - tile
     - summed drain
   * - 1
     - +0.823
     - +0.675
   * - 2
     - +0.672
     - +0.373
   * - 3
     - +0.502
     - +0.048
   * - 4
     - +0.317
     - -0.263
   * - 5
     - +0.140
     - -0.518
   * - 6
     - -0.040
     - -0.674
   * - 7
     - -0.203
     - -0.891
   * - 8
     - -0.307
     - -1.064

- The tile crosses zero at 5.78 fingers, 13.2 dB deep, and the summed-drain
  stage at 3.15 fingers, 14.0 dB deep. Both convergence runs at T_LO / 64
  read within 0.3 dB of the sweep's run.
- Without M3a both stages read 89.7 nA, almost four times less than with the
  quad's drains held at DC (finding 18).
- A whole-tile run took 178 to 209 s on one core.

Mending the model
-----------------

The held-drain prediction of the tile at tt, 16.02 fingers, lay 10.2 fingers
above the whole tile's crossing. We mended the model in three steps, each from
the physics of the tile and none fitted to the sweep. Each figure comes from
``size --cn 0`` on the committed fits with the model of that step. Only the
last step's code is in the tree.

.. list-table:: The ``whole`` predictions at tt against the whole tile's crossings
   :header-rows: 1

   * - Step
     - What the model adds
     - tile
     - summed drain
   * - held drains
     - none, the quad's drains at the sized DC voltage
     - 16.02 (+10.24)
     - 8.83 (+5.67)
   * - 1
     - the outputs' IF swing on the switches' drains, the drains at the sized
       DC voltage
     - 14.09 (+8.31)
     - not recorded
   * - 2
     - the drains at the output voltage that R_L gives with the LO on
     - 4.49 (-1.28)
     - 2.48 (-0.67)
   * - 3
     - the gates on the tile's bias network, fed by IREF
     - 5.97 (+0.20)
     - 3.25 (+0.09)

- Step 1 moved the tile's prediction by only two fingers. With the LO on the
  quad draws more current than at its DC operating point, so the outputs sit
  at 0.66 to 0.93 V over 0 to 20 fingers rather than at the sized 1.09 V, and
  step 2 takes that in.
- Step 2 brought the prediction within 1.3 fingers of the crossing, but the
  model's reading fell with N about 1.4 times as fast as the sweep's.
- An operating point of the whole tile's deck at tt with 5 fingers showed
  why. The tile's replicas put M1a's gate at 0.6706 V and M1's at 0.8583 V,
  against the record's 0.6793 V and 0.8610 V, so M1a carried 16.8 uA rather
  than 19.4 uA and M1 0.75 mA rather than 0.80 mA. M3a's share of the IM2
  scales with M1a's current. A probe of the step 2 model on a stage of the
  record's sizes gave 5.98 fingers at those two gate voltages against 4.62 at
  the record's, which led to step 3.

The held-drain forms keep the record's gate voltages, so that they stay
comparable with the study above. The gap between the record's currents and the
network's is a finding of its own. The sizer's realised currents come from the
fits and give 19.4 uA for M1a at tt. ``bias_network_gives_the_recorded_currents``
in tests/comparisons.rs holds the committed tile's network to the record's
currents at tt within 5%, and it is a listed miss. Its operating point gives M1
at 0.774 mA against 0.800 mA and M1a at 17.05 uA against 19.58 uA, 12.9% low.

Other corners
-------------

ff_cold is the one corner where the two stages' predictions lie 3 fingers
apart or more, so we swept it in full, ``n-sweep --corners ff_cold --forms
whole -j 4`` on the step 3 record. Its 66 runs took 3106 s on four cores.

.. list-table:: The whole form at ff_cold, sized without C_N
   :header-rows: 1

   * - Stage
     - Prediction
     - Optimum
     - Distance
     - Depth (dB)
     - Convergence (dB)
     - Verdict
   * - tile
     - 12.523
     - 12.722
     - +0.198
     - -25.4
     - +0.32
     - pass
   * - summed drain
     - 5.223
     - 5.956
     - +0.733
     - -23.7
     - -0.01
     - pass

- Both stages pass, so the proof holds at ff_cold.
- Each stage crosses zero once over 2 to 32 fingers.
- The tile's Re z stays near +0.70 from 2 to 7 fingers before it falls. The
  model shows the same plateau lower, near +0.38 from 5 to 9 fingers.

At the other corners we ran the CI's sign check, ``n-sweep-sign`` at the two
counts either side of each prediction and the reference, for both stages at
ff_cold, sf and fs. Its 18 runs took 1179 s on four cores.

.. list-table:: Re z either side of the step 3 predictions
   :header-rows: 1

   * - Corner and stage
     - Prediction
     - Re z below
     - Re z above
     - Crossing
   * - ff_cold, tile
     - 12.52
     - +0.112 at 12
     - -0.043 at 13
     - 12.72
   * - ff_cold, summed drain
     - 5.22
     - +0.201 at 5
     - -0.009 at 6
     - 5.96
   * - sf, tile
     - 5.52
     - +0.078 at 5
     - -0.004 at 6
     - 5.95
   * - sf, summed drain
     - 2.92
     - +0.240 at 2
     - -0.082 at 3
     - 2.75
   * - fs, tile
     - 6.44
     - +0.037 at 6
     - -0.136 at 7
     - 6.21
   * - fs, summed drain
     - 3.56
     - +0.115 at 3
     - -0.201 at 4
     - 3.36

- Every crossing lies within one finger of its prediction, between the two
  counts either side of it.
- The full sweep of both stages at sf and fs, ``n-sweep --corners sf,fs
  --forms whole -j 7`` on the step 3 record, 70 runs in 1995 s on seven cores,
  gave the same crossings to the third decimal, each with one crossing over
  its range. The tile at sf missed its convergence check by +0.53 dB at its
  null, 12.8 dB deep. The other three convergence runs read within 0.07 dB.
- Only ff_cold counts under finding 25, with its predictions 7.3 fingers
  apart. At tt, sf and fs they lie 2.6 to 2.9 fingers apart.

At ss_hot the model finds no cancelling count for either stage. There the part
of the IM2 that the outputs' IF swing brings outweighs the rest and has the
other sign. The real part of the model's reading without M3a is -192 nA at
the bench's tones, where it is +124 nA at tt, and M3a's part keeps its sign
and only adds to it. A diagnostic sign check agrees. It ran on a copy of the
record with predictions of 4.5 and 2.5 fingers written in by hand, since the
plan needs one to place the runs. The whole tile's Re z reads
+1.192 at 4 fingers and +1.232 at 5, and the summed-drain stage's +1.173 at 2
and +1.258 at 3, so M3a raises the IM2 and no N cancels it. Its 6 runs took
1249 s on one core. The proof fails at ss_hot with the tile as sized, and ``make
n-sweep`` stops before any run there, since the plan finds no prediction.

The outputs are the likely lever. With the LO on and no M3a the model puts
them at 0.55 V at ss_hot against 0.69 V at tt, nearer the switches' triode
edge, where their drain terms carry more of the IF swing into node A. The
sizer's headroom rule still takes the outputs at their DC operating point. A
rule on the LO-on output voltage, which the sizer now solves, is the next step
and is not tried yet.

CI runs ``n-sweep-sign`` on the tile's whole form at tt, at 5 and 6 fingers
and the reference. It fails unless Re z changes sign between them, and it
passes now, so tests/cases/n_sweep_misses.toml lists no miss. In the CI run on
a clean clone of this change, with four cores, the check's 3 runs took 196 s,
and the whole run 33.4 minutes.

The whole form of both stages at the four corners with predictions, over the
binding ranges of the step 3 predictions, comes to about 170 runs of about
200 s. That is about
70 minutes on eight cores and about 4.7 hours on two. ``make n-sweep`` runs the
held-drain diagnostics besides.
