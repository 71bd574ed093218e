Design review
=============

We keep the review of our plan here as a short table of our own. The first
table holds the twelve findings of the design review of the plan, and the
second the later findings 13 to 17 and 21 to 23. Findings 18 to 20 and 24 to
26 belong to the whole-tile N sweep and the mismatch budget, and go in with
them. The third section holds the cases of a
second review of the plan, and the last the review of the gate feeds. Each row names the
test or run that covers it. Most of these tests and runs are not built yet,
and each such row says so.

Findings
--------

.. list-table:: Table 1. Findings of the design review of the plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 500 ns ``linearize`` record has 19,201 points, and ngspice ``fft``
       pads them to 32,768, so no bin falls on 2, 4, 6 or 10 MHz. IIP2 came
       out at -23 dBm where +50 dBm was expected.
     - high
     - We read each tone with a single-bin DFT over exactly 19,200 samples,
       dropping the last point, which repeats the first.
     - benches/tones.inc reads every tone of the benches this way.
       ``synthetic_record_reads_each_tone`` in tests/benches.rs runs a
       synthetic record of 2 and 6 MHz at 40 mV with 4 MHz at 4 uV through
       tones.inc with the two-tone bench's transient line, and reads each
       amplitude within 0.1 dB and the IM2 ratio within 0.5 dB.
       ``record_one_sample_long_or_short_fails`` and
       ``tone_off_the_grid_fails`` fail the run on a record of 19,202 or
       19,200 points and on a tone at 3 MHz.
   * - 2
     - Halving R_L in the layout takes about 6 dB off the gain. If the
       worst-corner gain is 18 dB or more, spec:gain still passes, and LVS
       does not compare resistor bodies of the same device.
     - high
     - The sizer predicts the faulted gain. A second fault entry judges the
       extracted tile against our own gain prediction, and a miss of
       spec:gain goes on the pending list. We never weaken the design to
       catch a fault.
     - The sizing record predicts the gain with R_L halved at every corner.
       Not built yet: the fault entries spec:gain and the own gain prediction
       on the extracted tile, with predicted and measured figures in the
       fault report.
   * - 3
     - Dropping two M3a fingers lowers IIP2 by only 5 to 16 dB, so spec:iip2
       may still pass with margin.
     - high
     - An lvs entry for the same patch catches it. The spec:iip2 entry stays,
       and its miss is listed if it passes.
     - Fault entry m3a_fingers, which fails lvs of mirror_array in every run
       of ``signoff run signoff/mixer.toml``. The sizing record predicts the N
       error and the IM2 left at node A with the two fingers dropped. The
       spec:iip2 entry needs the mixer and is not built yet.
   * - 4
     - With I1 = 0.8 mA, I2a = 0.1 mA and N from 6 to 12, the switches get
       I1 - N I2a: 0.2 mA at N = 6, zero at N = 8, -0.4 mA at N = 12. The
       reviewers' probe at N = 8 left 0.04 mA in the switches and 2.43 mA of
       supply.
     - high
     - We set N I2a = rho I1, with rho from the fitted g'm/I of M1 and M1a
       (about 0.22), so the switches keep about 0.78 I1. Hard constraints
       hold switch current, R_L headroom at 1.62 V with the cold resistor,
       and supply current at every corner.
     - ``finding_4_point_refused_for_its_switch_current`` in tests/sizing.rs
       refuses N = 12 with I2a = 0.1 mA and I1 = 0.8 mA, naming the switch
       current. The unit tests of src/sizing/solve.rs hold each constraint
       just past and just inside its limit. The sizing record gives the
       switch current at every corner (Operating point sizer).
   * - 5
     - The s-term of Eq. (A.16) holds C_N gm6a (1 - N). At N = 10 and
       C_N = 1 pF it turns negative and the poles lie at +444 +/- j451 MHz,
       while the net capacitance at C is still positive.
     - high
     - We size C_N from K inside a pole rule on the four-node model (A, B, C,
       D), differential and common mode: every pole in the left half plane
       with a damping ratio of 0.3 or more, at every corner and at the
       smallest G1 of the LO cycle.
     - The unit tests of src/sizing/model.rs refuse a pole pair of damping
       ratio 0.299 and accept one of 0.301, refuse the review's +444 +/- j451
       MHz pair, and build the mixer's four-node model at N = 10 and
       C_N = 1 pF with a weak node A, whose differential pair lies at about
       +95 +/- j310 MHz and is refused while C_P2 stays positive
       (``plan_point_of_finding_5_refused``). The same model is taken just
       either side of a damping ratio of 0.3 in
       ``model_just_past_the_damping_rule``. Every ``size`` run checks both
       modes and both LO states at every corner, and checks the model's
       poles against ngspice .pz of the same network within 1%.

       K comes from an AC run of the whole tile at 2.402 GHz at every
       corner, with the LO pins at AC ground, and the rule also holds node A
       at that K, so node C carries C_P2 + C_N (1 - K). In make's record at
       110d7c8 the sized C_N of one unit keeps node C positive at every
       corner, by 0.52 fF at ss_hot and
       2.16 fF at ff_cold, and two units put a real pole in the right half
       plane at every corner, fastest at ff_cold, +4.14 GHz
       (``pole_rule_just_past_and_just_inside_the_refused_count`` in
       tests/miller.rs). The four-node model alone refuses no count up to 64
       units, because node A's switch conductance outweighs the mirror's
       g_m (``four_node_loop_alone_refuses_no_count``).

       The stability bench (LO on, RF at its DC, a kick into node C) runs at
       every corner on the schematic through signoff. On the sized tile
       every node stays under the check's threshold, and the planted fault
       of forty units a side fails it at every corner (Mixer netlist and
       benches, Stability bench). The two agree on the sized C_N and on the
       planted one, but not on where instability starts. In probe runs at tt
       with the LO switching and 8, 20, 60 and 150 units a side, the bench
       saw no ringing, and the planted fault fails the bench by drifting
       over the window, not by ringing. The held node C of the rule is
       therefore a cautious bound, and the bench has not yet been seen to
       catch a loop that rings. The bench on the extracted tile comes with
       the layout.
   * - 6
     - If the N sweep may pick Eq. (7) or Eq. (9) after the fact, the proof
       cannot fail.
     - medium
     - Each equation belongs to its own stage: Eq. (9) with Eq. (19) for the
       tile, Eq. (7) for the summed-drain stage. The proof fails when a
       sweep's optimum lies nearer the other equation's prediction.
     - ``diode-mirror-sizer n-sweep`` holds each binding form against its own
       stage's prediction and fails an optimum that lies nearer the other
       stage's (the proof tests of src/nsweep, both orders). Without C_N every
       corner of both stages lies nearer its own prediction, 0.11 to 0.60
       fingers from it and 5.8 to 7.9 fingers from the other stage's
       (doc/n_sweep_study.rst). The committed tile with C_N has no
       crossing, so release1:n_sweep stays open.
   * - 7
     - A matched tile turns no IM2 into a differential output, so an N sweep
       on the outputs reads zero at every N.
     - medium
     - We read the transconductor's 4 MHz common-mode current into A and B
       with those nodes held, and confirm on the full tile with one fixed
       mismatch sample kept across alterparam.
     - The N sweep reads the transconductor's common-mode IM2 current into
       the quad, with the single-bin DFT, in every form (doc/n_sweep_study.rst).
       The full tile's half, one mismatch sample kept across alterparam, is
       not built yet; it comes with the conventional reference.
   * - 8
     - The CI plan counted about 130 runs, but the fault entries bring it to
       about 240. At 45 s an extracted run, that is 91 minutes on the 2 cores
       every machine kind has.
     - high
     - We budget on 2 cores: 20 s or less per extracted two-tone run, bias RC
       of 20 ns or less, runs from the operating point, and the spec:iip2
       fault entry only with --release.
     - The sizer sizes every gate resistor and coupling capacitor of the bias
       network so that its RC stays at 20 ns or less with the resistor cold,
       and refuses a network whose gate or mirror node settles slower
       (``time_constants_just_past`` in src/sizing/bias.rs). The benches
       start from the operating point, settle for 100 ns and save only the
       outputs and the supply current. One two-tone run on the schematic
       takes 37 s on one core, almost twice the budget's 20 s, and the kit's
       res_xhigh_po segments take about 90% of it (doc/benches.rst). The CI
       time on 2 cores is recorded with the landing of the benches. Not built
       yet: one extracted two-tone run, timed in the first extraction issue.
   * - 9
     - In one 500 ns trnoise window the 2 MHz bin scatters by 5.6 dB and reads
       2.5 dB low, and trnoise does not repeat.
     - medium
     - We average 4 windows over the bins from 6 to 14 MHz, for about 1 dB of
       scatter, and count that in the budget.
     - Not built yet. Planned: noise bench, its NF checked once against
       .noise of the tile with the LO held and against a hand figure from
       Eq. (23) and (24).
   * - 10
     - The NF bench and Eq. (23) and (24) need a source resistance, and the
       ideal source has none.
     - medium
     - The noise bench uses a 50 Ohm differential source resistance, split
       25 Ohm per leg, at 290 K.
     - Not built yet. Planned: noise bench.
   * - 11
     - The MiM bottom plate is met3, so met3 routing under a MiM array shorts
       to it or fails DRC.
     - medium
     - We route only on li1, met1 and met2 beneath a MiM array.
     - Not built yet. Planned: DRC of the MiM arrays (not built yet) and of
       the tile.
   * - 12
     - With a constant IREF the gain drops at ss and 125 C, since gm falls and
       res_xhigh_po loses about a fifth of its value.
     - medium
     - A bias study sets the mirrored IREF against an on-tile constant-gm
       reference and keeps the one with the larger worst-corner margin on
       gain and supply current.
     - The sizer predicts the gain and the supply current at every corner
       for the mirrored IREF and for a constant-gm reference on
       res_xhigh_po with its start-up branch, simulated in ngspice at every
       corner and started from a VDD ramp, also at ss, -40 C, 1.62 V. The
       Bias study table of doc/sizing.rst gives both, and
       ``kept_scheme_in_both_orders`` in src/sizing/bias.rs tests the choice.
       The committed record keeps the mirrored IREF. The constant-gm
       reference gains 2.5 dB of worst-corner gain margin but draws 3.97 mA
       at ss_hot.
       Not built yet: the crossings run; see case 2 below.

