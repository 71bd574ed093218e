Mixer netlist and benches
=========================

The mixer gets its first measured figures from two plain ngspice decks that
signoff runs on the schematic at every corner of the specification. The
netlister writes the whole tile from the sizing record, and the benches drive
it as the receiver would, with an ideal differential RF source at the pins, a
2.4 GHz LO and IREF. doc/schematic_results.rst holds the figures of the last
run, generated from signoff's tables.

Mixer netlist
-------------

``diode-mirror-sizer netlist mixer`` writes build/netlist/mixer.spice, the
subcircuit ``mixer``, from the same record that draws the mirror array and
the switching quad. ``make`` writes it with the cells' views.

.. list-table:: Ports of the mixer
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, and ground and substrate
   * - RFP, RFN
     - input
     - RF, through the MiM coupling capacitors of M1, M2, M1a and M2a
   * - LOP, LON
     - input
     - LO, through the MiM coupling capacitors of the switch gates
   * - IREF
     - input
     - 10 uA sunk into the tile, the input of the bias network
   * - OUTP, OUTN
     - output
     - baseband, DC-coupled

Every element of the tile is a kit device: nfet_01v8 and pfet_01v8 for the
transistors, res_xhigh_po for R_L, res_xhigh_po_1p41 for the gate resistors,
and cap_mim_m3_1 for C_N, C_L and the coupling capacitors. The tile holds M1,
M2, M1a, M2a, the mirrors M3a to M6a, C_N from A to C and from B to D, the
switching quad, R_L and C_L on each output, the coupling capacitors with
their gate resistors, and the mirrored IREF network with its three replicas
(Operating point sizer, Bias network).

The netlist writes each device in the form that keeps the kit's corner and
mismatch models right and the two-tone run short.

- Each transistor is one kit instance at its finger's width with nf=1, m equal
  to its finger count and mult equal to it too, as in
  ``XM1 A main_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=20 mult=20``.
  The kit scales a device's corner shift and its threshold mismatch by factors
  of the instance's own w, so the total width with nf set to the finger count
  read the fingers' current only at tt (design review, finding 22). m repeats
  the finger exactly in ngspice, and mult divides the mismatch term as that
  many fingers would. tests/forms.rs holds M1, M3a, M5a and a switch to one
  instance a finger at all five corners and in sigma.
- Each side's R_L is one generic res_xhigh_po whose width is the sum of its
  drawn 5.73 um segments and whose length is theirs, never written with m=,
  which ngspice drops on the kit's resistor. tests/forms.rs holds it to the
  segments in value at every corner and in sigma.
- Each gate resistor is one res_xhigh_po_1p41 segment as long as the units it
  replaces. The inner heads drop out, so a gate resistor of 13 units reads
  1.5% low, to the safe side of the bias RCs.
- The sizer refuses a tile whose netlist holds more than 10 kit resistors.
  The mixer holds 8 and the conventional tile 6.
- The cells' LVS netlists keep one instance a finger.

tests/forms.rs holds the readings of one deck a corner with each form beside
one instance a finger, and of four Monte Carlo decks at tt_mm with 200 copies
of each transistor form and 300 of each R_L form, seeds 1 to 4. The readings
are committed in tests/cases/forms with a fingerprint of their decks, so a
changed deck fails until ``READINGS=write cargo test --release --locked
--test forms`` writes them again. In its run at this landing
(``cargo test --release --test forms -- --nocapture``) the merged form gave
the fingers' current to 0.000% at every corner, where the old total-width form
of M1 read 7.4% low at ff_cold, 5.8% high at ss_hot, 9.6% low at sf and 16.2%
high at fs. The collapsed R_L read 0.26% to 0.29% under its two segments.

.. list-table:: Relative current sigma over the Monte Carlo decks of tests/forms.rs
   :header-rows: 1

   * - Device
     - One instance a finger
     - Merged
     - Old total-width form
   * - M1
     - 2.491%
     - 2.494%
     - 1.809%
   * - M3a
     - 1.670%
     - 1.739%
     - 1.617%
   * - M5a
     - 6.652%
     - 6.462%
     - 6.846%
   * - M3, a switch
     - 4.552%
     - 4.908%
     - 4.093%
   * - R_L, one side
     - 0.494%, the segments
     - 0.521%, collapsed
     - 0.503%, the sizer's prediction

