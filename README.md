# diode-mirror-sizer

We size and lay out a 2.4 GHz double-balanced active mixer for a zero-IF receiver tile on SKY130 at 1.8 V. The mixer is a Gilbert cell whose auxiliary transconductors, mirrored into the main ones, cancel the common-mode IM2 and add to the fundamental. This repository holds the Rust tool that draws the cells and writes their netlists, the sign-off configuration and the design notes.

So far the tool draws the two matched structures that set the IIP2:

| cell | devices | ports |
|---|---|---|
| mirror_array | M3a, M4a, M5a, M6a, pfet_01v8 | A B C D VDD |
| switching_quad | M3, M4, M5, M6, nfet_01v8 | A B LOP LON OUTP OUTN VSS |

doc/cells.rst describes them and doc/design_review.rst keeps the review of the plan.

The sizer starts from the Taylor coefficients of real devices. `diode-mirror-sizer characterise` sweeps the sizer's finger library of nfet_01v8 and pfet_01v8 at each corner of the specification, and `diode-mirror-sizer taylor` prints g_m, g'_m and g''_m at a bias from the stored sweeps. doc/characterisation.rst gives the method, the checks and the results.

`diode-mirror-sizer size` turns the fits into the operating point, N, the finger counts, R_L and C_L. It then measures the sized devices' capacitances in ngspice, takes K = v(A) / v(C) from an AC run of the tile at every corner, checks any given C_N against the pole rule of the C_N loop with that K, refines N with the 4 MHz terms of the cancellation, predicts the cancelling M3a count of every form of the N sweep from the transconductor's second-order terms in ngspice, sizes the bias network from IREF with its replica sized for mismatch, compares the mirrored IREF with a constant-gm reference, and gives the noise-factor penalty of N. It refuses a point that breaks a hard constraint, and writes the sizing record build/sizing/mixer.toml with the predicted figures at every corner. Both cells and their LVS netlists are drawn from that record. doc/sizer.rst gives the method and the generated doc/sizing.rst the record.

`diode-mirror-sizer netlist mixer` writes the whole tile from the same record, with the ports VDD, VSS, RFP, RFN, LOP, LON, IREF, OUTP and OUTN, and `netlist conventional` the tile without its auxiliary path. signoff runs the benches in benches/ on the tile's schematic at every corner: conv for the gain, bandwidth and supply current, twotone for IIP2 and IIP3, stability for the C_N loop with the LO on and a kick at node C, and a convergence run of each distortion bench and two single-tone runs at tt. `diode-mirror-sizer stability` reads the stability bench's record and prints the largest tone at each node other than DC and the LO harmonics, and `diode-mirror-sizer stability-bench` runs that bench at every corner outside signoff for the planted C_N fault. `diode-mirror-sizer compare-benches` checks the conversion bench at tt against a second calculation. doc/benches.rst gives the benches and their checks, and the generated doc/schematic_results.rst the figures.

`diode-mirror-sizer n-sweep` steps M3a one finger at a time, reads the whole tile's common-mode IM2 current into the quad in ngspice, and holds the swept optimum within one finger of the prediction. `diode-mirror-sizer n-sweep-sign` runs only the two counts either side of the prediction and fails unless the reading changes sign between them. doc/n_sweep_study.rst gives the study and its findings, and the generated doc/n_sweep.rst the figures.

## Set-up

```sh
make        # sweeps into build/characterisation, the sizing record into build/sizing, then GDS and LVS netlists
make test   # cargo test, the fit checks, the bias and replica checks in ngspice, the whole tile's N sign check at tt,
            # signoff run signoff/mixer.toml,
            # the second calculations of the conversion bench, and the schematic results against the committed ones,
            # side by side on one make job a core (JOBS=N sets the count)
make redraw # the GDS and netlists again from the record in build/, without sizing again, as signoff's fault copies do
make doc    # the generated tables of doc/characterisation.rst and doc/sizing.rst
make results  # doc/schematic_results.rst from the last signoff run
make n-sweep  # the whole N sweep at every corner, and doc/n_sweep.rst
```

The project needs:

- Rust with cargo, and GNU make.
- `signoff`, the machine's sign-off command, which runs KLayout, Magic and netgen on the sky130A kit under `$PDK_ROOT`.
- ngspice, for the characterisation, the sizer's runs, the second calculations and the probes in benches/probes. signoff runs the benches with the same ngspice.
- python3 with numpy, for the independent check of the fits. `make PYTHON=...` picks another interpreter.
- GNU time at /usr/bin/time, which prints each step's time into the log.

`cargo test` reads what make built, so `make all build/sizing/bare/mixer.toml` comes first, and a test whose record is missing fails and says so. Readings that a test cannot get from make's records are committed in tests/cases beside a fingerprint of the decks that gave them, the currents of tests/forms.rs in tests/cases/forms and the other tests' figures in tests/cases/readings. A test whose decks have changed fails until `READINGS=write cargo test --release --locked` runs them in ngspice and writes the readings again. The readings of tests/nsweep.rs and of the bias check in tests/sizing.rs come from decks of make's record, so they are written again after any change that alters that record.

Only a run of `signoff run signoff/mixer.toml` whose last line reads SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and signoff/pending lists every row, cell and fault of the specification that is not met or not built yet, with its reason. `.ci/run` runs `make test` with an empty HOME, prints that list and fails on SIGNOFF FAIL or ERROR.