Later findings
--------------

.. list-table:: Table 2. Later findings, after the sizer
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - At tt the sizer set N = 8 from Eq. (19), but a probe of the half
       transconductor (node A held, no C_N, tones at 100 and 104 MHz) found
       the least IM2 far from 16 fingers of M3a, and the second-order voltage
       at node C about half the sizer's.
     - high
     - Model node C with the diode along its own I(V) and M1a as a function
       of gate and drain voltage, evaluate a longer mirror length, and size
       the tile again at the swept N.
     - The sizer's cancellation runs now take every device with its gate and
       drain terms and the diode along its own I(V). The low-offset sweep lies
       within 0.02 fingers of that prediction at every corner (24.08 against
       24.07 at tt, where the old model gave 16.2). A longer mirror was not
       evaluated. The tile was not sized again at the swept N. Without C_N
       the LO-on prediction at tt, 16.02 fingers, rounds to the drawn 16, and
       the sweep's 15.42 lies within one finger of it.
   * - 14
     - An N sweep with A and B held at DC turns C_N into a grounded
       capacitor at node C, so it measures another circuit at 2.4 GHz.
     - medium
     - Load A and B with the quad in its balanced state and read the
       common-mode 4 MHz current into the quad.
     - The LO-at-DC form loads A and B with the quad in its balanced state and
       reads the common-mode current into the quad at 2.404 and 2.410 GHz.
       With C_N it cancels at 17.2 fingers at tt.
   * - 15
     - With the LO switching, node A swings 140 mV at 4.8 GHz, C_N carries
       most of it into node C, and the transconductor cancels only about
       10 dB of IM2.
     - high
     - The binding N sweep runs with the LO switching, and C_N is decided on
       that deck.
     - The binding sweep runs with the LO switching. With one unit of C_N it
       has no crossing at any corner (about 6 dB deep at best), and without
       C_N the null is 26 to 40 dB deep and within one finger of the
       prediction. Without C_N the conversion bench gave 11.87 dB at ss_hot,
       under the limit, so the tile keeps the unit for now
       (doc/n_sweep_study.rst, C_N). A plate of a quarter of the unit has no
       crossing either, 9 dB deep at best. A tile sized again without C_N
       held the gain row but failed the two-tone IM2 convergence goal at
       every setting within CI's budget (doc/n_sweep_study.rst, Sizing
       without C_N, from benches/probes/miller_size.sh and probe runs).
       release1:miller_k stays open.
   * - 16
     - The forms of the N sweep disagree by many fingers, so a proof that
       picks its form after the run cannot fail.
     - high
     - One binding form named before the run, the range fixed before it, and
       the optimum from the zero crossing of the complex reading.
     - The binding form of each stage is named in the study before any run,
       the range is the prediction plus or minus six fingers, and the optimum
       is the interpolated zero of Re z, compared without rounding (the range
       and crossing tests of src/nsweep).
   * - 17
     - At a step of T_LO / 16 and reltol 1e-5 the LO-on 4 MHz reading came
       out 27 to 31 dB high, and on the specification's grid each tone alone
       also puts a product into the 4 MHz bin.
     - high
     - Every distortion bench repeats one run at half the step with reltol
       1e-6, vntol 1e-9 and chgtol 1e-18 and must agree within 0.5 dB, and
       the two-tone bench reports each tone alone.
     - The two-tone bench's own settings failed that check at T_LO / 16 and
       reltol 1e-4 (IM2 16.3 dB high), so it steps at T_LO / 32 with reltol
       1e-5 and trtol 70, where no time point is rejected (doc/benches.rst,
       Convergence). In every ``signoff run`` the bench twotone_fine repeats
       the nominal tt run at T_LO / 64 with the tight tolerances and its step
       held fixed by trtol 1e7, since with rejected steps it moved by up to
       1.45 dB itself, and the goals convergence_im2_db and
       convergence_im3_db hold both readings within 0.5 dB. tone_first
       and tone_second run each tone alone at tt, and
       doc/schematic_results.rst gives their 4 MHz outputs beside the
       two-tone IM2. Every N sweep repeats its rounded prediction at half the
       step. The bench's own settings failed there, so the sweep runs with the
       tight tolerances at T_LO / 32. Five of twenty sweeps still miss 0.5 dB
       (doc/n_sweep_study.rst, Results).

   * - 21
     - A kit res_xhigh_po instance costs 1.4 to 2 s of a two-tone run at the
       bench's settings on one core, four or five transistors' worth, and
       R_L as seven strings a side made 14 of the tile's 20. The CI run on
       2 cores took 74.6 minutes, past its hour.
     - high
     - At most 10 kit resistors in a simulated netlist, R_L as one generic
       res_xhigh_po a side, each gate resistor one segment, fault copies that
       draw their views from the copied record, and the sizer's cancellation
       runs batched by corner.
     - The mixer's netlist holds 8 kit resistors and the conventional tile's
       6 (``kit_resistors_within_the_limit`` in tests/netlist.rs), and the
       netlister and the sizer refuse 11 (``resistor_count_just_past`` in
       src/netlist.rs). A two-tone run at tt on one core took a median of
       87.7 s with the old netlist and 46.9 s with the new one, three runs
       each, alternating, beside other work on the other cores. A clean-clone
       CI run on two cores of the same machine passed in 83.8 minutes, 45 of
       them signoff's spec. The review of the gate feeds below keeps the six
       feeds, and CI now runs its steps side by side (Mixer netlist and
       benches, Budget).
   * - 22
     - The kit scales a transistor's corner shift and mismatch by factors of
       the instance's own w, so M1 written as w=40 nf=20 gave 9% less current
       than 20 fingers at sf and 15% more at fs, and a switch's current sigma
       read 5.3% against 7.0%.
     - high
     - Every transistor of the simulated netlists at its finger's width with
       nf=1, m=k and mult=k, through one writer that the netlister, the
       sizer's cancellation runs and the N sweep share.
     - tests/forms.rs holds M1, M3a, M5a and a switch to one instance a
       finger in operating-point current at all five corners within 0.5% and
       in current sigma over 200 samples, and shows that the old form misses.
       The schematic's rows were run again (doc/schematic_results.rst).
   * - 23
     - ngspice drops m= on the kit's resistor, and R_L's matching sets part
       of the IIP2, so a collapsed R_L must keep the segments' value and
       sigma.
     - high
     - R_L drawn as parallel res_xhigh_po_5p73 segments, the fewest whose
       sigma stays within 0.55% a side, simulated as one generic instance of
       their summed width, never with m=. The committed tile takes two
       segments of 7.265 um a side, 0.503%. Sizing R_L's area for the IIP2
       row belongs to the mismatch budget.
     - tests/forms.rs holds the generic instance to the segments in value at
       every corner within 1% and in sigma over 300 samples, and the sizer's
       predicted sigma to those samples within 20%.
       ``fewest_segments_just_past_the_budget`` in src/sizing/load.rs takes
       the budget just past a count's sigma.
   * - 18
     - The N sweep's binding form held the quad drains at DC, but in the
       whole tile the load and the outputs' swing take part in the IM2 at
       node A.
     - high
     - The binding form is the netlister's whole tile, driven as the
       two-tone bench drives it, with 0 V sense sources between A and B and
       the quad's sources. The held-drain forms are diagnostics. The sizer's
       ``whole`` forms carry the outputs at their LO-on voltage on R_L, the
       outputs' IF swing and the tile's bias network.
     - ``whole_tile_copy_senses_the_quad`` and
       ``whole_tile_deck_drives_the_ports`` in src/nsweep/deck.rs, and in
       src/sizing/cancellation.rs ``output_meets_the_load_line``,
       ``ideal_switches_give_the_square_waves_conversion`` and
       ``whole_reading_with_the_outputs_held_is_the_lo_on_reading``. At tt
       the whole tile sized without C_N crosses zero at 5.78 fingers, 13 dB
       deep, against the held-drain prediction of 16.02 and the whole form's
       5.97 (N-sweep study, Whole tile). A probe
       with an ideal 1 nF capacitor across the outputs, which removes their
       differential swing at the IF, put the null back near 16 fingers, and
       R_L as an ideal resistor changed the readings by under 2%, so it is
       the outputs' differential swing that moves the null.
   * - 19
     - With the specification's tones the 4 MHz bin also holds the first
       tone's 2(f1 - f_LO) product, so the null of the IM2 at f2 - f1 is not
       the best N for the IIP2 row.
     - high
     - The drawn N is chosen on the differential 4 MHz IM2 under fixed
       offsets, and the sizer predicts that N.
     - Not built yet. The specification-tone form under fixed offsets is
       listed open in release1:n_sweep.
   * - 24
     - The outputs' common mode at 4 MHz favoured 8 fingers while every
       differential reading under offsets favoured 16.
     - high
     - The same as finding 19.
     - Not built yet, as for finding 19.
   * - 25
     - In the whole tile the null moves by about half, near the factor
       between the two equations, so a sizer with the wrong equation could
       pass, and a range of six fingers either side holds no crossing.
     - high
     - A corner counts only where the two stages' predictions lie at least
       3 fingers apart, and the binding range runs from 0.4 times the
       smaller to 2.5 times the larger prediction.
     - ``predictions_three_fingers_apart`` and
       ``wide_range_spans_both_predictions`` in src/nsweep/analysis.rs,
       ``corner_counts_only_with_predictions_three_fingers_apart`` and
       ``null_at_the_other_equation_or_half_the_prediction_fails`` in
       src/nsweep/mod.rs. The low-offset form is not yet binding against the
       summed-drain stage, since the sizer does not predict that stage with
       node A held.

