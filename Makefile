CARGO ?= cargo
PYTHON ?= python3
TOOL := target/release/diode-mirror-sizer
CELLS := mirror_array switching_quad
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
LIMITS := signoff/mixer.limits.toml
# Each step's time goes to the log, from which the budget is read.
TIMED = /usr/bin/time --format='time: $@ %e s wall, %U s user'

TILES := mixer conventional
VIEWS := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/netlist/%.spice) $(TILES:%=build/netlist/%.spice)
CHARACTERISATION := build/characterisation/summary.toml
SIZING := build/sizing/mixer.toml
SIZING_REPORT := build/sizing/sizing.rst
# The N sweep's candidate, the same tile sized without C_N
BARE := build/sizing/bare/mixer.toml

SIGNOFF_SPEC := build/signoff/mixer/spec
N_SWEEP_RUN := build/n_sweep
N_SWEEP := $(N_SWEEP_RUN)/results.toml
N_SWEEP_MISSES ?=
N_SWEEP_CI_MISSES := tests/cases/n_sweep_misses.toml

.PHONY: all views redraw doc results test clean n-sweep

all: views $(SIZING_REPORT)

views: $(VIEWS)

# A fault copy whose patch leaves the sizer alone draws its views again from the record
# it was copied with, since sizing the tile again costs minutes of ngspice.
redraw:
	$(CARGO) build --release --locked
	$(MAKE) views -o $(CHARACTERISATION) -o $(SIZING)

$(TOOL): $(SOURCES)
	$(TIMED) $(CARGO) build --release --locked
	touch $@

build/gds/%.gds: $(TOOL) $(SIZING)
	@mkdir -p $(@D)
	$(TOOL) gds $* --sizing $(SIZING) $@

build/netlist/%.spice: $(TOOL) $(SIZING)
	@mkdir -p $(@D)
	$(TOOL) netlist $* --sizing $(SIZING) $@

$(CHARACTERISATION): $(TOOL) $(LIMITS)
	$(TIMED) $(TOOL) characterise --limits $(LIMITS) --output $(@D)

$(SIZING): $(TOOL) $(LIMITS) $(CHARACTERISATION)
	$(TIMED) $(TOOL) size -j $(SIZE_JOBS) --limits $(LIMITS) --sweeps $(dir $(CHARACTERISATION)) --output $@

$(BARE): $(TOOL) $(LIMITS) $(CHARACTERISATION)
	$(TIMED) $(TOOL) size -j $(SIZE_JOBS) --cn 0 --limits $(LIMITS) --sweeps $(dir $(CHARACTERISATION)) --output $@

$(SIZING_REPORT): $(SIZING)
	$(TOOL) sizing-report --sizing $< $@

doc: doc/characterisation_tables.rst doc/sizing.rst

doc/sizing.rst: $(SIZING_REPORT)
	cp $< $@

doc/characterisation_tables.rst: $(CHARACTERISATION)
	$(TOOL) report --limits $(LIMITS) --sweeps $(<D) $@

# One make job a core. make test runs its steps side by side, and the sizer, the N sweep
# and signoff each keep one ngspice thread a run.
JOBS ?= $(shell nproc)

# Under make test the two sizings run side by side, so each takes half the cores, since
# more ngspice runs than cores slow them all down.
SIZE_JOBS ?= $(JOBS)
SIDE_BY_SIDE_JOBS := $(shell echo $$(( ($(JOBS) + 1) / 2 )))

test:
	$(MAKE) --jobs=$(JOBS) --keep-going --output-sync=target SIZE_JOBS=$(SIDE_BY_SIDE_JOBS) test-steps

# Listed first so that make starts it as soon as the views are drawn
TEST_STEPS := test-signoff test-cargo test-fits test-gm test-bias test-replica test-n-sweep test-benches test-results

.PHONY: test-steps test-build $(TEST_STEPS)

test-steps: $(TEST_STEPS)

# The test binaries compile beside the sizings.
test-build: $(TOOL)
	$(TIMED) $(CARGO) test --release --locked --no-run

test-cargo: test-build all $(BARE)
	$(TIMED) $(CARGO) test --release --locked

test-fits: $(CHARACTERISATION)
	$(TIMED) $(PYTHON) -m unittest discover -s checks -p 'test_*.py'
	$(TIMED) $(PYTHON) checks/numpy_fit.py --limits $(LIMITS) --sweeps $(dir $(CHARACTERISATION))

test-gm: $(CHARACTERISATION)
	$(TIMED) $(TOOL) compare-gm --limits $(LIMITS) --sweeps $(dir $(CHARACTERISATION))

test-bias: $(SIZING)
	$(TIMED) $(TOOL) compare-bias --limits $(LIMITS) --sizing $(SIZING) --folder build/sizing/bias

test-replica: $(SIZING)
	$(TIMED) $(TOOL) compare-replica --limits $(LIMITS) --sizing $(SIZING) --folder build/sizing/replica

test-n-sweep: $(BARE)
	$(TIMED) $(TOOL) n-sweep-sign --sizing $(BARE) --limits $(LIMITS) --corners tt --stages tile --forms whole \
		--folder build/n_sweep_ci --results build/n_sweep_ci/results.toml --misses $(N_SWEEP_CI_MISSES)

test-signoff: all
	signoff run signoff/mixer.toml

test-benches: test-signoff
	$(TIMED) $(TOOL) compare-benches --limits $(LIMITS) --sizing $(SIZING) --values $(SIGNOFF_SPEC)/values.csv --folder build/comparisons

test-results: test-signoff
	$(TIMED) $(TOOL) schematic-report --table $(SIGNOFF_SPEC)/table.md --values $(SIGNOFF_SPEC)/values.csv build/results/schematic_results.rst
	diff -u doc/schematic_results.rst build/results/schematic_results.rst

results:
	$(TOOL) schematic-report --table $(SIGNOFF_SPEC)/table.md --values $(SIGNOFF_SPEC)/values.csv doc/schematic_results.rst

# The report is written even when a sweep fails, so that the doc shows the failure. n-sweep
# drops the old results first, so a study that stopped on an error leaves nothing to report.
n-sweep: $(TOOL) $(BARE)
	status=0; \
	$(TOOL) n-sweep --sizing $(BARE) --limits $(LIMITS) --folder $(N_SWEEP_RUN) --results $(N_SWEEP) \
		$(if $(N_SWEEP_MISSES),--misses $(N_SWEEP_MISSES)) || status=$$?; \
	$(TOOL) n-sweep-report --results $(N_SWEEP) doc/n_sweep.rst && exit $$status

clean:
	rm -rf build
