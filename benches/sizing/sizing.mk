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

$(SIZING_RUNS): sizing-$(SIZING_CELL)-%:
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	@echo "sizing $(SIZING_CELL) at $*"

	@# prepare the run folder
	@mkdir -p $(SIZING_DIR)/$*
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SIZING_DIR)/$*/.spiceinit
	@echo 'set num_threads=1' >> $(SIZING_DIR)/$*/.spiceinit
	@printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' \
		$* $(sizing_temp_$*) $(sizing_vdd_$*) > $(SIZING_DIR)/$*/corner.inc

	@# run the deck
	@cd $(SIZING_DIR)/$* && PDK=ihp-sg13g2 ngspice -b $(SIZING_DECK) > $(SIZING_CELL).log 2>&1 \
		|| { echo "ngspice failed at $*, see $(SIZING_DIR)/$*/$(SIZING_CELL).log"; exit 1; }

	@# print the figures and check them against one load alone
	@$(ROOT)/benches/sizing/figures.sh $(SIZING_DIR)/$*/$(SIZING_CELL).log $*