The test holds the merged sigma within 15% of the fingers' and the collapsed
R_L's within 15% of the segments', and the sizer's predicted sigma within 20%
of the segments'. Two sigmas of 200 samples each scatter about 7% apart, so
15% is near two of their sigmas, and about one fixed seed in eight fails one
of the four devices. An earlier form of the test, one deck of every copy at
seed 1, read M1's merged sigma 18.6% over the fingers' and failed. We split
the samples over four decks because that deck took 750 s, and the split passes.
The test catches the old form of M1 (27% low), and it does not catch the old
form of the switch at these seeds (10% low, where the card's width factors put
about 21%).

The kit's res_xhigh_po body is a resistor whose value is an expression of its
node voltages, and one instance costs a two-tone run about as much as four or
five transistors (design review, finding 21). The tile held 20 of them when
R_L was seven strings a side.

``diode-mirror-sizer netlist conventional`` writes the conventional tile with
the same ports. It leaves out M1a, M2a, the mirrors, C_N, M1a's coupling
capacitors and gate resistors, and the MP2 and MR2 branch of the bias
network. Its M1 still carries the mixer's I1, since the equal-current rule
belongs to the conventional reference study.

Benches
-------

The decks live in benches/ and share five include files. drive.inc holds the
supply, IREF, the LO and the tile, tones.inc reads tones from the record, and
twotone.inc works out the two-tone figures. kick.inc and record.inc belong to
the stability bench. signoff pastes the includes into
each run's deck and adds the kit's models, the corner's temperature and
supply, and the seed.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - conv
     - 2.402, 2.420 and 2.436 GHz at -40 dBm each
     - gain_db, bw_mhz, idd_ma, and gain_20_db and gain_36_db beside them
   * - twotone
     - 2.402 and 2.406 GHz at -30 dBm each
     - iip2_dbm, iip3_dbm, gain_twotone_db, idd_twotone_ma, im2_dbv, im3_dbv
   * - twotone_fine
     - as twotone, at half the largest step and tight tolerances
     - the same
   * - tone_first, tone_second
     - 2.402 GHz alone, and 2.406 GHz alone, at -30 dBm
     - bin4_uv, the 4 MHz output, and tone_mv, the tone's own output
   * - stability, stability_fine
     - LO alone, RF at its DC, a current kick into node C
     - the largest unexpected tone of each node, worst_dbv and threshold_ratio

In every bench the LO is a 2.4 GHz sine of 600 mV peak on each of LOP and
LON in opposite phase, reaching the switch gates through the tile's own
coupling capacitors. The RF source is ideal and differential, half the
amplitude on each of RFP and RFN. The input power of one tone is that of its
differential peak voltage in 50 Ohm, so -30 dBm is 10 mV and -40 dBm is
3.162 mV. IREF is an ideal 10 uA source from ground into the pin, so the
supply current counts the tile alone. Every tone lies on the 2 MHz grid.

- gain_db is the 2 MHz output over the input tone, and the two-tone bench
  gives its own as gain_twotone_db at -30 dBm.
- bw_mhz is the -3 dB frequency of a single pole fitted through the gains at
  2, 20 and 36 MHz, a least-squares line through 1/G^2 against f^2.
- idd_ma is the mean current from VDD over the record.
- iip2_dbm is the input power plus the mean of the 2 and 6 MHz outputs over
  the 4 MHz IM2, in dB.
- iip3_dbm is the input power plus half the ratio of the 6 MHz output over
  the 10 MHz IM3 (2 f2 - f1), in dB.

Record and DFT
--------------

A run starts from the operating point and saves only OUTP, OUTN and the
supply current. It settles for 100 ns, five times the 20 ns bound that the
sizer holds every bias RC to, and then records exactly 500 ns. ``linearize``
puts the record on a grid of one sixteenth of the LO period, 19,201 points,
and tones.inc drops the last point, which repeats the first. A tone's
amplitude is twice the magnitude of the mean of v(t) e^(-j 2 pi f t) over the
19,200 samples, written as the ngspice function ``tone``. tones.inc fails the
run, with a line starting ``error:``, when the record does not hold 19,201
points or a tone read is off the 2 MHz grid.

