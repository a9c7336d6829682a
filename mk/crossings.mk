# ----------------------------------------------------------------------------
# crossings.mk   block decks at the crossings, outside CI
# ----------------------------------------------------------------------------
CROSSING_DIR     := $(BUILD)/crossings
CROSSING_CORNERS := tt ss_cold ff_hot sf_cold fs_hot tt_rc_high tt_rc_low
CROSSING_DECKS   := reif_bias_dead reif_pfd_reset reif_cp_tran reif_lpf reif_window_trip \
                    reif_ldo_ac reif_osc_bufload reif_buf_tran reif_div_count
CROSSING_JOBS    ?= 3
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach deck,$(CROSSING_DECKS),$(CROSSING_DIR)/$(corner)/$(deck)))

.PHONY: crossings crossing-runs crossings-test

TEST_TARGETS += crossings-test

crossings-test:
	python3 tests/test_crossings.py

# Each run writes its exit status beside its log and never stops make, so a
# crash leaves the other runs going and the summary fails afterwards.
crossings:
	rm -rf $(CROSSING_DIR)
	@started=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs; \
	echo "crossings: runs took $$(( $$(date +%s) - started )) s"
	python3 bench/crossings.py collect --out $(CROSSING_DIR)/summary.txt $(CROSSING_RUNS)

crossing-runs: $(addsuffix /status,$(CROSSING_RUNS))

# reif_lpf has no block deck; it runs the static deck of bench/tables.py
$(CROSSING_DIR)/%/status:
	@mkdir -p $(@D)
	@corner=$(patsubst %/,%,$(dir $*)); deck=$(notdir $*); started=$$(date +%s.%N); \
	if [ $$deck = reif_lpf ]; then \
	  python3 bench/crossings.py filter $$corner $(@D) > $(@D)/run.log 2>&1; \
	else \
	  bench/blockrun bench/blocks/$$deck.spice $$corner $(@D) > /dev/null 2> $(@D)/blockrun.err; \
	fi; \
	status=$$?; \
	awk -v start=$$started -v stop=$$(date +%s.%N) 'BEGIN { printf "%.1f\n", stop - start }' > $(@D)/seconds; \
	echo $$status > $@; \
	echo "crossings: $$deck at $$corner, exit $$status"

# ----------------------------------------------------------------------------
# vco bench on the extracted ring at one crossing
# ----------------------------------------------------------------------------
CROSSING         ?=
CROSSING_VCO_DIR := $(CROSSING_DIR)/$(CROSSING)/vco

.PHONY: crossing-vco

# The extraction is taken as it stands and never remade here, so a run does
# not overwrite the netlist under other runs. Run make extract after a change
# to the layout.
crossing-vco: $(BUILD)/reif_model
	@[ -n "$(CROSSING)" ] || { echo "crossing-vco: name the corner, CROSSING=sf_cold" >&2; exit 2; }
	@[ -f $(BUILD)/layout/reif_osc.spice ] || { echo "crossing-vco: no extracted ring, make extract" >&2; exit 2; }
	rm -rf $(CROSSING_VCO_DIR)
	@mkdir -p $(CROSSING_VCO_DIR)
	@started=$$(date +%s); \
	python3 bench/crossings.py vco $(CROSSING) $(CROSSING_VCO_DIR) > $(CROSSING_VCO_DIR)/run.log 2>&1; \
	echo $$? > $(CROSSING_VCO_DIR)/status; \
	echo $$(( $$(date +%s) - started )) > $(CROSSING_VCO_DIR)/seconds
	python3 bench/crossings.py collect --out $(CROSSING_VCO_DIR)/summary.txt $(CROSSING_VCO_DIR)
