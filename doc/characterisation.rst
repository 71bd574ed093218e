Unit device characterisation
============================

The sizer starts from the Taylor coefficients of real devices, so the first
step of the tool is a characterisation of unit fingers in ngspice at every
corner of the specification. We fit g_m, g'_m and g''_m in the paper's series

.. code-block:: text

   Id(Vgs + v) = Id + g_m v + g'_m v^2 + g''_m v^3

so g'_m is half the second derivative of Id(Vgs) and g''_m a sixth of the
third. The same run measures the res_xhigh_po segments of R_L and of the gate
resistors and one MiM plate, the units that C_N and C_L are counted in.

Fingers and corners
-------------------

Every finger has nf = 1. The list is the sizer's finger library, and the sizer
counts fingers of these and of nothing else.

.. list-table:: Characterised fingers
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Used by
   * - nfet_01v8
     - 1
     - 0.15
     - unit finger, auxiliary devices (M1a, M2a)
   * - pfet_01v8
     - 1
     - 0.15
     - unit finger, mirror array (M3a to M6a)
   * - nfet_01v8
     - 2
     - 0.15
     - main devices (M1, M2) and switching quad (M3 to M6)

The corners are read from the specification's limits file, with their process
section, temperature and supply. The finger sweeps do not depend on the supply,
but the resistor hangs from it.

Sweeps
------

Each corner is one ngspice deck in a run folder of its own under
build/characterisation, because loading the kit's combined library takes about
4 s a process. The deck loads that library at the corner's process section,
which is what signoff loads, and its ``.spiceinit`` sets one thread and the
same parser mode as signoff. The seed is fixed at 1.

- One nested DC sweep steps Vgs from 0 to 1.8 V in 1 mV and Vds from 0.1 to
  1.8 V in 0.1 V, for all fingers at once.
- Source and body sit at ground, so every curve has Vbs = 0.
- The pfet's gate and drain are driven by two controlled sources at minus the
  nfet's, so the pfet is swept and stored in magnitudes of Vgs, Vds and Id.
- Each drain current is read through a 0 V source in series with the drain, so
  it is the terminal current that a circuit sees.
- Before the sweep, an operating point at Vgs = 0.65 V and Vds = 0.9 V records
  ngspice's own gm of every finger for the second simulation below.
- The unit resistor of the gate resistors is sky130_fd_pr__res_xhigh_po_1p41 of
  L = 2 um, with one end at VDD, 0.1 V across it and its body at ground. R_L's
  segment, sky130_fd_pr__res_xhigh_po_5p73, is read the same way at L = 2 um
  and L = 20 um. The unit capacitor is a
  cap_mim_m3_1 plate of 10 um by 10 um, read from an AC run at 1 MHz.

The corners run in parallel, one worker a core. ``-j N`` sets the count, and
the default is the cores that the process may use.

.. list-table:: Run folder of one corner
   :header-rows: 1

   * - File
     - Contents
   * - deck.sp, .spiceinit, ngspice.log
     - the deck, its start-up lines and everything ngspice printed
   * - nfet_01v8_w1_l0.15.dat and the other fingers
     - ``wrdata`` columns Vgs, Vds and Id, 18 curves of 1801 points
   * - op.dat, capacitor.dat
     - the operating point, the unit resistance and the unit capacitance
   * - fits.csv
     - gm, g'm and g''m of every finger at every Vds and at current densities
       from 0.01 to 100 uA/um where the sweep reaches them

build/characterisation/summary.toml holds the fit settings, the unit passives
and the run and parse times of every corner.

Fit
---

We fit a least-squares polynomial of order 5 to the points within 20 mV of the
bias, 41 points on the 1 mV grid, solved by Householder QR on the offset scaled
to the window. The window and order were chosen once, for these reasons.

- The series needs the first three coefficients, and a symmetric window with
  order 5 leaves the seventh power as the first term that can bias g''_m.
- The steepest curve of the corners is weak inversion at ff_cold, where gm/ID
  reaches 30 per volt, an e-fold in 33 mV. Against a window of 20 mV the
  neglected terms stay small, and the case ``taylor::tests::exponential_at_cold``
  returns all three coefficients within 0.1% on a steeper exponential of 26 mV.
- The sweep is stored with 16 digits and has no noise to average, so a wider
  window buys nothing and only blurs the cold weak-inversion curve.

