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
     - the transconductor of the record, with its C_N where it has one, and the quad, the LO at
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

The full study ran on the committed tile, which has no C_N, with
``diode-mirror-sizer n-sweep ... -j 4`` beside a signoff run, 300 transient
runs in 36 min. doc/n_sweep.rst gives every reading.

.. list-table:: M3a fingers, predicted and swept, on the committed tile
   :header-rows: 1

   * - Corner
     - Tile, LO on
     - Summed drain, LO on
     - Tile, LO at DC
     - Tile, low offset
   * - tt
     - 16.94 / 17.30
     - 9.39 / 9.43
     - 15.02 / 15.04
     - 24.07 / 24.08
   * - ff_cold
     - 18.16 / 20.25
     - 10.26 / 10.81
     - 17.85 / 17.93
     - 28.22 / 28.24
   * - ss_hot
     - 13.70 / 13.27
     - 7.50 / 7.25
     - 9.42 / 9.43
     - 18.73 / 18.74
   * - sf
     - 21.09 / 22.07
     - 12.29 / 12.89
     - 18.55 / 18.59
     - 30.79 / 30.81
   * - fs
     - 13.71 / 13.55
     - 7.23 / 7.00
     - 12.08 / 12.09
     - 19.12 / 19.12

- Nine of the ten binding sweeps lie within 0.98 fingers of their own
  prediction and nearer it than the other stage's.
- The tile at ff_cold fails the proof. Its optimum lies 2.09 fingers above
  the prediction. The study on the earlier tile with the plan's 20 uA/um
  switches had it 0.52 fingers away. The larger switches are the change
  between the two, and we have not found why the LO-on model misses there.
- The diagnostic forms, with the LO held, lie within 0.08 fingers. The LO-on
  forms carry the error of the quasi-static LO states.
- The nulls are 29 to 46 dB deep against no M3a.
- The summed-drain sweep at tt misses the convergence check by +0.61 dB at its
  null. At 9 fingers the reading's magnitude is 1.62e-8 A at T_LO / 32 and
  1.74e-8 A at T_LO / 64 in the study, and 1.40e-8 A at T_LO / 128 with the
  same tolerances in a run of the study's deck by hand, so a finer step does
  not settle it. The reading there lies about 29 dB
  under the reference without M3a. ``make test`` runs it as a listed miss
  (tests/cases/n_sweep_misses.toml).
- With the diode's second-order term of the sign of Eq. (A.17), the tile's
  LO-on prediction at tt is 13.24 fingers, 4.06 fingers from the swept 17.30.
  The sweep supports our sign at every corner.
- The low-offset reference at tt reads M1's own IM2 within 1 dB of
  g'_m1 (5 mV)^2 from the fits (``held_main_im2_against_the_fits`` in
  tests/nsweep.rs).

The earlier study on the tile with 20 uA/um switches and no C_N had every
binding optimum within 0.82 fingers of its prediction and three convergence
misses at the null (the tile at ss_hot, the summed drain at ff_cold and sf).

C_N
---

We decided C_N on the LO-on deck. ``benches/probes/miller_size.sh`` puts one
square MiM plate from A to C and one from B to D into the committed tile. It
reads the conversion bench at ss_hot, and the tile's LO-on sweep at tt over
the committed range (11 to 23 fingers) with the same plate. The unit plate is
10 um.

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
   * - 10
     - 14.52
     - -5.1, at 19 fingers
     - none in the range

- With C_N the IM2 floor hardly moves with M3a, so C_N brings an IM2 that the
  mirror's path cannot cancel. It is node A's swing at twice the LO, carried
  into node C by C_N (design review, finding 15).
- C_N buys up to 2.1 dB of gain at ss_hot. Without it the gain row holds with
  0.42 dB to spare.
- The IIP2 is the mixer's purpose, so the tile has no C_N.
- The 3 um plate keeps 1.3 dB of the gain, and its IM2 still falls at the
  range's end. Whether it cancels further out was not swept.

To hold the gain row without C_N the sizer runs the switches at 16 uA/um
where the plan had 20, and halves the coupling capacitors' divider loss to
0.25 dB (Operating point sizer, Design choices). A signoff run on the tile with
20 uA/um switches and no C_N gave 11.87 dB at ss_hot, and with the smaller
coupling loss alone 12.08 dB. At 12 uA/um and below, the headroom rule takes
R_L from 3 by 7 to 1 by 2 segments. The conversion bench at ss_hot then reads
11.85 dB, because with the LO on the output sits at 0.53 V and node A at a mean
of 0.35 V, and the switches leave saturation (Operating point sizer, Headroom
with the LO on).

CI and time
-----------

``make test`` runs the binding forms at tt on the committed record, 30
transient runs with the references and convergence runs. The whole study is
``make n-sweep``. The sizer's cancellation runs, one ngspice run for each M3a
count tried at every corner, took the sizing from 47 s to 72 s on 8 cores.
Since the committed tile has no C_N, ``make`` no longer sizes a second record
for the sweep. None of these was timed on 2 cores.
