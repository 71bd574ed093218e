Operating point sizer
=====================

The sizer turns the fits of the unit device characterisation into the tile's
operating point, its mirror ratio N, the finger counts of every transistor, R_L
and C_L, and predicts the figures of the tile at every corner of the
specification. ``diode-mirror-sizer size`` writes the sizing record
build/sizing/mixer.toml. The tiler and the netlister both read that one record,
so the mirror array, the switching quad and their LVS netlists follow it. The
tables at the end of this note are generated from the record.

The sizer reads the corners and the limits of gain, IIP3, supply current and
bandwidth from the specification's limits file, so no limit is written twice.
C_N, the pole rule, the bias network and the noise-factor penalty are the
sizer's second half and are not built yet.

Method
------

The sizer works at tt, the design corner, and then checks every corner.

1. M1 runs at 20 uA/um, the density of the plan's sweep, on fingers of
   2 um by 0.15 um. The plan's 0.8 mA a side gives 20 fingers.
2. Node A sits at M1's largest saturation voltage over the corners plus
   50 mV. The same V_A holds at every corner, and the switch gate bias of the
   bias network has to keep it there.
3. M5a and M6a take two unit pfet fingers each. A first I2a follows from the
   mirror's density of 10 uA/um, and M1a's finger count from its density of
   2 uA/um.
4. N is the finger ratio that cancels the common-mode IM2 at node A (below),
   rounded to a whole number. With the fingers fixed, I2a is solved again at tt
   so that the drawn N cancels exactly there.
5. Each switch takes an even count of 2 um fingers at 20 uA/um in the
   balanced state, from the switch current at tt.
6. R_L is the largest ratio of unit segments, up to 8 in series by 8 in
   parallel, that leaves every device of the stack in saturation at the lowest
   supply with the resistor cold. A tie goes to fewer segments.
7. C_L is the largest count of unit MiM capacitors that keeps the baseband pole
   at 30 MHz or more at the corner with the largest R_L C_L.
8. The figures are predicted at every corner from the fits at that corner, at
   its own supply and temperature, and the constraints below are applied.

Every device is read from the sweeps at its own Vds: M1 at V_A, M1a at V_C,
the diode at its own Vgs and M3a at VDD minus V_A. A device is in saturation
when its Vds is at least 2 I_D / g_m, the gm/ID estimate of its saturation
voltage, plus 50 mV.

Cancellation
------------

In common mode the nodes A and B move together, and so do C and D. We write the
nodal equations of node C with M1a, the diode M6a and the conductance
G2 = g_ds1a + g_ds6a, and let M3a copy the gate voltage of its diode with its
own g_m and g'_m. Per volt squared of input, the IM2 current that M3a returns
to node A is

.. code-block:: text

   s1 = g_m1a / (g_m6a + G2)
   s2 = (g'_m1a - g'_m6a s1^2) / (g_m6a + G2)
   I2 = g_m3a s2 + g'_m3a s1^2

and the cancellation holds when I2 equals g'_m1. With G2 = 0 and an ideal
mirror, I2 is N g'_m2a and the condition is Eq. (9), N = g'_m1 / g'_m2a. With
G2 and the diode's own g'_m it is the part of Eq. (19) that holds at a low
offset. The terms of Eq. (19) that grow with the 4 MHz offset all scale with
C_N or with the capacitance at node C, so they join when the second half sizes
C_N.

- Our nodal equations give the diode's term in s2 with a minus sign, where
  Eq. (A.17) of Asghari and Yavari (Appendix A) has a plus sign. The sign
  follows from the current that the diode sends into node C, which Eq. (A.16)
  treats as a positive conductance. We keep our sign, and the N sweep is the
  study that will judge it.
- Eq. (7), N = g'_m1 / (2 g'_m1a), belongs to the summed-drain stage of
  Figure 2, which has both auxiliary drains on one diode. The record gives it
  for the same devices, for the N-sweep study of that stage.

The record also gives, at every corner, the N that would cancel there and the
IM2 left at node A against M1 alone.

Currents
--------

The plan writes N I2a = rho I1 and I_sw = (1 - rho) I1. Both hold for an ideal
mirror. At L = 0.15 um the pfet's current rises by about half between the
diode's Vsd of 0.88 V and M3a's Vsd of 1.51 V at tt, so M3a carries about 1.6
times N I2a. We take I_sw as I1 minus the current of M3a read from the sweeps,
and the record gives both figures. The signal sees a ratio close to N all the
same, because the diode's own g_ds adds to its g_m.