The largest step is a thirty-second of the LO period, half the sample
interval. At that step and reltol 1e-4 no time point is rejected, so the
simulator steps at a fixed interval. We counted the rejected points in the
nominal tt run and in three more runs of the same signoff run (ff_cold, ss_hot
sample 12 and fs sample 5), and found none in any.

Convergence
-----------

The two-tone bench steps at a thirty-second of the LO period, half the sample
interval, with reltol 1e-5 and trtol 70. With those settings no time point is
rejected, so the simulator steps at a fixed interval on the sampling grid. The
tone benches tone_first and tone_second run with the same settings, and the
conversion bench, whose gain barely moves with them, keeps reltol 1e-4.

The convergence run is the bench twotone_fine, the same deck at half the
bench's largest step (T_LO / 64) with reltol 1e-6, vntol 1e-9 and chgtol
1e-18, on the same sampling grid, and with trtol 1e7, which holds its step
fixed too. signoff runs it at tt, and two goals hold its IM2 and IM3 readings
within 0.5 dB of the bench's nominal tt run (convergence_im2_db and
convergence_im3_db in signoff/mixer.toml). The rows im2_tt, im3_tt,
im2_fine_tt and im3_fine_tt carry the readings to the goals. They are rows of
ours, stretch rows at tt only, and gate nothing themselves.

We chose these settings in a study on this netlist, for the committed tile
and for the tile sized without C_N (``size --cn 0``). Each run was a
``signoff sim`` of one deck at tt, up to six side by side on the 8 cores
beside other work, so the run times are longer than a run alone. The nominal
IM2 is about 0.22 uV at tt, so 0.5 dB there is a few nV.

- The convergence run as it was, with its step set by the truncation error,
  rejected 24,000 to 74,000 points and was not converged itself. At T_LO / 64,
  T_LO / 96 and T_LO / 128 with the tight tolerances its IM2 moved by up to
  1.45 dB and its IM3 by up to 0.88 dB. Against it the old bench, reltol 1e-4
  at T_LO / 32, missed the IM3 goal on the committed tile (0.77 dB) and both
  goals on the other (0.99 and 0.82 dB).
- Runs at a fixed step agree with each other. With the tight tolerances,
  T_LO / 64 and T_LO / 128 read within 0.05 dB on both tiles, and every
  fixed-step bench from T_LO / 32 to T_LO / 128, trapezoidal or gear, lies
  within about 0.5 dB of them.
- Resampling the raw records of two variable-step runs with a cubic in place
  of ``linearize`` moved the readings by 0.12 dB at most, so the scatter lies
  in the waveform, not in the resampling.

.. list-table:: Two-tone runs against the fixed-step convergence run of the same tile and corner
   :header-rows: 1

   * - Tile
     - Corner
     - Bench settings at T_LO / 32
     - IM2 (dB)
     - IM3 (dB)
     - Run time (s)
   * - committed
     - tt
     - reltol 1e-4
     - 0.21
     - 0.15
     - 52
   * - committed
     - tt
     - reltol 1e-5, trtol 70
     - 0.14
     - 0.15
     - 54
   * - without C_N
     - tt
     - reltol 1e-4
     - 0.44
     - 0.09
     - 50
   * - without C_N
     - tt
     - reltol 1e-5, trtol 70
     - 0.11
     - 0.17
     - 53
   * - committed
     - ss_hot
     - reltol 1e-4
     - 0.47
     - 0.05
     - 43
   * - committed
     - ss_hot
     - reltol 1e-5, trtol 70
     - 0.17
     - 0.05
     - 56

The old bench met the goals against the fixed-step run only thinly, so the
bench takes reltol 1e-5 with trtol 70, for about 5% more run time. The
fixed-step convergence run costs 112 s to 153 s against 256 s to 297 s for
the variable-step one. Only the tight tolerances at T_LO / 32 without a raised
trtol met both goals against the old convergence run on both tiles at tt, at
five times a bench's run time, and it missed the IM2 goal at ss_hot by
1.50 dB, because it shared the old run's pattern of rejected steps.

Single tones
------------

With the specification's tones 2 (f1 - f_LO) equals f2 - f1, so the 4 MHz
bin also holds each tone's own second-order products. tone_first and
tone_second run each tone alone once at tt, and the rows first_tone_bin4_tt
and second_tone_bin4_tt carry their 4 MHz readings into the results beside
the two-tone IM2. The IIP2 row keeps the specification's tones.

