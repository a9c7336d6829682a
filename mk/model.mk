# ----------------------------------------------------------------------------
# model.mk   loop model, Verilated reif_ctrl and model tests
# ----------------------------------------------------------------------------
VERILATOR      ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED      := $(BUILD)/verilated
VERILATED_LIB  := $(VERILATED)/Vreif_ctrl__ALL.a $(VERILATED)/libverilated.a

MODEL_SOURCES  := model/table.cpp model/analog.cpp model/loop.cpp model/logic.cpp $(wildcard model/jitter.cpp)
MODEL_HEADERS  := $(wildcard model/*.hpp)
MODEL_OBJECTS  := $(patsubst model/%.cpp,$(BUILD)/model/%.o,$(MODEL_SOURCES))
MODEL_CXXFLAGS := $(CXXFLAGS) -Imodel -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

# For a bench that links the model (bench/logic): the library, then these.
MODEL_LIB      := $(BUILD)/model/libreif_model.a
MODEL_LDLIBS   := $(MODEL_LIB) $(VERILATED_LIB) -lpthread

ALL_TARGETS  += $(BUILD)/reif_model $(BUILD)/test_model
TEST_TARGETS += test-model

.PHONY: test-model

# Verilated logic, generated under build only
$(VERILATED)/Vreif_ctrl__ALL.a: rtl/reif_ctrl.sv
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 -O3 --x-assign fast --x-initial fast --top-module reif_ctrl \
	    --Mdir $(VERILATED) -CFLAGS "-O2 -std=c++17" rtl/reif_ctrl.sv >$(VERILATED)/build.log 2>&1 \
	    || { cat $(VERILATED)/build.log >&2; exit 1; }

$(VERILATED)/libverilated.a: $(VERILATED)/Vreif_ctrl__ALL.a

$(BUILD)/model/logic.o: $(VERILATED)/Vreif_ctrl__ALL.a

$(BUILD)/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(BUILD)/model
	$(CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_LIB): $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/reif_model: model/main.cpp model/figures.cpp $(MODEL_LIB) $(VERILATED_LIB)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ model/main.cpp model/figures.cpp $(MODEL_LDLIBS)

$(BUILD)/test_model: tests/test_model.cpp model/figures.cpp $(MODEL_LIB) $(VERILATED_LIB)
	$(CXX) $(MODEL_CXXFLAGS) -o $@ tests/test_model.cpp model/figures.cpp $(MODEL_LDLIBS)

test-model: $(BUILD)/test_model $(BUILD)/reif_model
	$(BUILD)/test_model tests/cases
	tests/test_model_cli.sh $(BUILD)/reif_model tests/cases