R_L and temperature
-------------------

ngspice leaves the body of res_xhigh_po at its value at tnom (Unit device
characterisation, Passives). The sizer reads tc1, tc2 and tnom of the body from
the kit's card, evaluating the card's expression with the parameters of the
process section, and scales the unit that the characterisation measured. The
heads are about 4.5% of the unit and ngspice already moves them with
temperature, so scaling the whole unit overstates the cold value and
understates the hot one by about 1%. That errs to the safe side on headroom and
on gain.

- The headroom takes the unit at the coldest corner's temperature and its
  largest value over the corners.
- Each corner's gain and pole take the unit at that corner's temperature.
- The benches of signoff see the unit at its tnom value, so at ss_hot they
  will read the gain about 2 dB above the prediction here.

Design choices
--------------

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
     - Reason
   * - Design corner
     - tt
     - N is set where the tile spends its life, and the other corners are
       checked
   * - I1
     - 0.8 mA a side
     - the plan's operating point, which leaves room under the 2.0 mA target
       for the bias network
   * - M1, M1a density
     - 20 and 2 uA/um
     - the plan's sweep, with M1 set for g_m and IIP3 and M1a near weak
       inversion, where g'_m per unit current is largest
   * - Mirror density
     - 10 uA/um
     - strong inversion for matching, leaving M1a about 0.65 V of Vds at
       1.62 V
   * - Diode fingers
     - 2
     - the least that the mirror array splits evenly, so N steps by one
   * - Switch density
     - 20 uA/um, balanced
     - moderate inversion, which keeps the capacitance at node A small
   * - Saturation margin
     - 50 mV
     - above 2 I_D / g_m for every device
   * - Pole target
     - 30 MHz
     - the plan's rule for C_L, above the 20 MHz limit

Constraints
-----------

The sizer refuses a point with an error that names the constraint, the corner
and the figure, and it writes no record then. A designer's point given with
``--n``, ``--i1`` or ``--i2a`` passes the same constraints. With ``--n`` alone
the sizer solves I2a for it, with ``--i2a`` alone it rounds N, and with both it
takes the point as given.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Rule
   * - switch current
     - I_sw at least half of I1 at every corner, at its own supply and at the
       lowest supply
   * - R_L headroom
     - at the lowest supply with R_L cold, M1, M1a, M3a and the switch each
       keep their saturation voltage plus 50 mV, the switch at the whole of
       I_sw
   * - supply current
     - 2 (I1 + I2a) within the limit at every corner
   * - gain
     - the least predicted gain over the corners at least 1.5 dB above the
       limit, the plan's tolerance on the gain prediction
   * - IIP3
     - the predicted IIP3 within the limit at every corner
   * - bandwidth
     - the predicted pole within the limit at every corner, which the rule
       for C_L already holds

Predicted figures
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
   * - G_m
     - g_m1 + N g_m2a, Eq. (8) to (10), with N the mirror's small-signal gain
       g_m3a / (g_m6a + G2) at that corner
   * - Gain
     - (2 / pi) G_m R_L, Eq. (8)
   * - Node A split
     - the share of the transconductor's current that reaches the switches
       against g_ds1 and g_ds3a, given beside the gain and not applied to it
   * - IIP3
     - from the side's series G_m v + G_3 v^3, G_3 = g''_m1 + N g''_m2a, with
       v the half of the differential input, in dBm of one tone's
       differential peak in 50 Ohm
   * - Supply current
     - 2 (I1 + I2a)
   * - Pole
     - 1 / (2 pi R_L C_L)
   * - Planted faults
     - the gain with R_L halved, and the N error and IM2 left with two M3a
       fingers dropped

Command line
------------

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``diode-mirror-sizer size [--n N] [--i1 A] [--i2a A]``
     - sizes from build/characterisation and writes build/sizing/mixer.toml,
       removing an old record first
   * - ``diode-mirror-sizer sizing-report OUTPUT``
     - writes the tables below from the record
   * - ``diode-mirror-sizer gds|netlist CELL OUTPUT``
     - draws a cell or writes its LVS netlist from the record
   * - ``diode-mirror-sizer compare-bias``
     - the second simulation below, in build/sizing/bias