Stability bench
---------------

C_N closes a positive-feedback loop through both mirrors, so the sizer holds
its poles to a rule on a small-signal model. The stability bench checks the
tile itself. It drives the tile with the LO and the supply of drive.inc,
holds RFP and RFN at 0 V, and puts a short current pulse into node C, the
inner net ``xdut.c``. It then records nodes A, B, C and D and both outputs
over the usual 500 ns window, with the two-tone bench's step and tolerances,
and writes them to stability.txt. The bench's post script, ``diode-mirror-sizer
stability``, reads that record and prints the figures that signoff judges.

The kick is 100 uA for 26 ps with 13 ps edges, about 3.9 fC, and lifts node C
by about 25 mV at tt. It falls at 350 ns, the middle of the window, where the
Hann window of the check weighs most. The sizing record puts the loop's
poles 81 to 170 MHz out on the negative real axis, and in our runs its
response fell to the record's noise within about 50 ns. A lightly damped or
growing loop would ring on for the rest of the window.

The check takes each node's 19,200 samples and reads two spectra.

- Every 2 MHz bin, by the benches' single-bin DFT, computed for all bins at
  once by a mixed-radix transform that gives the same sums. DC and the LO
  harmonics are dropped, and nothing else, because a tone that repeats in the
  window leaks into no other bin. A tone at f_LO / 5 = 480 MHz lies on this
  grid, so it is read here.
- Every half bin under a Hann window, which catches a tone between bins. A
  tone a quarter of a bin from the nearest half bin reads about 4% low. This
  scan leaves out 40 bins either side of DC and of each LO harmonic, since a
  1 V tone leaks about 10 uV into the scan that far away.

The largest tone over both spectra is the node's figure. The check prints
``tone_NODE_uv`` and ``tone_NODE_mhz`` for each node, ``worst_dbv`` for the
largest of all, and ``threshold_ratio``, that tone over the threshold. A
missing column, a line that is not a row of numbers, a record of other than
19,201 points or off its time grid, and a missing record each stop the check
with an error, so the run prints no figure and signoff fails it.

.. list-table:: Stability figures in signoff/mixer.toml
   :header-rows: 1

   * - Row or goal
     - Figure
     - Corners
     - Bound
   * - stability_a to stability_outn
     - stability.tone_NODE_uv
     - all five
     - none, stretch rows
   * - stability_ratio
     - stability.threshold_ratio
     - all five
     - stretch row
   * - goal stability_threshold_ratio
     - the worst stability_ratio on the schematic
     - all five
     - at most 1
   * - stability_tt, stability_fine_tt
     - worst_dbv of each bench
     - tt
     - none, stretch rows
   * - goal convergence_stability_db
     - their difference
     - tt
     - at most 0.5 dB

stability_fine is the convergence run, at half the step with reltol 1e-6,
vntol 1e-9, chgtol 1e-18 and trtol 1e7, as twotone_fine.

Threshold
~~~~~~~~~

The threshold is 1.5 mV at every node, THRESHOLD in src/stability.rs. We set
it from runs of ``diode-mirror-sizer stability-bench``, which runs the same
deck at the five corners outside signoff, on the tile as sized and on the
planted fault's netlist. ``signoff run signoff/mixer.toml --only
spec,goals,faults`` on 5eafeb0 read the same figures, the sized tile's in its
stretch rows and the fault's in its faults check.

- On the tile as sized, the largest unexpected tone was 190.6 uV, at node C
  and 83 MHz at ss_hot, the kick's own response. The other corners read
  149 to 181 uV there. The sidebands at 2 f_LO +/- 2 MHz on nodes A, B and D
  read about 136 uV at tt, and 40 to 45 uV in the convergence run, so most of
  them come from the step. The outputs read 53 to 108 uV at 2 and 4 MHz.
  At tt the tones at node C and the outputs halved when we halved the kick,
  and those beside 2 f_LO did not move.
- On the planted fault (below), the largest tone was 11.2 mV at ss_hot and
  up to 14.7 mV at fs, at 2 MHz on every corner.

1.5 mV lies 7.9 times over the first and 7.5 times under the second.

Run time
~~~~~~~~