A bias must leave the whole window inside the sweep, so Vgs runs from 20 mV to
1.78 V. A bias given as a current is solved by Newton steps on the local fit,
starting from the highest Vgs where the curve crosses that current, which keeps
the solve off the leakage floor at Vgs near 0. A Vds between two swept steps
takes the curve interpolated linearly between them.

Command line
------------

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``diode-mirror-sizer characterise [-j N]``
     - runs every corner, one progress line per finished corner on stderr
   * - ``diode-mirror-sizer taylor --corner C --device D --width W --length L --vds V --vgs V``
     - prints ``vgs``, ``id``, ``gm``, ``gm2`` and ``gm3`` in SI units from the
       stored sweeps, with ``--id A`` in place of ``--vgs`` to bias by current
   * - ``diode-mirror-sizer compare-gm``
     - the second simulation below
   * - ``diode-mirror-sizer report OUTPUT``
     - writes the generated tables of this note

The tool runs the ngspice on the path, or the one that the environment
variable NGSPICE names. ``make`` runs the characterisation, and ``make doc`` regenerates
doc/characterisation_tables.rst from it.

Checks
------

``make test`` runs each of these, and CI runs the characterisation at every
corner before them.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Where
   * - numpy fits the same sweep files at the same bias points with
       ``numpy.polynomial.polynomial.polyfit``, the window and order taken from
       summary.toml
     - g_m and g'_m within 2% at every corner for both devices
     - checks/numpy_fit.py, its tests in checks/test_numpy_fit.py
   * - ngspice's operating-point ``@m.x1.msky130_fd_pr__nfet_01v8[gm]`` of
       every finger at every corner against the fit at the same bias
     - within 2%, and Id within 2%
     - ``diode-mirror-sizer compare-gm``
   * - square law, cubic and exponential hand cases, and the gm/ID table
       against the square law
     - within 0.1%
     - src/taylor.rs and tests/characterise.rs
   * - unit resistor and unit capacitor at tt against the kit's model cards
       by hand
     - within 1% and 0.1%
     - tests/characterise.rs
   * - garbled, NaN-holding, short and missing sweeps, a bias or window past
       the sweep, an unknown corner or device, the kit name nokit, and a
       missing or failing ngspice
     - each fails naming the file, value or run folder
     - tests/characterise.rs and the unit tests of src/spice.rs

The operating-point gm is the intrinsic one. It leaves out the source and drain
resistances that the kit puts on every finger (rsh times nrs and nrd), so in
strong inversion it reads above the gm at the terminals that the sweep sees. We
therefore compare in moderate inversion at Vgs = 0.65 V, where the largest
difference at any corner is 1.3% (the pfet at fs) in the run of ``make test``.
The numpy fit agrees with ours to better than 0.001% at every point.

Passives
--------

ngspice does not apply a temperature coefficient to a resistor whose value
depends on node voltages, which google/skywater-pdk issue 169 reports for this
kit. The body of res_xhigh_po is such a resistor, so only its two heads follow
the temperature. The unit in the tables below moves by under 1% from -40 C to
125 C. By hand from the model card (tc1 = -2.47e-3 and tc2 = 2.7e-6 per kelvin
for the body, from 25 C), the unit reads about 16% high at -40 C and 22% low at
125 C, which is what the plan expects of res_xhigh_po.

- Beside the 1.41 um unit of the gate resistors, the run reads one segment of
  res_xhigh_po_5p73, the device of R_L, at 2 um and at 20 um, with the same
  0.1 V across it from VDD. The sizer takes R_L's heads and body from the two
  values, and its test holds both against the card by hand within 1% at tt.
- The sizer takes R_L at its coldest and hottest from the card, not from this
  table (Operating point sizer, R_L).
- signoff's benches load the same models, so at ss_hot they see R_L about 27%
  above the card's value and read the gain about 2 dB above the sizer's
  prediction.

The MiM card has no temperature or voltage coefficient, so the unit capacitor
is the same at every corner.

Results
-------

The tables below come from ``make`` and ``make doc`` on 2 cores, which ran
``diode-mirror-sizer characterise`` with two jobs. The run-time table gives the
wall time of the whole run beside the time that each ngspice process spent
parsing the library.

.. include:: characterisation_tables.rst

Not covered
-----------

- The body effect. The switching quad's sources sit above VSS, and its fingers
  are characterised at Vbs = 0 only.
- Noise. The gamma of the unit device for the noise-factor penalty comes with
  the sizer's second half.
- Mismatch. The replica probe in benches/probes covers the threshold spread of
  one mirror, and the sizer sizes the replica.
- The passives at other biases than the one above.