``make`` runs the sizer after the characterisation. ``make doc`` copies the
generated tables into doc/sizing.rst, and signoff's rebuilt check fails when
the committed copy differs from the one just built.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Where
   * - Gain at 10 mS and 1 kOhm against 16.077 dB by hand, and 6.02 dB off
       with R_L halved
     - ``sizing::solve::tests::gain_by_hand``
   * - IIP3 at G_m / G_3 = 1 V^2 against 17.27 dBm by hand, and against a
       two-tone run of the same polynomial read by a DFT, within 0.05 dB
     - ``iip3_by_hand`` and ``iip3_against_a_two_tone_run``
   * - Each constraint just past its limit and just inside it, the worst
       corner picked with unequal values in both orders, and a NaN refused
     - the unit tests of src/sizing/solve.rs
   * - N = 12 with I2a = 0.1 mA and I1 = 0.8 mA refused for its switch
       current (design review, finding 4)
     - ``finding_4_point_refused_for_its_switch_current`` in tests/sizing.rs
   * - A sizing run on tt and ss_hot from a fresh characterisation, the views
       drawn from its record, and the overrides
     - tests/sizing.rs
   * - Garbled and missing sweeps, an unfinished characterisation, garbled
       limits, a garbled resistor card and a garbled record, each failing with
       no record or view written
     - tests/sizing.rs
   * - The body's coefficients read from the kit's card against the card's
       text by hand
     - ``kit_card_gives_the_body_coefficients``
   * - The cells drawn from the record clean in DRC, LVS and extraction, and
       both LVS faults caught
     - ``signoff run signoff/mixer.toml``
   * - The recorded drain currents of M1, M1a, M3a, M5a and a switch against
       ngspice's operating point of every finger at the recorded Vgs and Vds
       at tt, within 2%, and a record with M3a's current doubled refused
     - ``diode-mirror-sizer compare-bias`` in ``make test``, and
       ``recorded_bias_against_ngspice``

The second simulation runs the kit's models on the sized devices with all
their fingers, so it checks the finger scaling, the pfet's signs and the drain
voltages at which the sizer reads the sweeps. In the run of ``make test`` on
the committed record the largest difference was 0.13%, for M1, whose V_A lies
between two swept drain voltages. M3a agreed to 0.01%, which confirms the
mirror's extra current of the Currents section above in ngspice.

Findings
--------

The figures here and in the Currents section come from the committed record
at the end of this note. ``make`` wrote it from the five-corner
characterisation, and signoff's rebuilt check found it equal to the one that
the CI run rebuilt on 2 cores.

- The cancellation drifts over the corners. N is set at tt, where the IM2 at
  node A cancels to rounding, but the fits put the cancelling N at 7.2 at
  ss_hot and 8.3 at sf, so about 20 dB of the IM2 of M1 is left at ss_hot and
  about 28 dB at sf and fs. The auxiliary device near weak inversion moves more
  with temperature than M1 does. The IIP2 rows over mismatch will show what
  this costs.
- The planted fault that drops two M3a fingers moves N from 8 to 7. At tt that
  leaves 18 dB of IM2 suppression, but at ss_hot it brings N nearer the
  cancelling value there and the suppression grows. A spec:iip2 entry of that
  fault is therefore least likely to fail at ss_hot.
- The mirror's drain-voltage difference (Currents, above) moves the switch
  current with the supply. The switches keep 58% of I1 at ff_cold, the least
  of the corners, against the 50% rule.

Not covered
-----------

- C_N and the device capacitances. The 4 MHz terms of Eq. (19), the pole at
  node C and the RF loss of the auxiliary path wait for them, so G_m is the low
  frequency one.
- The bias network. Its branches are not in the supply current yet, and the
  currents are the design values at every corner, as an ideal mirrored IREF
  would hold them.
- The body effect of the switches, which the fits leave out (Unit device
  characterisation, Not covered).
- The switching itself. The gain takes the ideal (2 / pi) of Eq. (8), and the
  IIP3 is the transconductor's alone.
- The resistor process sections res_high and res_low, and the crossings of
  the second review's case 2, which stay on the pending list.

.. include:: sizing.rst