Second review
-------------

.. list-table:: Table 3. Cases of the second review of the plan
   :header-rows: 1
   :widths: 4 26 16 8 28 18

   * - Case
     - Failing case
     - Holds for the plan
     - Probe
     - Rule for the part when built
     - Status
   * - 1
     - The stability bench fails only on output tones off the 2 MHz grid. A
       C_N loop that oscillates after the kick and locks to the LO at
       fLO/5 = 480 MHz sits on the grid, and so do its LO products, so an
       oscillating tile passes. Our 500 ns DFT has no off-grid bin at all.
     - Yes, by arithmetic reading: 480 MHz = 240 x 2 MHz, and its LO products
       1920 and 2880 MHz lie on the grid too.
     - None; arithmetic reading.
     - After the kick decays, fail on any tone other than DC and multiples of
       2.4 GHz, on or off the 2 MHz grid, read at nodes A to D and at OUTP and
       OUTN, from a record that has off-grid bins (for example a longer window
       or a denser DFT).
     - Built. benches/stability.sp kicks node C at 350 ns, mid-window, and
       ``diode-mirror-sizer stability`` reads every 2 MHz bin and a Hann
       scan at half-bin steps at the six nodes. Its unit tests fail a tone
       2% over the threshold at 480 MHz and at 481.3 MHz and pass one 2%
       under. The kick's own response lies inside the window, so the
       threshold stands above it (Mixer netlist and benches, Stability
       bench).
   * - 2
     - The rows reach -40 C only with fast devices at 1.98 V and 125 C only
       with slow devices at 1.62 V, and never move the resistors on their own.
       A tile with 12.5 dB of gain at ss_hot passes, but with R_L 15% low
       there it has 11.1 dB, under the 12 dB limit, and the crossings study
       only reports it. Fast, 125 C, 1.98 V is left out, and start-up is never
       run at slow, -40 C, 1.62 V.
     - Yes, by arithmetic reading: R_L 15% low costs 20 log10(0.85) =
       -1.41 dB.
     - None; arithmetic reading.
     - The crossings become an own test that fails outside the
       specification's limits. It includes fast, 125 C, 1.98 V, and the
       resistors at their low and high values at each crossing. The sizer
       sizes for the crossings. Any start-up bench also runs at slow, -40 C,
       1.62 V.
     - Not built yet, listed in signoff/pending under release2:crossings.
       Runs with R_L's body at its card value already fail the gain and IIP3
       rows at crossings the benches' corners leave out.
   * - 3
     - Only the IIP2 rows use mismatch samples, and mc200 runs only the
       two-tone bench, which prints neither gain nor supply current. A direct
       10 uA replica of M1 (0.8 mA in 40 um) is 0.5 um wide, with about 12 mV
       of threshold spread at minimum length. With gm/I near 11 per volt the
       current of M1 and M2 spreads about 13% at one sigma, so at 2.5 sigma
       the 1.6 mA grows by about 0.5 mA and a tile at its 2.0 mA target
       exceeds 2.5 mA. The opposite error lowers gain.
     - Yes, and the probe shows it worse than the case says. The replica's
       threshold spreads by 44 mV, not 12 mV, because the kit scales the
       offset of a short, narrow device. M1's current spreads by 35% at one
       sigma. At 2.5 sigma the current of M1 and M2 rises by 1.6 mA with a
       replica each and by 2.3 mA with one shared replica, from the probe's
       1.31 mA a side. The narrow replica also mirrors 131 times 10 uA
       instead of 80 times.
     - Replica probe in benches/probes, 200 samples at tt, 27 C, seed 1.
     - The two-tone mismatch runs also print gain and mean supply current,
       and an own check fails when any sample is outside the specification's
       gain and supply-current limits. No extra runs are needed. The bias
       study sizes the replica for mismatch and does not use a direct
       0.5 um replica.
     - The sizer sizes the replica from the kit's threshold cards so that
       M1's current 2.5 sigma up keeps the supply within the limit and 2.5
       sigma down keeps the gain 1.5 dB over it, at every corner.
       ``diode-mirror-sizer compare-replica`` in ``make test`` runs 200
       fixed-seed samples of the bias chain at tt and holds the predicted
       sigma within 20% of theirs, and
       ``replica_one_step_too_small_refused`` in tests/sizing.rs refuses a
       replica one finger too small. In the CI run of that check the
       prediction was 11.8% and the samples gave 12.0%, with one replica
       finger of 2.07 um. Every two-tone run, each mismatch sample
       included, prints its own gain and supply current as gain_twotone_db
       and idd_twotone_ma. The check of every sample against the limits is
       not built yet, listed in signoff/pending under release1:mc200.

