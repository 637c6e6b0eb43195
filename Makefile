PYTHON ?= python3
NGSPICE ?= ngspice
BUILD := build

CORNERS := tt ss_cold ss_hot ff_hot
CROSSINGS := ss_cold_1v98 ff_hot_1v62 ff_cold_1v98 ss_cold_rclow ff_hot_rchigh
DELAY_CELL := sky130_fd_sc_hd__dlygate4sd3_1
PHASEGEN_RTL := rtl/phasegen.sv rtl/phasegen_cosim.sv
NGSPICE_SCRIPTS ?= $(realpath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

DELAY_MODELS := $(foreach corner,$(CORNERS),$(BUILD)/cosim/$(corner)/$(DELAY_CELL).v)
COSIM_LIBRARIES := $(foreach corner,$(CORNERS),$(BUILD)/cosim/$(corner)/phasegen.so)
CROSSING_MODELS := $(foreach corner,$(CROSSINGS),$(BUILD)/cosim/$(corner)/$(DELAY_CELL).v)
CROSSING_LIBRARIES := $(foreach corner,$(CROSSINGS),$(BUILD)/cosim/$(corner)/phasegen.so)
SHIM := $(BUILD)/cosim/shim/src/verilator_shim.cpp

.PHONY: all cosim cosim-crossings delay-models test-cosim test signoff convert crossings clean
.SECONDARY: $(DELAY_MODELS) $(CROSSING_MODELS)

all: cosim layout flow

# Pinned Python packages, without a cache in HOME
PYTHON_PACKAGES := $(BUILD)/python-packages.stamp

$(PYTHON_PACKAGES): requirements.txt
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p $(@D)
	touch $@

# Phase generator in d_cosim, one library per corner
cosim: $(COSIM_LIBRARIES)

cosim-crossings: $(CROSSING_LIBRARIES)

delay-models: $(DELAY_MODELS)

$(BUILD)/cosim/%/$(DELAY_CELL).v: rtl/delay_model.py
	$(PYTHON) rtl/delay_model.py --corner $* --output $@

# The stock Verilator shim of ngspice frees its VerilatedContext when Cosim_setup returns and
# then reads and sets the simulation time through it at every step. We build against a copy
# that keeps the context, and vlnggen finds it first through a local .spiceinit.
$(SHIM):
	@test -f "$(NGSPICE_SCRIPTS)/src/verilator_shim.cpp" || \
		{ echo "no verilator_shim.cpp under '$(NGSPICE_SCRIPTS)', set NGSPICE_SCRIPTS"; exit 1; }
	rm -rf $(BUILD)/cosim/shim
	mkdir -p $(@D)
	cp -r $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(@D)/
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
		-e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
		$(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > $@.tmp
	@! grep -q 'unique_ptr<VerilatedContext>' $@.tmp || \
		{ echo "the shim in $(NGSPICE_SCRIPTS) has changed, check its context"; exit 1; }
	mv $@.tmp $@

# vlnggen builds in the current folder and names the library after the first .v file, and
# ngspice exits with 0 when the build fails, so the library is checked for and then renamed.
$(BUILD)/cosim/%/phasegen.so: $(PHASEGEN_RTL) $(BUILD)/cosim/%/$(DELAY_CELL).v $(SHIM)
	rm -rf $(@D)/$(DELAY_CELL)_obj_dir $(@D)/$(DELAY_CELL).so $@
	echo "set sourcepath = ( $(abspath $(BUILD)/cosim/shim) $(NGSPICE_SCRIPTS) )" > $(@D)/.spiceinit
	cd $(@D) && $(NGSPICE) vlnggen -- --timing -j 1 --top-module phasegen_cosim \
		$(abspath $(PHASEGEN_RTL)) $(DELAY_CELL).v > vlnggen.log 2>&1
	@grep -q -- '-I$(abspath $(BUILD)/cosim/shim)/src' $(@D)/vlnggen.log || \
		{ cat $(@D)/vlnggen.log; echo "vlnggen did not use the shim in $(BUILD)/cosim/shim"; exit 1; }
	@test -f $(@D)/$(DELAY_CELL).so || \
		{ cat $(@D)/vlnggen.log; echo "vlnggen made no library for $*"; exit 1; }
	mv $(@D)/$(DELAY_CELL).so $@

# Phase generator through the stock OpenROAD flow, into build/flow
FLOW_DONE := $(BUILD)/flow/phasegen.done
.PHONY: flow

flow: $(FLOW_DONE)

$(FLOW_DONE): rtl/phasegen.sv $(wildcard flow/*)
	flow/run.sh
	touch $@

test-cosim: cosim $(PYTHON_PACKAGES)
	$(PYTHON) -m pytest -q tests/test_phasegen_cosim.py

# Sign-off, one run for each configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The leaf configurations take a minute or two in all, so they run beside the long modulator run
# on the cores that its last benches leave idle, and its report follows theirs.
LEAF_CONFIGS := $(filter-out signoff/tokeel.toml,$(CONFIGS))

signoff: all $(PYTHON_PACKAGES)
	mkdir -p $(BUILD)
	status=0; \
	signoff run signoff/tokeel.toml > $(BUILD)/signoff-tokeel.log 2>&1 & modulator=$$!; \
	for config in $(LEAF_CONFIGS); do signoff run -j 2 $$config || status=1; done; \
	wait $$modulator || status=1; cat $(BUILD)/signoff-tokeel.log; \
	echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

test: all $(PYTHON_PACKAGES)
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# The modulator at typical converting one DC input, VIN volts differential
VIN ?= 0.1
convert: all $(PYTHON_PACKAGES)
	signoff sim signoff/tokeel.toml mod_dc --corner tt --at vin=$(VIN)

# Block benches at the crossings of the corners, and the modulator at the worst one, outside CI
CROSSING_JOBS ?= 2
crossings: $(CROSSING_LIBRARIES)
	signoff run -j $(CROSSING_JOBS) crossings/tokeel_crossings.toml

# Long records on the loop model, outside CI
# model_sndr simulates the block parameters at each corner and leaves them in its run folder,
# and the records run the model on them for much longer than the bench does. They depend on
# all, so every make of a record simulates the parameters afresh.
RECORDS := $(BUILD)/records
RECORD_PARAMETERS := $(foreach corner,$(CORNERS),$(RECORDS)/$(corner)/parameters.json)
.PHONY: spectra sndr-vs-level noise-budget records

$(RECORDS)/%/parameters.json: all $(PYTHON_PACKAGES)
	rm -rf $(RECORDS)/$*/run
	signoff sim signoff/tokeel.toml model_sndr --corner $* --samples 0 --out $(RECORDS)/$*/run
	cp $(RECORDS)/$*/run/spec/model_sndr/$*/parameters.json $@

spectra: $(RECORD_PARAMETERS)
	$(PYTHON) -m model.records spectra --parameters $^ --output-dir doc/records

sndr-vs-level: $(RECORD_PARAMETERS)
	$(PYTHON) -m model.records sndr-vs-level --parameters $^ --output-dir doc/records

noise-budget: $(RECORD_PARAMETERS)
	$(PYTHON) -m model.records budget --parameters $^ --output-dir doc/records

records: spectra sndr-vs-level noise-budget

# Input offset of the transistor modulator over more mismatch samples than the sign-off's five,
# outside CI
OFFSET_SAMPLES ?= 20
.PHONY: offset-sweep

# signoff sim exits non-zero when a sample misses the 50 uV row, which a sweep records; the
# record fails on a sample that printed no offset and on one missing from the sweep.
offset-sweep: all $(PYTHON_PACKAGES)
	rm -rf $(BUILD)/offset-sweep
	signoff sim signoff/tokeel.toml mod_offset --corner tt --samples $(OFFSET_SAMPLES) --out $(BUILD)/offset-sweep \
		|| echo "offset-sweep: signoff sim exited non-zero; offset_record reads every sample"
	$(PYTHON) -m benches.offset_record $(BUILD)/offset-sweep/spec/mod_offset --samples $(OFFSET_SAMPLES) \
		--output doc/records/offset_sweep.md

# Leaf layouts, drawn with the klayout module of the signoff machine, and their pictures
# Every script runs on each make, because the planted layout faults patch a script and then
# make layout, and each takes a few seconds.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUT_CELLS := sc_network ota bias comparator driver
LAYOUT_SCRIPT_ota := ota
LAYOUT_SCRIPT_sc_network := network
LAYOUT_SCRIPT_bias := bias
LAYOUT_SCRIPT_comparator := comparator
LAYOUT_SCRIPT_driver := driver
.PHONY: layout layout-png

layout:
	$(foreach cell,$(LAYOUT_CELLS),$(LAYOUT_PYTHON) layout/$(LAYOUT_SCRIPT_$(cell)).py --output $(BUILD)/layout/$(cell).gds &&) true

layout-png: layout
	$(LAYOUT_PYTHON) layout/render.py $(BUILD)/layout/ota.gds --output doc/ota_layout.png
	$(LAYOUT_PYTHON) layout/render.py $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/layout/$(cell).gds) \
		--output doc/layout.png --width 1200 --row-width 520

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/flow
