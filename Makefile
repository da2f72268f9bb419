# zeroripple-slices

ROOT := $(abspath .)
PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
CARGO ?= cargo
SIGNOFF ?= signoff

export PDK_ROOT

CELLS := scl_buf_x1 scl_bias scl_cmp_msb mv_sum7 scl_ao21n mv_sum7_rppd scl_bias_rppd
# Cells with no logic function have no Verilog model
NO_MODEL := mv_sum7 mv_sum7_rppd
MODELLED := $(filter-out $(NO_MODEL),$(CELLS))
SITE := zrs_site
SLICEGEN := target/release/slicegen
ROUTECHECK := target/release/routecheck
RUST_SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

CORNERS := zrs_typ_1p20V_25C zrs_slow_1p08V_125C
CHAR_SOURCES := char/zrs.toml signoff/zrs.toml $(wildcard char/zrs_char/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
BUILT_LIB := $(CORNERS:%=build/lib/%.lib)
BUILT_VERILOG := $(MODELLED:%=build/verilog/%.v)
NETS := $(CELLS:%=build/nets/%.nets)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef
ROUTECHECKS := $(CELLS:%=routecheck-%)

.PHONY: all views lib unit char-test count-test model-test counts routecheck $(ROUTECHECKS) bench-router signoff test update-views sizing sizing-selftest clean

# Delete a target whose recipe fails, so that no later step takes it for good
.DELETE_ON_ERROR:

all: views

# Generator and route checker
$(SLICEGEN) $(ROUTECHECK) &: $(RUST_SOURCES)
	$(CARGO) build --release --locked -p slicegen -p routecheck

# Cell views
define cell_rules
build/gds/$(1).gds build/lef/$(1).lef build/nets/$(1).nets &: cells/$(1)/$(1).stk template/slice.toml $(SLICEGEN)
	$(SLICEGEN) cell $$< --kit $(KIT) --gds build/gds/$(1).gds --lef build/lef/$(1).lef --nets build/nets/$(1).nets
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

build/lef/$(SITE).lef: template/slice.toml $(SLICEGEN)
	$(SLICEGEN) site --kit $(KIT) --lef $@

views: $(GDS) $(BUILT_LEF) $(NETS)

# Extraction and characterisation
$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) signoff/zrs.toml
	$(SIGNOFF) extract signoff/zrs.toml $(CELLS)

$(BUILT_LIB) $(BUILT_VERILOG) &: $(EXTRACTED) $(BUILT_LEF) $(CHAR_SOURCES) $(foreach cell,$(MODELLED),cells/$(cell)/$(cell).v)
	PYTHONPATH=char python3 -m zrs_char --lib-dir build/lib --verilog-dir build/verilog

lib: $(BUILT_LIB) $(BUILT_VERILOG)

# Copy rebuilt views over the committed ones after a deliberate change
update-views: views lib
	mkdir -p lef lib verilog
	cp $(BUILT_LEF) lef/
	cp $(BUILT_LIB) lib/
	cp $(BUILT_VERILOG) verilog/

# Tests
unit: sizing-selftest char-test count-test model-test
	$(CARGO) test --locked --workspace

char-test:
	python3 char/run_tests.py

count-test:
	python3 benches/count/run_tests.py

# The block's Verilog model against all 128 patterns and every equal pair
model-test:
	mkdir -p build
	iverilog -o build/cnt73_mv_tb.vvp tests/cases/verilog/cnt73_mv_tb.v cells/cnt73_mv/cnt73_mv.v
	vvp -n build/cnt73_mv_tb.vvp > build/cnt73_mv_tb.txt
	@cat build/cnt73_mv_tb.txt
	@grep -q '^cnt73_mv model: PASS$$' build/cnt73_mv_tb.txt || { echo "model-test: cnt73_mv model failed"; exit 1; }

# Transistor counts of every cell and of the counter block
BLOCK_CDL := cells/cnt73_mv/cnt73_mv.cdl

counts:
	python3 benches/count/transistors.py --block $(BLOCK_CDL) $(wildcard cells/*/*.cdl)

sizing-selftest:
	benches/sizing/selftest.sh

# Every routed cell against its intended net list
routecheck: $(ROUTECHECKS)

# Check each cell once its own GDS and net list are complete
$(ROUTECHECKS): routecheck-%: build/gds/%.gds build/nets/%.nets $(ROUTECHECK)
	@$(ROUTECHECK) build/gds/$*.gds build/nets/$*.nets --cell $*

bench-router: $(SLICEGEN)
	benches/router/bench.sh $(foreach cell,$(CELLS),cells/$(cell)/$(cell).stk)
	benches/router/selftest.sh

signoff: views lib
	$(SIGNOFF) run signoff/zrs.toml

# Run each stage and report its wall time
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call stage,unit,$(MAKE) --no-print-directory unit)
	@$(call stage,sizing,$(MAKE) --no-print-directory sizing)
	@$(call stage,views,$(MAKE) --no-print-directory views)
	@$(call stage,routecheck,$(MAKE) --no-print-directory routecheck)
	@$(call stage,characterise,$(MAKE) --no-print-directory lib)
	@$(call stage,bench-router,$(MAKE) --no-print-directory bench-router)
	@$(call stage,signoff,$(MAKE) --no-print-directory signoff)
	@$(call stage,counts,$(MAKE) --no-print-directory counts)

# Schematic sizing decks
include benches/sizing/sizing.mk

clean:
	rm -rf build