Gate feeds
----------

The six gate feeds are one res_xhigh_po_1p41 segment each: RG1 and RG2 from
main_bias, RG1a and RG2a from auxiliary_bias and RLOP and RLON from
switch_bias. The kit evaluates the body of each as an expression of its node
voltages, which makes the feeds about half of a two-tone run. One design
reviewer, who saw the specification, the plan and the tile as sized at
e9eef21, weighed cheaper feeds within the specification's four devices. The
rule was that a feed changes only where no figure worsens.

Every variant was compared with the drawn tile with its six feeds moved to
the end of the subcircuit, so that all other devices draw the same mismatch
values in both. The runs were ``signoff run signoff/mixer.toml --only spec``
on a copy of the tile for each variant, and one-core ngspice runs of the tt
nominal two-tone deck. We change no feed.

.. list-table:: Table 4. Findings of the review of the gate feeds
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Outcome
     - Test or run
   * - 1
     - An nfet_01v8 feed with its gate at VDD varies far more over the corners
       than the resistor. At main_bias, w=0.42 l=1 reads 19.0 kOhm at
       ff_cold, 58.1 kOhm at tt and 320 kOhm at ss_hot, a spread of 17 times.
       The resistors read 11.86, 38.45 and 23.68 kOhm at every corner within
       0.2%, and the gates' RC of 15.4 to 17.5 ns leaves 1.14 times of room
       to 20 ns. No nfet size keeps both the RC and today's loading.
     - high
     - No transistor feed on the RF gates.
     - A 1 mV DC run through each feed at every corner's bias, temperature
       and supply.
   * - 2
     - nfet RF feeds sized for the RC (main w=7 l=0.5, auxiliary w=0.7 l=1)
       lose 0.07 to 0.13 dB of gain at every corner. IIP3 falls at four
       corners, at fs from 7.90 to 3.33 dBm. The worst IIP2 falls at every
       corner, at tt from 29.88 to 16.47 dBm. Sample 2 drops by 14.7 to
       15.5 dB at all five corners, so the feed pair's own mismatch and
       nonlinearity make the IM2. The run took 10.5 s against 12.7 s.
     - high
     - Rejected.
     - The spec runs of the baseline and of this variant, against the
       baseline with the feeds' ends swapped, whose samples moved by -0.10 to
       +0.25 dB.
   * - 3
     - nfet feeds on the auxiliary gates only leave the gain alone, but IIP3
       changes by -0.93, -0.30, +0.80, -0.68 and -1.58 dB at tt, ff_cold,
       ss_hot, sf and fs. Single IIP2 samples move by -25.3 to +23.3 dB.
       The run took 12.5 s against 12.7 s, within the timing's spread.
     - medium
     - Rejected.
     - The spec run of this variant.
   * - 4
     - An nfet_01v8 of w=0.42 l=1 with its gate at VDD on the LO gates is
       nearly off at switch_bias (1.08 to 1.25 V), 11.9 MOhm at tt and
       5 GOhm at fs. IIP2 fell to -1.44 dBm and IIP3 to -10.6 dBm. A pfet
       with its gate at VSS reads 112 kOhm to 1.5 MOhm there.
     - high
     - No transistor feed on the LO gates.
     - The DC feed runs and a one-core two-tone run at tt.
   * - 5
     - The feeds cost time a model evaluation, not in extra time points.
       Every variant took 46,087 time points and about 164,000 iterations.
       Medians of one-core tt runs were 12.7 s as drawn, 9.9 s with the four
       RF feeds ideal, 11.0 s with the two LO feeds ideal and 7.7 s with all
       six ideal. The ideal feeds were diagnostics only.
     - medium
     - The feeds stay. CI time is cut by running the steps side by side
       and by tests that read make's records instead (Mixer netlist and
       benches, Budget).
     - Timed runs of the tt nominal deck on one core, three or four each.
   * - 6
     - The nominal IM2 is not settled after the bench's 100 ns lead-in.
       Recorded again from 600 to 1100 ns, the nominal IIP2 moves from
       79.3 to 114.7 dBm at tt and similarly at the other corners, while gain,
       supply current and IIP3 stay within 0.03 dB. The LO gates still move
       by 7 to 35 uV, since switch_bias sees 22 to 32 kOhm at DC, and holding
       switch_bias does not remove all of it. The fine run has the same
       lead-in, so the convergence goal passes. The worst samples, which set
       the IIP2 row, hold within 0.5 dB.
     - medium
     - Open. The nominal IM2 readings at tt are not to be trusted until the
       lead-in is lengthened or the start-up removed.
     - The two-tone deck recorded twice at every corner, nominal and two
       samples.
   * - 7
     - The order of the instances alone moves the worst IIP2 at tt from
       32.79 dBm (sample 14) as drawn to 29.88 dBm (sample 10) with the feeds
       last, at an identical nominal.
     - medium
     - Variants are compared only with the same draw order.
     - The spec runs of the tile as drawn and of the baseline.
   * - 8
     - With R_L at its hot card value of 1009 Ohm in place of the 1293 Ohm
       the plain bench holds, the conv bench at ss_hot gives 12.46 dB against
       14.13 dB. With R_L at its cold value, ff_cold gives 19.49 dB and
       32.4 MHz against 18.35 dB and 37.2 MHz. With their tc honoured, the
       gate feeds would be about 17% higher at -40 C, which by hand puts the
       main gate's common-mode RC near 21.8 ns.
     - high
     - Known, and the subject of the issue that holds the load resistor at
       its real temperature.
     - conv runs at ss_hot and ff_cold with R_L lengthened or shortened to
       its card value, as diagnostics.
   * - 9
     - The plan holds every bias RC at 20 ns or less, and the sizer checks
       each gate's differential RC and each bias node's RC apart. The gate AC
       runs read the main gates' common-mode RC, through the feeds and
       main_bias together, at 19.1 to 20.7 ns over the corners, over 20 ns at
       ss_hot. The differential RC is 15.4 ns.
     - medium
     - Open. The sizer's RC check should take the feed and its bias node in
       series.
     - Gate AC runs, differential and common mode, at every corner.
