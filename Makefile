CARGO ?= cargo
TOOL := target/release/diode-mirror-sizer
CELLS := mirror_array switching_quad
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

VIEWS := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/netlist/%.spice)

.PHONY: all test clean

all: $(VIEWS)

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

build/gds/%.gds: $(TOOL)
	@mkdir -p $(@D)
	$(TOOL) gds $* $@

build/netlist/%.spice: $(TOOL)
	@mkdir -p $(@D)
	$(TOOL) netlist $* $@

test: all
	$(CARGO) test --release --locked
	signoff run signoff/mixer.toml

clean:
	rm -rf build
