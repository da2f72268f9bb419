# zeroripple-slices

ROOT := $(abspath .)
PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
CARGO ?= cargo
SIGNOFF ?= signoff

export PDK_ROOT

CELLS := scl_buf_x1
SITE := zrs_site
SLICEGEN := target/release/slicegen
RUST_SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef

.PHONY: all views unit signoff test update-views sizing sizing-selftest clean

all: views

# Generator
$(SLICEGEN): $(RUST_SOURCES)
	$(CARGO) build --release --locked -p slicegen

# Cell views
define cell_rules
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).stk template/slice.toml $(SLICEGEN)
	$(SLICEGEN) cell $$< --kit $(KIT) --gds build/gds/$(1).gds --lef build/lef/$(1).lef
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

build/lef/$(SITE).lef: template/slice.toml $(SLICEGEN)
	$(SLICEGEN) site --kit $(KIT) --lef $@

views: $(GDS) $(BUILT_LEF)

# Copy rebuilt abstracts over the committed ones after a deliberate change
update-views: views
	mkdir -p lef
	cp $(BUILT_LEF) lef/

# Tests
unit: sizing-selftest
	$(CARGO) test --locked --workspace

sizing-selftest:
	benches/sizing/selftest.sh

signoff: views
	$(SIGNOFF) run signoff/zrs.toml

# Run each stage and report its wall time
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call stage,unit,$(MAKE) --no-print-directory unit)
	@$(call stage,sizing,$(MAKE) --no-print-directory sizing)
	@$(call stage,views,$(MAKE) --no-print-directory views)
	@$(call stage,signoff,$(MAKE) --no-print-directory signoff)

# Schematic sizing decks
include benches/sizing/sizing.mk

clean:
	rm -rf build
