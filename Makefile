# ------------------------------------------------------------------------------
# Makefile  --  build, conversion and tests of kimpad
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/kimpad.toml
CORE_CONFIG := signoff/core.toml
PHASE   ?= 73.125
comma   := ,
CONVERSION_MINUTES := 10
# cores for the sweeps outside CI
SWEEP_JOBS ?= 3

.PHONY: all logic conversion signoff test clean

all: logic flow layout core-extracted

# ---------------------------------------------------------------- logic
VERILATOR        ?= verilator
NGSPICE          ?= ngspice
LOGIC_SOURCES    := $(sort $(wildcard logic/*.sv))
LOGIC_TB_SOURCES := tests/logic/kimpad_logic_tb.sv tests/logic/kimpad_logic_tb.cpp

.PHONY: test-logic

logic: build/logic/kimpad_logic.so

# vlnggen names its library after a *.v argument and writes ".so" when every
# source is .sv, so it runs in an empty directory and the result is renamed.
build/logic/kimpad_logic.so: $(LOGIC_SOURCES)
	rm -rf build/logic/vlnggen
	mkdir -p build/logic/vlnggen
	cd build/logic/vlnggen && $(NGSPICE) vlnggen -- -j 2 --top-module kimpad_logic \
	  $(abspath $(LOGIC_SOURCES)) < /dev/null > vlnggen.log 2>&1
	test -f build/logic/vlnggen/.so || { tail -20 build/logic/vlnggen/vlnggen.log; exit 1; }
	mv build/logic/vlnggen/.so $@

build/logic/kimpad_logic_tb: $(LOGIC_SOURCES) $(LOGIC_TB_SOURCES)
	mkdir -p build/logic
	$(VERILATOR) --cc --exe --build -j 2 -Wall --top-module kimpad_logic_tb \
	  --Mdir build/logic/tb -o ../kimpad_logic_tb -MAKEFLAGS OPT_FAST=-O2 \
	  $(LOGIC_SOURCES) $(LOGIC_TB_SOURCES)

# The bench replays CCO edges from the model into the RTL and compares
# every word with model.logic.
test-logic: build/logic/kimpad_logic_tb build/logic/kimpad_logic.so
	$(PYTHON) tests/logic/logic_bench.py --no-build
	$(NGSPICE) -b tests/logic/kimpad_logic_cosim.cir

# ---------------------------------------------------------------- flow
FLOW_SOURCES := flow/config.mk flow/kimpad_logic.sdc $(wildcard flow/*.tcl) flow/run_flow.py

.PHONY: flow

flow: build/flow/kimpad_logic.routed.v

# The stock ORFS flow from the sources, about 710 CPU s on two threads, with
# the timing of each library corner read alone after it.
build/flow/kimpad_logic.routed.v: $(LOGIC_SOURCES) $(FLOW_SOURCES) | build/logic/kimpad_logic.so
	$(PYTHON) flow/run_flow.py

# ---------------------------------------------------------------- layout
MAGIC   ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture core-extracted

LVS_VIEWS := build/lvs/kimpad_gm.spice build/lvs/kimpad_cco.spice

layout: build/layout/kimpad_core.gds $(LVS_VIEWS)

# Apart from layout, whose planted fault must still build when LVS fails.
core-extracted: build/layout/kimpad_core.merged.spice

# The LVS view of a drawn block is its schematic without the estimated wire
# loads, which the converter's schematic runs keep and the layout replaces.
build/lvs/%.spice: analog/%.spice
	mkdir -p build/lvs
	sed -e '/^cw[0-9]/d' $< > $@

# Magic returns 0 after a script error, so the GDS is removed first and
# checked after.
build/layout/kimpad_core.gds: layout/kimpad_core.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/kimpad_core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	test -f $@ || { tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT) -zz -r layout/extblock.py -rd gds=$@

# The converter's rows run the extracted core with each schematic instance's
# fingers merged again into one device.
build/layout/kimpad_core.merged.spice: build/layout/kimpad_core.gds $(LVS_VIEWS) \
    analog/kimpad_core.spice layout/merge_fingers.py
	$(SIGNOFF) extract $(CORE_CONFIG) kimpad_core
	$(PYTHON) layout/merge_fingers.py build/extracted/kimpad_core.spice $@ \
	  analog/kimpad_core.spice $(LVS_VIEWS)

layout-picture: build/layout/kimpad_core.gds layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd png=doc/kimpad_core_layout.png

# ---------------------------------------------------------------- runs
conversion: logic layout core-extracted
	@echo "conversion: one transistor run at tt, $(PHASE) deg, about $(CONVERSION_MINUTES) minutes on one core"
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --at phase_deg=$(PHASE)

# The core's configuration runs beside the converter's on two cores, and
# the target fails after both when either fails.
signoff: all
	@mkdir -p build; status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) -j 2 > build/signoff-core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/signoff-core.log; \
	echo "Pending items (signoff/pending):"; \
	grep -vE '^\s*(#|$$)' signoff/pending || echo "(none)"; \
	exit $$status

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# ---------------------------------------------------------------- sweeps
# Outside CI. Each writes its table into doc/, failures included.
CROSSINGS       := ss_hot,ff_cold,ff_hot_low,ss_cold_high,ss_cold_rfast,ff_hot_rslow
CROSSING_BENCHES = startup tuning gm_noise buffer bias_loop

.PHONY: crossings crossings-conversion headroom mismatch

# The table is written even when rows fail; the target then fails after it.
crossings: layout core-extracted
	mkdir -p build
	status=0; $(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  -j $(SWEEP_JOBS) --samples 0 --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	$(PYTHON) tools/values_table.py build/crossings/spec/values.csv \
	  "Rows at the crossings (extracted core, make crossings)" $(subst $(comma), ,$(CROSSINGS)) \
	  > doc/crossings_table.rst && exit $$status

# One conversion at each crossing, at the phase of the corner row (73.125 deg).
crossings-conversion: logic layout core-extracted
	mkdir -p build
	status=0; $(SIGNOFF) sim sweeps/crossings.toml conversion --corner $(CROSSINGS) --at phase_deg=73.125 \
	  -j $(SWEEP_JOBS) --samples 0 --out build/crossings_conversion > build/crossings_conversion.log 2>&1 || status=$$?; \
	cat build/crossings_conversion.log; \
	$(PYTHON) tools/values_table.py build/crossings_conversion/spec/values.csv \
	  "Conversion at the crossings (extracted core, make crossings-conversion)" $(subst $(comma), ,$(CROSSINGS)) \
	  > doc/crossings_conversion_table.rst && exit $$status

# Saturation margin at the CI corners and the crossings, on the schematic
# core, whose device names the deck reads (benches/headroom.sp).
HEADROOM_CORNERS := tt,ss_cold,ff_hot,$(CROSSINGS)
headroom: layout core-extracted
	mkdir -p build
	status=0; $(SIGNOFF) sim sweeps/crossings.toml headroom --schematic --corner $(HEADROOM_CORNERS) \
	  -j $(SWEEP_JOBS) --samples 0 --out build/headroom > build/headroom.log 2>&1 || status=$$?; \
	cat build/headroom.log; \
	$(PYTHON) tools/values_table.py build/headroom/spec/values.csv \
	  "Saturation margin (schematic core, make headroom)" $(subst $(comma), ,$(HEADROOM_CORNERS)) \
	  > doc/headroom_table.rst && exit $$status

mismatch: layout core-extracted
	mkdir -p build
	status=0; $(SIGNOFF) sim $(CONFIG) tuning --corner ss_cold,tt,ff_hot --samples 20 \
	  -j $(SWEEP_JOBS) --out build/mismatch > build/mismatch.log 2>&1 || status=$$?; \
	cat build/mismatch.log; \
	$(PYTHON) tools/values_table.py build/mismatch/spec/values.csv \
	  "Tuning rows over 20 mismatch samples (extracted core, make mismatch)" ss_cold tt ff_hot \
	  > doc/mismatch_table.rst && exit $$status

# Model sweep of the counter rounding over F_NOM at 16 windows, both edges and
# the rising edge alone, with the range and settling checks of both edges.
.PHONY: rounding-sweep
rounding-sweep:
	mkdir -p build
	$(PYTHON) -m model.rounding_sweep > build/rounding_sweep.rst
	mv build/rounding_sweep.rst doc/rounding_sweep.rst

# ---------------------------------------------------------------- datasheet
# From the values of the last whole sign-off run (make signoff or make test).
# RUN names that run in the results table. MORE_RUNS adds later runs of a few
# benches, as pairs of a values.csv and a quoted name, whose rows stand in front.
.PHONY: datasheet
RUN ?= the last signoff run
datasheet:
	test -f build/signoff/kimpad/spec/values.csv
	$(PYTHON) tools/datasheet_table.py $(CONFIG) build/signoff/kimpad/spec/values.csv "$(RUN)" \
	  $(MORE_RUNS) > build/datasheet_results.rst
	mv build/datasheet_results.rst doc/datasheet_results.rst

# The plots also run a static tuning sweep at each corner on the netlists of
# that run (about 400 CPU s).
.PHONY: datasheet-plots
datasheet-plots:
	test -f build/signoff/kimpad/spec/values.csv
	$(PYTHON) tools/datasheet_plots.py build/signoff/kimpad/spec/values.csv --run "$(RUN)"

clean:
	rm -rf build
