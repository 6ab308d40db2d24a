# ============================================================================
# Makefile        loop model around the Verilated pll_ctrl, and its tests
# ============================================================================

RTL_DIR  ?= ../rtl
BUILD    ?= build
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator

# The sequencer build needs the AUTO_CAL parameter; an RTL without it is
# built as it is and runs at its preset codes.
SEQUENCER := $(shell grep -q AUTO_CAL $(RTL_DIR)/pll_ctrl.sv 2>/dev/null && echo 1 || echo 0)
SOURCES   := $(wildcard src/*.hpp) src/main.cpp

.PHONY: all test clean FORCE

all: $(BUILD)/pllmodel $(BUILD)/pllmodel_preset

# ---------------------------------------------------------------- model

define verilate
	rm -rf $(BUILD)/$(1)
	$(VERILATOR) --cc --exe --build -j 2 --top-module pll_ctrl -Wno-fatal -Wno-lint \
	    $(if $(filter 1,$(SEQUENCER)),-GAUTO_CAL=$(2)) \
	    -CFLAGS "-std=c++17 -O2 -DRTL_AUTO_CAL=$(if $(filter 1,$(SEQUENCER)),$(2),0) -I$(CURDIR)/src" \
	    -Mdir $(BUILD)/$(1) -o pllmodel $(CURDIR)/src/main.cpp $(abspath $(RTL_DIR))/pll_ctrl.sv > $(BUILD)/$(1).log 2>&1 \
	    || (tail -40 $(BUILD)/$(1).log; exit 1)
	cp $(BUILD)/$(1)/pllmodel $@
endef

# Rebuilt on every call, since RTL_DIR may point at another tree.
$(BUILD)/pllmodel: $(SOURCES) FORCE
	mkdir -p $(BUILD)
	$(call verilate,auto,1)

$(BUILD)/pllmodel_preset: $(SOURCES) FORCE
	mkdir -p $(BUILD)
	$(call verilate,preset,0)

# ---------------------------------------------------------------- unit tests

$(BUILD)/test_model: tests/test_model.cpp $(wildcard src/*.hpp)
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ tests/test_model.cpp

test: $(BUILD)/test_model
	$(BUILD)/test_model

clean:
	rm -rf $(BUILD)

FORCE:
