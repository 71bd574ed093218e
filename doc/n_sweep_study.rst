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

The full study ran on the tile sized without C_N, 300 transient runs in
31 min on 5 jobs beside a signoff run. It read build/sizing/mixer.toml while
the sizer's default was still no C_N, as the generated doc/n_sweep.rst says.
That record has the sizes and predictions that ``make`` now writes into
build/sizing/bare/mixer.toml with ``size --cn 0``, and the tt sweeps on the
latter gave the same optimum to the last digit. Every optimum lies within
one finger of its own prediction.

.. list-table:: M3a fingers, predicted and swept, without C_N
   :header-rows: 1

   * - Corner
     - Tile, LO on
     - Summed drain, LO on
     - Tile, LO at DC
     - Tile, low offset
   * - tt
     - 16.02 / 15.62
     - 8.83 / 8.41
     - 14.35 / 14.37
     - 24.07 / 24.08
   * - ff_cold
     - 17.23 / 17.75
     - 9.69 / 9.75
     - 17.38 / 17.45
     - 28.22 / 28.24
   * - ss_hot
     - 12.48 / 12.10
     - 6.77 / 6.52
     - 7.91 / 7.92
     - 18.73 / 18.74
   * - sf
     - 20.09 / 20.56
     - 11.67 / 11.72
     - 17.98 / 18.01
     - 30.79 / 30.81
   * - fs
     - 12.82 / 12.01
     - 6.70 / 6.35
     - 11.25 / 11.26
     - 19.12 / 19.12

- The binding forms lie 0.05 to 0.82 fingers from their predictions, and
  every one lies nearer its own stage's prediction than the other's.
- The diagnostic forms, with the LO held, lie within 0.08 fingers. The LO-on
  forms carry the error of the quasi-static LO states.
- The nulls are 23 to 42 dB deep against no M3a.
- Three convergence checks miss 0.5 dB at the null: the tile at ss_hot
  (-1.10 dB), and the summed-drain stage at ff_cold (+0.80 dB) and sf
  (+1.22 dB). The study therefore fails at those three, and the settings are
  not yet tightened further.
- With the diode's second-order term of the sign of Eq. (A.17), the tile's
  LO-on prediction at tt is 12.28 fingers, 3.3 fingers from the swept 15.62.
  The sweep supports our sign at every corner.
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

CI and time
-----------

``make test`` sizes the tile without C_N as well and runs the binding forms
at tt, 30 transient runs with the references and convergence runs. The whole
study is ``make n-sweep``. The sizer's cancellation runs, one ngspice run for
each M3a count tried at every corner, took the sizing from 47 s to 72 s on 8
cores. None of these was timed on 2 cores.
