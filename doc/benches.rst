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
transistors, res_xhigh_po_1p41 for R_L and the gate resistors, and
cap_mim_m3_1 for C_N, C_L and the coupling capacitors. The tile holds M1, M2,
M1a, M2a, the mirrors M3a to M6a, C_N from A to C and from B to D, the
switching quad, R_L and C_L on each output, the coupling capacitors with
their gate resistors, and the mirrored IREF network with its three replicas
(Operating point sizer, Bias network).

Two choices keep a two-tone run within the budget.

- Each transistor is one kit instance with nf equal to its finger count and w
  the width of all its fingers. In ngspice that gives the current of the same
  count of separate fingers to seven digits (probe at tt, 0.8 V on the gate),
  and the kit draws its mismatch once over the whole area, which is what the
  fingers give on average. The LVS netlists of the mirror array and the
  switching quad keep one instance a finger.
- Each series string of R_L and each gate resistor is one res_xhigh_po
  segment as long as the units it replaces. The inner heads drop out, so a
  string of three units reads 8889 Ohm against 8990 Ohm for three units in
  series (1.1% low), and a gate resistor of 13 units 1.5% low, in an ngspice
  operating point at tt with 1 V across. R_L is seven such strings a side.
  Both errors lie to the safe side of the headroom and the bias RCs, and cost
  0.1 dB of gain against the sizer's prediction.

The kit's res_xhigh_po body is a resistor whose value is an expression of its
node voltages, and ngspice evaluates it at about 8 us a Newton iteration. With
the record's 92 unit segments and one instance a finger, a two-tone run at tt
took 110 s. In a 100 ns probe of that netlist the analysis took 17.2 s, and
3.7 s with ideal resistors in place of the segments. With 20 segments and one
instance a transistor the run takes 37 s. Fewer and wider R_L segments would
roughly halve it again, which is a change to the sizer's R_L rule and not
made here.

``diode-mirror-sizer netlist conventional`` writes the conventional tile with
the same ports. It leaves out M1a, M2a, the mirrors, C_N, M1a's coupling
capacitors and gate resistors, and the MP2 and MR2 branch of the bias
network. Its M1 still carries the mixer's I1, since the equal-current rule
belongs to the conventional reference study.

Benches
-------

The decks live in benches/ and share three include files. drive.inc holds the
supply, IREF, the LO and the tile, tones.inc reads tones from the record, and
twotone.inc works out the two-tone figures. signoff pastes the includes into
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

At a largest step of one sixteenth of the LO period and reltol 1e-4, the step
the sampling grid suggests, the tt run rejected 8,693 time points and read
the 4 MHz IM2 16.3 dB high and the 10 MHz IM3 7.0 dB low against a run at a
sixty-fourth of the period with reltol 1e-6, vntol 1e-9 and chgtol 1e-18.
We tightened the bench's settings in probes at tt on the nominal tile.

.. list-table:: The tt two-tone run at several settings, against the reference run
   :header-rows: 1

   * - Largest step
     - Options
     - Rejected points
     - IM2 (dB)
     - IM3 (dB)
     - Run time (s)
   * - T_LO / 16
     - reltol 1e-4
     - 8,693
     - +16.3
     - -7.0
     - 33
   * - T_LO / 16
     - reltol 1e-5
     - 31,060
     - +2.6
     - +3.1
     - 78
   * - T_LO / 32
     - reltol 1e-4
     - 0
     - -0.2
     - +0.2
     - 41
   * - T_LO / 32
     - reltol 1e-5
     - 21,418
     - -4.3
     - -0.6
     - 77
   * - T_LO / 64
     - reltol 1e-6, vntol 1e-9, chgtol 1e-18
     - 54,222
     - reference
     - reference
     - 237

Eight probes ran side by side on the 8 cores, so their run times are longer
than a run alone. A tighter reltol alone makes the reading worse, because the
rejected steps put the time points off the sampling grid, and ``linearize``
then interpolates. The bench therefore steps at T_LO / 32 with reltol 1e-4,
which costs about a tenth more than T_LO / 16 (153,248 Newton iterations
against 139,702).