Copies of that signoff run's folders, run on one core of this machine, took
13.5 s for the bench at tt and 21.6 s for the convergence run, and the check
took 0.2 s. A two-tone run takes about 14 s, so the six runs add about 90 s
of one core to the spec check. In the same signoff command on e27545a, on
two cores, the spec check took 759 s and the faults check 145 s, where the
miller_units entry runs the bench at five corners on the clean copy and on
the faulted one.

Planted fault
~~~~~~~~~~~~~

tests/faults/miller_units.patch makes the netlister write forty times the
C_N units of the record, 40 a side in place of 1, and the fault entry
miller_units in signoff/mixer.toml builds it with ``make redraw``. signoff's
goals can't catch a fault, so the entry runs ``diode-mirror-sizer
stability-bench``, which fails when any node reaches the threshold. On the
fault every node does, at every corner.

The faulted loop does not ring. Its record drifts over the window, and the
check reads that drift at 2 MHz. In probe runs at tt with 8, 20, 60 and 150
units a side, the Hann scan read under 40 uV at every node and the grid
scan's largest tones lay at 2 and 4 MHz or beside 2 f_LO, so we found no
count at which the loop rings with the LO switching. The sizer's pole rule
refuses the forty units, as it refuses two
(``planted_fault_count_refused`` in tests/miller.rs).

Tests
~~~~~

The unit tests in src/stability.rs run on synthetic records with no ngspice.

- A tone 2% over the threshold at 480 MHz, on the grid, fails, and one 2%
  under passes. The same holds at 481.3 MHz, between bins.
- DC with LO harmonics of 600 mV, 150 mV, 50 mV and 20 mV passes.
- Of two tones, the larger is the one printed, in both orders.
- A missing node, a garbled line, a short line, a NaN, a short record, an
  empty one and one off its time grid each fail.
- The transform equals the single-bin sum on six bins, and the bench's own
  deck at ss_hot carries the corner's library, temperature and supply.

Second calculations
-------------------

``diode-mirror-sizer compare-benches`` runs in ``make test`` after signoff. It
reads the conversion bench's figures at tt from signoff's values.csv and
works each out a second way, from the sizing record and one ngspice operating
point of the mixer netlist at tt with the bench's DC drive. The run lies in
build/signoff/comparisons.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Tolerance
   * - gain_db
     - the sizer's gain at 2.4 GHz at tt, plus the M1 gate's coupling
       divider
     - 3 dB
   * - idd_ma
     - the drain currents of M1, M2, M1a, M2a, MB1, MR1, MR2 and MRX, every
       branch from VDD to VSS, summed at the operating point, which must
       also meet the operating point's own VDD current within 1%
     - 25%
   * - bw_mhz
     - 1 / (2 pi R_L C_out), with R_L from the operating point's drop over
       the current of the switches whose drains are OUTP, and C_out the
       record's C_L plus the overlap and junction capacitance of those
       switches' drains and the poly-to-substrate capacitance of R_L
     - 25%

A factor of 2 is 6 dB of gain, and +100% or -50% of a current or a bandwidth,
so each tolerance catches it. The supply current's tolerance leaves room for
the LO. Its swing lifts node A's mean from 0.28 V to 0.48 V, and M1, close to
the edge of saturation, then draws about 15% more than at the operating point
(a transient at tt with the LO alone, mean supply current 1.967 mA against
1.710 mA at the operating point).

The checks have tests of their own. Each tolerance is taken just past and just
inside in both directions, the bandwidth formula is held to 1286 Ohm and 3.5 pF
by hand, and a garbled, truncated or NaN values file, one without its tt line,
and an ngspice failure each stop the check (src/comparisons.rs and
tests/comparisons.rs). The DFT has its own test in tests/benches.rs. A
synthetic record of 2 and 6 MHz at 40 mV with 4 MHz at 4 uV, run through
tones.inc with the two-tone bench's transient line, reads each amplitude
within 0.1 dB and the IM2 ratio within 0.5 dB. A record one sample long or
short, a tone off the grid and a bench that composes no tones each fail the
run.

Budget
------

CI runs on two cores, and the specification gives it an hour. ``make test``
runs its steps as one make job a core, as soon as their inputs are there.

- cargo build and the characterisation come first.
- The committed record and the record without C_N are sized side by side,
  with one ngspice run each, while the test binaries compile. Two sizings
  of two runs each on two cores took 394 s, against 298 s with one run each
  and 322 s one after the other (one sizing pair each, cores 2 to 5 of this
  machine, at 9844214).
- signoff starts as soon as the committed record's views are drawn. cargo
  test, the N sign check and the own checks share the cores with it.
- Inside the sizer every ngspice run takes one of a set of slots, one a
  core. Each corner goes through its cancellation rounds on its own. The
  constant-gm runs wait for the replica and run beside the second
  small-signal pass, so a point refused for its supply or its replica runs
  none of them.
- The bias chain's 200-copy Monte Carlo runs as four decks of 50, seeds 1
  to 4, side by side.
- No test sizes the tile. Tests read make's records, and readings that make
  does not write are committed in tests/cases.

One two-tone run at tt on one core of this machine took 11.7, 13.9 and
14.0 s, three runs of ``signoff sim signoff/mixer.toml twotone --corner tt
--schematic --samples 0`` at e9eef21 beside other work on other cores. The
gate feeds stay as drawn, since the review of the gate feeds found no
cheaper feed that leaves every figure as it was (Design review, Gate feeds).

A copy of signoff's run folder twotone/tt_sample_1 from a CI run of 2ffc7f6
took 14.8 s on one core beside other work. Its ngspice accounting (``rusage
all``) gave 46,087 time points without a rejected one, and 10.4 s of the
13.7 s of analysis went to loading the devices, not to the matrix.

We ran ``.ci/run`` on a clean clone of 64a158e with env -i, an empty HOME
and taskset to two cores. It passed, SIGNOFF OPEN, in 1,415 s (23.6
minutes). Each step printed its time through GNU time, and signoff's
report.json gives its checks' times. The steps overlap, so their times add
up to more than the run.

.. list-table:: The steps of the CI run of 64a158e on two cores
   :header-rows: 1

   * - Step
     - Clock (s)
     - CPU (s)
   * - cargo build
     - 45
     - 77
   * - characterisation
     - 28
     - 38
   * - compile of the test binaries
     - 53
     - 40
   * - ``size``, committed record, one run at a time
     - 320
     - 306
   * - ``size --cn 0``, one run at a time
     - 347
     - 325
   * - cargo test
     - 35
     - 30
   * - the numpy check, compare-gm, compare-bias and compare-replica
     - 24
     - 26
   * - the N sign check, 3 runs
     - 323
     - 306
   * - ``signoff run``, of which the spec 959 and the fault copies 34
     - 1004
     - not printed
   * - compare-benches and the schematic report
     - 4
     - 4

A clean clone of 626450a, the commit before this work, ran at the same time
on two other cores of the same machine, with env -i, an empty HOME and its
own Makefile. It passed in 2,163 s (36.0 minutes), and its signoff spec took
791 s. The same commit took 3,365 s on the machine the plan's budget was
drawn up on, and its spec 1,224 s there, so that machine is about 1.55 times
slower than this one.

- cargo test took 35 s in the CI run, against 212 s in a CI run of 2ffc7f6
  on the same machine earlier that day. No test sizes the tile. The tests
  that ran decks of the tile, its bias chain or its reference now read
  committed readings. The two design refusals of tests/sizing.rs still
  size up to the bias step, in 5.2 s and 16.5 s on one core at 64a158e.
- The run is bound by its CPU time, not by the order of its steps. Our own
  steps took 1,152 s of CPU, which leaves signoff at most 1,680 of the
  2,830 core-seconds that the run had.
- The N sign check's three runs take about 100 s each on one core, against
  14 s for a two-tone run. At its tolerances the step control takes 287,454
  time points and rejects 99,482 more (``rusage all`` in a copy of the
  m3a_5 deck of the CI run above). We ran copies of the three decks with a
  fixed step, trtol at 1e7, and at the study's convergence setting, T_LO/64
  with the step control. At T_LO/32 fixed, the reading without M3a lay
  5.1 dB off the convergence setting's and Re z no longer changed sign
  between 5 and 6 fingers. At T_LO/64 fixed, a run took 30 s, but the
  crossing moved to 5.88 fingers, against 5.78 as run and 5.69 at the
  convergence setting. The check keeps its setting.
