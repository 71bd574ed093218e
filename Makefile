CARGO ?= cargo
PYTHON ?= python3
TOOL := target/release/diode-mirror-sizer
CELLS := mirror_array switching_quad
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
LIMITS := signoff/mixer.limits.toml

VIEWS := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/netlist/%.spice)
CHARACTERISATION := build/characterisation/summary.toml

.PHONY: all views doc test clean

all: views $(CHARACTERISATION)

views: $(VIEWS)

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

build/gds/%.gds: $(TOOL)
	@mkdir -p $(@D)
	$(TOOL) gds $* $@

build/netlist/%.spice: $(TOOL)
	@mkdir -p $(@D)
	$(TOOL) netlist $* $@

$(CHARACTERISATION): $(TOOL) $(LIMITS)
	$(TOOL) characterise --limits $(LIMITS) --output $(@D)

doc: doc/characterisation_tables.rst

doc/characterisation_tables.rst: $(CHARACTERISATION)
	$(TOOL) report --limits $(LIMITS) --sweeps $(<D) $@

test: all
	$(CARGO) test --release --locked
	$(PYTHON) -m unittest discover -s checks -p 'test_*.py'
	$(PYTHON) checks/numpy_fit.py --limits $(LIMITS) --sweeps $(dir $(CHARACTERISATION))
	$(TOOL) compare-gm --limits $(LIMITS) --sweeps $(dir $(CHARACTERISATION))
	signoff run signoff/mixer.toml

clean:
	rm -rf build
