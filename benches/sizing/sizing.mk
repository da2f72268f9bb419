# scl_buf_x1 sizing runs

SIZING_CELL := scl_buf_x1
SIZING_DECK := $(ROOT)/benches/sizing/$(SIZING_CELL).sp
SIZING_DIR := $(ROOT)/build/sizing/$(SIZING_CELL)
SIZING_CORNERS := tt ss ff
SIZING_RUNS := $(addprefix sizing-$(SIZING_CELL)-,$(SIZING_CORNERS))

# corner temperatures and supplies
sizing_temp_tt := 25
sizing_temp_ss := 125
sizing_temp_ff := -40
sizing_vdd_tt := 1.20
sizing_vdd_ss := 1.08
sizing_vdd_ff := 1.32

.PHONY: sizing $(SIZING_RUNS)

sizing: $(SIZING_RUNS)

$(SIZING_RUNS): sizing-$(SIZING_CELL)-%: cells/$(SIZING_CELL)/$(SIZING_CELL).cdl
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	@echo "sizing $(SIZING_CELL) at $*"

	@# prepare the run folder with the cell's schematic
	@rm -rf $(SIZING_DIR)/$*
	@mkdir -p $(SIZING_DIR)/$*
	@$(ROOT)/benches/sizing/cdl_netlist.sh $(ROOT)/cells/$(SIZING_CELL)/$(SIZING_CELL).cdl $(SIZING_DIR)/$*/$(SIZING_CELL).spice
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SIZING_DIR)/$*/.spiceinit
	@echo 'set num_threads=1' >> $(SIZING_DIR)/$*/.spiceinit
	@printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' \
		$* $(sizing_temp_$*) $(sizing_vdd_$*) > $(SIZING_DIR)/$*/corner.inc

	@# run the deck
	@cd $(SIZING_DIR)/$* && PDK=ihp-sg13g2 ngspice -b $(SIZING_DECK) > $(SIZING_CELL).log 2>&1 \
		|| { echo "ngspice failed at $*, see $(SIZING_DIR)/$*/$(SIZING_CELL).log"; exit 1; }

	@# print the figures and check them against one load alone
	@$(ROOT)/benches/sizing/figures.sh $(SIZING_DIR)/$*/$(SIZING_CELL).log $*

# scl_bias sizing runs
BIAS_DIR := $(ROOT)/build/sizing/scl_bias
BIAS_STARTUP_CORNERS := tt ss
BIAS_RUNS := $(foreach corner,$(SIZING_CORNERS),sizing-scl_bias-op-$(corner) sizing-scl_bias-loop-$(corner)) \
	$(addprefix sizing-scl_bias-startup-,$(BIAS_STARTUP_CORNERS))

# deck and schematics of each kind of run
bias_deck_op := scl_bias
bias_deck_loop := scl_bias_loop
bias_deck_startup := bias_startup
bias_schematics_op := scl_bias scl_buf_x1
bias_schematics_loop := scl_bias
bias_schematics_startup := scl_bias scl_buf_x1

# The loop run opens the loop at the replica tail gate, in a copy of the schematic.
bias_open_loop = $(ROOT)/benches/sizing/loop_netlist.sh $(1)/scl_bias.spice scl_bias XMN1 $(1)/scl_bias_open.spice &&

.PHONY: sizing-bias-selftest $(BIAS_RUNS)

sizing: $(BIAS_RUNS)

# The figure check's own self-test runs with the scl_buf_x1 one.
sizing-selftest: sizing-bias-selftest

sizing-bias-selftest:
	benches/sizing/bias_selftest.sh

# One run of deck kind $(1) at corner $(2), in its own folder
define bias_run
sizing-scl_bias-$(1)-$(2): $(foreach cell,$(bias_schematics_$(1)),cells/$(cell)/$(cell).cdl)
	$$(if $$(PDK_ROOT),,$$(error PDK_ROOT is not set))
	@echo "sizing scl_bias $(1) at $(2)"

	@# prepare the run folder
	@rm -rf $(BIAS_DIR)/$(1)/$(2)
	@mkdir -p $(BIAS_DIR)/$(1)/$(2)
	@cp $$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BIAS_DIR)/$(1)/$(2)/.spiceinit
	@echo 'set num_threads=1' >> $(BIAS_DIR)/$(1)/$(2)/.spiceinit
	@printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib res_typ\n.temp %s\n.param vdd=%s\n' \
		$(2) $(sizing_temp_$(2)) $(sizing_vdd_$(2)) > $(BIAS_DIR)/$(1)/$(2)/corner.inc

	@# write each schematic as an ngspice netlist beside the deck
	@$(foreach cell,$(bias_schematics_$(1)),$(ROOT)/benches/sizing/cdl_netlist.sh $(ROOT)/cells/$(cell)/$(cell).cdl $(BIAS_DIR)/$(1)/$(2)/$(cell).spice &&) \
		$(call bias_open_$(1),$(BIAS_DIR)/$(1)/$(2)) true

	@# run the deck
	@cd $(BIAS_DIR)/$(1)/$(2) && PDK=ihp-sg13g2 ngspice -b $(ROOT)/benches/sizing/$(bias_deck_$(1)).sp > $(bias_deck_$(1)).log 2>&1 \
		|| { echo "ngspice failed for scl_bias $(1) at $(2), see $(BIAS_DIR)/$(1)/$(2)/$(bias_deck_$(1)).log"; exit 1; }

	@# print the figures and check them
	@$(ROOT)/benches/sizing/bias_figures.sh $(1) $(BIAS_DIR)/$(1)/$(2)/$(bias_deck_$(1)).log $(2)