- Scaled by 1.55, the run would take about 36.7 minutes on the plan's
  machine, over the 35 minutes that leave room for Release 2. What is left
  is signoff's 113 runs, the two sizings and the N sign check. The plan
  closes the budget on that machine only with a cheaper two-tone run, and
  the review of the gate feeds found no cheaper feed that leaves every
  figure as it was (Design review, Gate feeds).

Findings
--------

The figures here come from the same run as doc/schematic_results.rst, a
``signoff run signoff/mixer.toml --only spec,goals`` of this netlist, and the
node voltages from the operating points in its run logs. Against the run
before the transistors took their finger width and R_L its wide segments,
every row moved.

.. list-table:: Worst figures of the two runs
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - gain at ss_hot (dB)
     - 14.11
     - 14.13
   * - gain at ff_cold (dB)
     - 17.87
     - 18.35
   * - IIP3, worst corner (dBm)
     - 1.39 at ff_cold
     - 2.23 at ff_cold
   * - supply current, worst corner (mA)
     - 2.11 at fs
     - 2.07 at ff_cold
   * - bandwidth, worst corner (MHz)
     - 37.26 at sf
     - 37.11 at sf
   * - IIP2, worst sample (dBm)
     - 21.57, fs sample 12
     - 29.74, ss_hot sample 9
   * - IIP2 samples under 50 dBm
     - 66 of 100
     - 67 of 100

The run also changed the two-tone settings and R_L's form, so the shifts are
not the transistors' alone. The corners where the old form read M1's current
furthest off, 7% to 16% (tests/forms.rs), moved most. The gain at sf rose by
0.43 dB and at ff_cold by 0.48 dB, against 0.14 dB at tt, and IIP3 at ss_hot
rose from 2.07 dBm to 4.50 dBm and at sf from 2.82 dBm to 6.19 dBm.

- IIP2 misses its 50 dBm on the schematic at every corner. The worst sample
  is 32.8 dBm at tt (sample 14) and 29.7 dBm at ss_hot (sample 9), and 67 of
  the 100 samples lie under the limit, with medians from 43.2 dBm at ss_hot
  to 47.4 dBm at ff_cold. The matched tile gives 74.7 to 88.3 dBm.
- Mismatch moves node A. The switch gate bias comes from the replica stack
  MRS over MRX, and MRX, an M1 finger at MR1's gate, sits in saturation, so
  its drain takes whatever voltage balances its current against MP3's. Over
  the 20 tt samples node A lies between 0.14 V and 0.58 V against 0.28 V
  nominal. Under 0.24 V M1 leaves saturation, and over about 0.45 V the
  switches run short of headroom, where sample 14 (node A at 0.55 V) gives
  32.8 dBm and sample 4 (0.56 V) an IIP3 of -7.9 dBm.
- The stack is not the only cause. In a probe of the netlist before this one
  (benches/probes, Switch gate bias) we ran the 20 tt samples again with an
  ideal source holding the switch gates at their nominal 1.163 V in place of
  MP3, MRS and MRX. Node A then stayed between 0.24 V and 0.32 V, and the
  worst IIP3 rose to -0.7 dBm, but the worst IIP2 only rose from 23.9 dBm to
  39.4 dBm, with 13 of the 20 samples still under 50 dBm. The probe was not
  run again on this netlist.
- The IIP3 row holds the nominal runs only, and its worst is 2.2 dBm at
  ff_cold. Over the samples IIP3 falls as low as -9.0 dBm (ff_cold sample 4),
  and the supply current rises to 2.40 mA (ff_cold sample 9). The
  specification's rows judge neither, and holding every sample's gain and
  current belongs to the 200-sample Monte Carlo.
- The gain is 14.1 dB at ss_hot, 2.1 dB over the limit, with R_L's body at
  its tnom value, since ngspice drops the body's temperature coefficients.
  At 125 C the card puts the body about 22% lower, about 2 dB of gain.
- The supply current is 1.91 to 2.07 mA over the corners, 0.25 mA over the
  operating point's 1.71 mA at tt, because the LO lifts node A and with it
  M1's current (Second calculations).
- At tt each tone alone puts 0.30 uV and 0.32 uV into the 4 MHz bin, against
  0.23 uV with both tones. The nominal IIP2 at tt is therefore set by each
  tone's own products, and on the schematic only a mismatched tile brings the
  IM2 of the pair above them.
