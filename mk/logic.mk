# ----------------------------------------------------------------------------
# logic.mk   reif_ctrl lint, reset test and logic bench
# ----------------------------------------------------------------------------
LOGIC_RTL := rtl/reif_ctrl.sv

.PHONY: logic-lint logic-reset-test

ALL_TARGETS  += $(BUILD)/logic/lint.ok
TEST_TARGETS += logic-reset-test

$(BUILD)/logic/lint.ok: $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	verilator --lint-only -Wall $(LOGIC_RTL)
	iverilog -g2012 -o $(BUILD)/logic/compile.vvp $(LOGIC_RTL)
	@touch $@

logic-lint: $(BUILD)/logic/lint.ok

logic-reset-test: $(BUILD)/logic/lint.ok
	bench/logic/test_reset_fault.sh

# logic bench, linked with the loop model and its Verilated reif_ctrl
ifneq ($(wildcard model/loop.cpp),)
ALL_TARGETS += $(BUILD)/logic/logic_bench
endif

$(BUILD)/logic/logic_bench: bench/logic/logic_bench.cpp $(BUILD)/model/libreif_model.a \
                            $(BUILD)/verilated/Vreif_ctrl__ALL.a $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ bench/logic/logic_bench.cpp $(MODEL_LDLIBS)

ifneq ($(wildcard model/loop.cpp),)
TEST_TARGETS += logic-bench-inputs logic-fault-test
endif

.PHONY: logic-bench-inputs logic-fault-test
logic-bench-inputs: $(BUILD)/logic/logic_bench
	bench/logic/test_bench_inputs.sh

logic-fault-test: $(BUILD)/logic/logic_bench
	bench/logic/test_logic_fault.sh