The convergence run is the bench twotone_fine, the same deck at half the
bench's largest step (T_LO / 64) with reltol 1e-6, vntol 1e-9 and chgtol
1e-18, on the same sampling grid. signoff runs it at tt, and two goals hold
its IM2 and IM3 readings within 0.5 dB of the bench's nominal tt run
(convergence_im2_db and convergence_im3_db in signoff/mixer.toml). The rows
im2_tt, im3_tt, im2_fine_tt and im3_fine_tt carry the readings to the goals.
They are rows of ours, stretch rows at tt only, and gate nothing themselves.

Single tones
------------

With the specification's tones 2 (f1 - f_LO) equals f2 - f1, so the 4 MHz
bin also holds each tone's own second-order products. tone_first and
tone_second run each tone alone once at tt, and the rows first_tone_bin4_tt
and second_tone_bin4_tt carry their 4 MHz readings into the results beside
the two-tone IM2. The IIP2 row keeps the specification's tones.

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

One two-tone run on the schematic takes 37 s on one core at tt (``signoff
sim signoff/mixer.toml twotone --corner tt --schematic --samples 0`` pinned
to one core, 4 s of it the kit's parse). That is almost twice the 20 s that
the plan gives an extracted run, and the kit's resistor segments take about
90% of it (Mixer netlist). A whole ``signoff run signoff/mixer.toml`` on the
8 cores of this machine made 113 runs in 12 min 20 s, with 72 min of CPU
time. twotone takes 105 of them, the nominal run at five corners and 20
mismatch samples at each, and twotone_fine alone takes about 220 s. In a run
of .ci/run on a clean clone pinned to 2 cores, signoff's spec check took
39 min and the whole run 49 min, of the 60 min that CI may take. The next
benches need the faster R_L of the Mixer netlist section, or they will not
fit.

Findings
--------

The figures here come from the same run as doc/schematic_results.rst, and
the node voltages from the operating points in its run logs.

- IIP2 misses its 50 dBm on the schematic at every corner. The worst sample
  is sample 12 at every corner, 21.6 dBm at fs and 23.9 dBm at tt, and 66 of
  the 100 samples lie under the limit, with medians from 41.8 dBm at ss_hot
  to 50.7 dBm at sf. The matched tile gives 74 to 88 dBm.
- Mismatch moves node A. The switch gate bias comes from the replica stack
  MRS over MRX, and MRX, an M1 finger at MR1's gate, sits in saturation, so
  its drain takes whatever voltage balances its current against MP3's. Over
  the 20 tt samples node A lies between 0.14 V and 0.58 V against 0.28 V
  nominal. Under 0.24 V M1 leaves saturation, and over about 0.45 V the
  switches run short of headroom, where sample 12 (node A at 0.52 V) gives
  23.9 dBm and sample 6 (0.58 V) an IIP3 of -8.3 dBm.
- The stack is not the only cause. In a probe (benches/probes, Switch gate
  bias) we ran the 20 tt samples of that run again with an ideal source holding the switch gates at their
  nominal 1.163 V in place of MP3, MRS and MRX. Node A then stayed between
  0.24 V and 0.32 V, and the worst IIP3 rose to -0.7 dBm, but the worst IIP2
  only rose from 23.9 dBm to 39.4 dBm (sample 5), with a median of 48.4 dBm
  and 13 of the 20 samples still under 50 dBm. The rest of the tile's
  mismatch, in the switches, the mirrors and R_L, turns enough IM2 into the
  differential output to miss the row on its own.
- The IIP3 row holds the nominal runs only, and its worst is 1.4 dBm at
  ff_cold. Over the tt samples IIP3 falls as low as -8.3 dBm, which the
  specification's rows do not judge.
- The gain is 14.1 dB at ss_hot, 2.1 dB over the limit, with R_L's body at
  its tnom value, since ngspice drops the body's temperature coefficients.
  At 125 C the card puts the body about 22% lower, about 2 dB of gain.
- The supply current is 1.82 to 2.11 mA over the corners, up to 0.38 mA
  (at fs) over the sizer's prediction, because the LO lifts node A and with
  it M1's current (Second calculations).
- At tt each tone alone puts 0.29 uV and 0.30 uV into the 4 MHz bin, against
  0.22 uV with both tones. The nominal IIP2 at tt is therefore set by each
  tone's own products, and only a mismatched tile brings the IM2 of the pair
  above them.
