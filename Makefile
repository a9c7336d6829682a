# ----------------------------------------------------------------------------
# Makefile   REIF build, tests and benches
# ----------------------------------------------------------------------------
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BUILD    := build

MEASURE  := src/measure/waves.cpp src/measure/edges.cpp src/measure/loop_figures.cpp src/measure/compare.cpp
HEADERS  := $(wildcard src/measure/*.hpp)

.PHONY: all test loop plots clean

# block fragments add to these
ALL_TARGETS  := $(BUILD)/reif_measure $(BUILD)/test_measure
TEST_TARGETS :=
include $(sort $(wildcard mk/*.mk))

all: $(ALL_TARGETS)

$(BUILD)/reif_measure: src/tools/reif_measure.cpp $(MEASURE) $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ src/tools/reif_measure.cpp $(MEASURE)

$(BUILD)/test_measure: tests/test_measure.cpp $(MEASURE) $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_measure.cpp $(MEASURE)

test: all $(TEST_TARGETS)
	$(BUILD)/test_measure
	tests/test_cli.sh $(BUILD)/reif_measure

# whole loop at the typical corner, through the sign-off configuration
loop: all extract
	REIF_LOOP_RUN=whole signoff sim signoff/reif.toml loop --corner tt

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Plots from a whole sign-off run (.ci/run); PLOT_PYTHON needs matplotlib
# ----------------------------------------------------------------------------
RUN      := build/signoff/reif/spec
LOOP_TT  := $(RUN)/loop/tt/loop.txt
VCO_LOGS := $(foreach corner,tt ss ff,$(corner)=$(RUN)/vco/$(corner)/command.log)

# PLOT_RUN names the run in each title, for example "CI run of abc1234, extracted ring"
PLOT_RUN ?= sign-off run

plots: all
	@test -f $(LOOP_TT) || { echo "no loop run at tt in $(RUN); run .ci/run first" >&2; exit 1; }
	$(PLOT_PYTHON) bench/plot_lock.py $(LOOP_TT) doc/plots/lock_tt.png --vdd 1.8 \
	    --title "Lock transient, whole loop on transistors, tt, $(PLOT_RUN)"
	$(PLOT_PYTHON) bench/plot_tuning.py doc/plots/tuning.png $(VCO_LOGS) --run "$(PLOT_RUN)"
	$(MAKE) -s jitter-plots
