# ============================================================================
# Makefile        builds, benches and sign-off of the LC clock PLL
# ============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
CORNER   ?= tt

.PHONY: all layout plot-noise flow loop loop-behavioural loop-whole varactor-map test unit logic signoff pending crossings crossing-% bench-% hand-% clean

all: test

# ---------------------------------------------------------------- layout
# The drawn varactor and bank. The GDS stays in build/gds, and each cell's
# PNG in doc/plots is committed with this target as its generator.

DRAWN := varactor capbank

layout: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN))) $(addprefix doc/plots/,$(addsuffix .png,$(DRAWN))) \
        $(addprefix build/merged/,$(addsuffix .spice,$(DRAWN)))

build/gds/%.gds: layout/%.py
	$(PYTHON) $<

# Magic's extraction through signoff, with each device's fingers merged for
# the tank's benches in pll.toml
build/merged/%.spice: build/gds/%.gds layout/fingers.py spice/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/fingers.py build/extracted/$*.spice $@

doc/plots/%.png: build/gds/%.gds layout/plot.py
	mkdir -p doc/plots
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# ---------------------------------------------------------------- phase noise plot
# Drawn from the table of the model bench's last run at tt, and committed
# with this target as its generator.

NOISE_TABLE ?= build/signoff/pll/spec/model/tt/jitter_table.txt

plot-noise:
	$(PYTHON) model/plot_noise.py $(NOISE_TABLE) doc/plots/phase_noise.png \
	    --title "Closed loop by source, model bench at tt, commit $$(git rev-parse --short HEAD), extracted tank"

# ---------------------------------------------------------------- logic flow
# pll_ctrl through the OpenROAD flow scripts in build/flow, timed at the slow
# and fast corners; its PNG is committed with this target as its generator.

FLOW_GDS := build/flow/results/sky130hd/pll_ctrl/base/6_final.gds

flow:
	$(PYTHON) bench/flow.py

doc/plots/pll_ctrl.png: $(FLOW_GDS) flow/plot.py
	$(KLAYOUT_PYTHON) flow/plot.py $< $@

# ---------------------------------------------------------------- closed loop

loop:
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)

loop-behavioural:
	$(PYTHON) bench/loop_behavioural.py

# The whole transistor loop for WHOLE_US at tt, outside CI: over an hour of
# CPU. Its figures go to build/whole/figures.txt and are recorded in doc/.
WHOLE_US ?= 1.2
LEAVES   := $(filter-out $(CURDIR)/spice/pll.spice,$(sort $(wildcard $(CURDIR)/spice/*.spice)))

loop-whole:
	rm -rf build/whole
	mkdir -p build/whole
	printf '* tt\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n.param coil_q=11\n' \
	    > build/whole/header.spice
	for cell in $(LEAVES); do echo ".include $$cell" >> build/whole/cells.spice; done
	SIGNOFF_HEADER=$(CURDIR)/build/whole/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/whole/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/whole SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_COIL_Q=11 \
	    $(PYTHON) bench/loop.py --band 6 --whole $(WHOLE_US)e-6 | tee build/whole/figures.txt

# ---------------------------------------------------------------- block benches

bench-%:
	$(SIGNOFF) sim signoff/pll.toml $* --corner $(CORNER)

varactor-map:
	$(PYTHON) bench/varactor_map.py $(CORNER)

# ---------------------------------------------------------------- decks by hand
# make hand-DECK runs bench/DECK.spice with its .param defaults at the
# kit's corner CORNER, 27 C and 1.8 V, in build/hand/DECK.

HAND_TEMP ?= 27
HAND_VDD  ?= 1.8
STDCELLS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

hand-%: bench/%.spice
	rm -rf build/hand/$*
	mkdir -p build/hand/$*
	printf '* corner $(CORNER)\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(CORNER)\n.temp $(HAND_TEMP)\n.param vdd=$(HAND_VDD)\n.param coil_q=11\n' \
	    > build/hand/$*/header.spice
	printf '* cells\n.include $(STDCELLS)\n' > build/hand/$*/cells.spice
	for cell in $(LEAVES); do echo ".include $$cell" >> build/hand/$*/cells.spice; done
	printf 'set num_threads=1\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > build/hand/$*/.spiceinit
	cp $< bench/*.inc build/hand/$*/
	if grep -q 'loop_logic.inc' $<; then \
	    iverilog -g2012 -Ppll_ctrl_cosim.AUTO_CAL=0 -o build/hand/$*/pll_ctrl_cosim.vvp rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv; \
	    $(PYTHON) bench/probe_top.py build/hand/$*/pll_probed.spice; \
	    echo ".include pll_probed.spice" >> build/hand/$*/cells.spice; fi
	cd build/hand/$* && ngspice -b $*.spice

# ---------------------------------------------------------------- tests

unit:
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C model test

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

logic: build/pll_ctrl_synth.stat
	verilator --lint-only -Wall rtl/pll_ctrl.sv
	verilator --lint-only -Wall --top-module pll_ctrl_cosim rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
	sh tb/run_logic.sh
	iverilog -g2012 -Ppll_ctrl_cosim.AUTO_CAL=0 -o build/pll_ctrl_cosim.vvp rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
	ngspice -b bench/cosim_smoke.spice

build/pll_ctrl_synth.stat: rtl/pll_ctrl.sv
	mkdir -p build
	yosys -q -l build/pll_ctrl_synth.log -p "read_liberty -lib $(LIBERTY); \
	    read_slang rtl/pll_ctrl.sv --top pll_ctrl; synth -flatten -top pll_ctrl; \
	    select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$dlatch* t:\$$adlatch*; \
	    dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	    abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean -purge; \
	    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    select -assert-none t:*__dl* t:*isolatch*; check -assert; \
	    tee -q -o $@ stat -liberty $(LIBERTY)"
	grep " cells" $@

test: unit logic signoff

signoff: layout
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- crossings
# The blocks' short benches at the four crossings of the specification's
# ranges, outside CI, two benches at a time for each crossing and the
# crossings side by side. Each crossing's table and values land in
# build/crossings/NAME/spec, and build/crossings/figures.md gathers the
# rows of all four for doc/crossings.md.

CROSSINGS        := slow_cold fast_hot_low slow_fast_rc fast_slow_rc
CROSSING_BENCHES := vco div pfdcp regulator supply model

crossings:
	mkdir -p build/crossings
	git rev-parse HEAD > build/crossings/commit
	status=0; $(MAKE) -k -j 4 $(addprefix crossing-,$(CROSSINGS)) || status=$$?; \
	$(PYTHON) crossings/table.py build/crossings $(CROSSINGS) > build/crossings/figures.md && exit $$status

crossing-%:
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* -j 2 \
	    --out build/crossings/$* > build/crossings/$*.log 2>&1

clean:
	rm -rf build model/build