endef
$(foreach corner,$(SIZING_CORNERS),$(eval $(call bias_run,op,$(corner))))
$(foreach corner,$(SIZING_CORNERS),$(eval $(call bias_run,loop,$(corner))))
$(foreach corner,$(BIAS_STARTUP_CORNERS),$(eval $(call bias_run,startup,$(corner))))

# Schematic sizing runs of the cells that are sized before they are drawn
SCHEMATIC_DIR := $(ROOT)/build/sizing
SCHEMATIC_CELLS := mv_sum7 mv_ref3 scl_cmp_msb scl_cmp_level scl_ao21n scl_buf_x2 cnt73_mv
SCHEMATIC_RUNS := $(foreach cell,$(SCHEMATIC_CELLS),$(addprefix sizing-$(cell)-,$(SIZING_CORNERS)))

# figure check with its kind, and the schematics that each deck includes
check_mv_sum7 := mv_figures.sh sum
check_mv_ref3 := mv_figures.sh ref
check_scl_cmp_msb := cmp_figures.sh msb
check_scl_cmp_level := cmp_figures.sh level
check_scl_ao21n := scl_figures.sh ao21n
check_scl_buf_x2 := scl_figures.sh buffer
check_cnt73_mv := block_figures.sh block
schematics_mv_sum7 := scl_bias mv_sum7
schematics_mv_ref3 := scl_bias mv_sum7 mv_ref3
schematics_scl_cmp_msb := scl_bias scl_cmp_msb
schematics_scl_cmp_level := scl_bias scl_cmp_msb scl_cmp_level
schematics_scl_ao21n := scl_bias scl_ao21n
schematics_scl_buf_x2 := scl_bias scl_buf_x1 scl_buf_x2
schematics_cnt73_mv := scl_bias mv_sum7 mv_ref3 scl_cmp_msb scl_cmp_level scl_ao21n scl_buf_x1

.PHONY: sizing-mv-selftest sizing-cmp-selftest sizing-scl-selftest sizing-cdl-selftest sizing-block-selftest $(SCHEMATIC_RUNS)

sizing: $(SCHEMATIC_RUNS)

sizing-selftest: sizing-mv-selftest sizing-cmp-selftest sizing-scl-selftest sizing-cdl-selftest sizing-block-selftest

sizing-mv-selftest:
	benches/sizing/mv_selftest.sh

sizing-cmp-selftest:
	benches/sizing/cmp_selftest.sh

sizing-scl-selftest:
	benches/sizing/scl_selftest.sh

sizing-cdl-selftest:
	benches/sizing/cdl_selftest.sh

sizing-block-selftest:
	benches/sizing/block_selftest.sh

# One run of the deck of cell $(1) at corner $(2), in its own folder
define schematic_run
sizing-$(1)-$(2): $(foreach cell,$(schematics_$(1)),cells/$(cell)/$(cell).cdl)
	$$(if $$(PDK_ROOT),,$$(error PDK_ROOT is not set))
	@echo "sizing $(1) at $(2)"

	@# prepare the run folder
	@rm -rf $(SCHEMATIC_DIR)/$(1)/$(2)
	@mkdir -p $(SCHEMATIC_DIR)/$(1)/$(2)
	@cp $$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SCHEMATIC_DIR)/$(1)/$(2)/.spiceinit
	@echo 'set num_threads=1' >> $(SCHEMATIC_DIR)/$(1)/$(2)/.spiceinit
	@printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib res_typ\n.temp %s\n.param vdd=%s\n' \
		$(2) $(sizing_temp_$(2)) $(sizing_vdd_$(2)) > $(SCHEMATIC_DIR)/$(1)/$(2)/corner.inc

	@# write each schematic as an ngspice netlist beside the deck
	@$(foreach cell,$(schematics_$(1)),$(ROOT)/benches/sizing/cdl_netlist.sh $(ROOT)/cells/$(cell)/$(cell).cdl $(SCHEMATIC_DIR)/$(1)/$(2)/$(cell).spice &&) true

	@# run the deck
	@cd $(SCHEMATIC_DIR)/$(1)/$(2) && PDK=ihp-sg13g2 ngspice -b $(ROOT)/benches/sizing/$(1).sp > $(1).log 2>&1 \
		|| { echo "ngspice failed for $(1) at $(2), see $(SCHEMATIC_DIR)/$(1)/$(2)/$(1).log"; exit 1; }

	@# print the figures and check them
	@$(ROOT)/benches/sizing/$(word 1,$(check_$(1))) $(word 2,$(check_$(1))) $(SCHEMATIC_DIR)/$(1)/$(2)/$(1).log $(2)
endef
$(foreach cell,$(SCHEMATIC_CELLS),$(foreach corner,$(SIZING_CORNERS),$(eval $(call schematic_run,$(cell),$(corner)))))

# The block current check leaves an unmet budget to its pending row
$(addprefix sizing-cnt73_mv-,$(SIZING_CORNERS)): export BLOCK_PENDING := $(ROOT)/signoff/pending


# The comparator's deck on its extracted netlist and that of scl_bias, at the sign-off's
# corners (ss with res_wcs), after make lib or signoff extract
EXTRACTED_CORNERS := tt ss
extracted_res_tt := res_typ
extracted_res_ss := res_wcs
EXTRACTED_RUNS := $(addprefix sizing-extracted-scl_cmp_msb-,$(EXTRACTED_CORNERS))

.PHONY: sizing-extracted $(EXTRACTED_RUNS)

sizing-extracted: $(EXTRACTED_RUNS)

$(EXTRACTED_RUNS): sizing-extracted-scl_cmp_msb-%: build/extracted/scl_cmp_msb.spice build/extracted/scl_bias.spice
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	@echo "sizing scl_cmp_msb extracted at $*"

	@# prepare the run folder with both extracted netlists
	@rm -rf $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*
	@mkdir -p $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*/.spiceinit
	@echo 'set num_threads=1' >> $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*/.spiceinit
	@printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib %s\n.temp %s\n.param vdd=%s\n' \
		$* $(extracted_res_$*) $(sizing_temp_$*) $(sizing_vdd_$*) > $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*/corner.inc
	@cp build/extracted/scl_cmp_msb.spice build/extracted/scl_bias.spice $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*/

	@# run the deck and check its figures
	@cd $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$* && PDK=ihp-sg13g2 ngspice -b $(ROOT)/benches/sizing/scl_cmp_msb.sp > scl_cmp_msb.log 2>&1 \
		|| { echo "ngspice failed for scl_cmp_msb extracted at $*, see $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*/scl_cmp_msb.log"; exit 1; }
	@$(ROOT)/benches/sizing/cmp_figures.sh msb $(SCHEMATIC_DIR)/scl_cmp_msb/extracted-$*/scl_cmp_msb.log $*


# scl_bias_rppd with mv_sum7_rppd on its VBR, each corner with its own resistor corner
# The slow corner takes res_wcs as the sign-off's does, and the fast one res_bcs.
RPPD_DIR := $(ROOT)/build/sizing/scl_bias_rppd
RPPD_CORNERS := tt ss ff res_bcs res_wcs
RPPD_RUNS := $(addprefix sizing-scl_bias_rppd-,$(RPPD_CORNERS))
rppd_schematics := scl_bias_rppd mv_sum7_rppd

# MOS corner, resistor corner, temperature and supply of each run
rppd_corner_tt := mos_tt res_typ 25 1.20
rppd_corner_ss := mos_ss res_wcs 125 1.08
rppd_corner_ff := mos_ff res_bcs -40 1.32
rppd_corner_res_bcs := mos_tt res_bcs 25 1.20
rppd_corner_res_wcs := mos_tt res_wcs 25 1.20

.PHONY: sizing-rppd-selftest $(RPPD_RUNS)

sizing: $(RPPD_RUNS)

sizing-selftest: sizing-rppd-selftest

sizing-rppd-selftest:
	benches/sizing/rppd_selftest.sh

$(RPPD_RUNS): sizing-scl_bias_rppd-%: $(foreach cell,$(rppd_schematics),cells/$(cell)/$(cell).cdl)
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	@echo "sizing scl_bias_rppd at $*"

	@# prepare the run folder
	@rm -rf $(RPPD_DIR)/$*
	@mkdir -p $(RPPD_DIR)/$*
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RPPD_DIR)/$*/.spiceinit
	@echo 'set num_threads=1' >> $(RPPD_DIR)/$*/.spiceinit
	@printf '.lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n.temp %s\n.param vdd=%s\n' \
		$(rppd_corner_$*) > $(RPPD_DIR)/$*/corner.inc

	@# write each schematic as an ngspice netlist beside the deck
	@$(foreach cell,$(rppd_schematics),$(ROOT)/benches/sizing/cdl_netlist.sh $(ROOT)/cells/$(cell)/$(cell).cdl $(RPPD_DIR)/$*/$(cell).spice &&) true

	@# run the deck
	@cd $(RPPD_DIR)/$* && PDK=ihp-sg13g2 ngspice -b $(ROOT)/benches/sizing/scl_bias_rppd.sp > scl_bias_rppd.log 2>&1 \
		|| { echo "ngspice failed for scl_bias_rppd at $*, see $(RPPD_DIR)/$*/scl_bias_rppd.log"; exit 1; }

	@# print the figures and check them
	@$(ROOT)/benches/sizing/rppd_figures.sh pair $(RPPD_DIR)/$*/scl_bias_rppd.log $*
