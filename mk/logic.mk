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
