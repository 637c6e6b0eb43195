PYTHON ?= python3
NGSPICE ?= ngspice
BUILD := build

CORNERS := tt ss_cold ss_hot ff_hot
DELAY_CELL := sky130_fd_sc_hd__dlygate4sd3_1
PHASEGEN_RTL := rtl/phasegen.sv rtl/phasegen_cosim.sv
NGSPICE_SCRIPTS ?= $(realpath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)

DELAY_MODELS := $(foreach corner,$(CORNERS),$(BUILD)/cosim/$(corner)/$(DELAY_CELL).v)
COSIM_LIBRARIES := $(foreach corner,$(CORNERS),$(BUILD)/cosim/$(corner)/phasegen.so)
SHIM := $(BUILD)/cosim/shim/src/verilator_shim.cpp

.PHONY: all cosim delay-models test-cosim test signoff convert clean
.SECONDARY: $(DELAY_MODELS)

all: cosim

# Phase generator in d_cosim, one library per corner
cosim: $(COSIM_LIBRARIES)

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

test-cosim: cosim
	$(PYTHON) -m pytest -q tests/test_phasegen_cosim.py

# Sign-off, one run for each configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# The modulator at typical converting one DC input, VIN volts differential
VIN ?= 0.1
convert: all
	signoff sim signoff/tokeel.toml mod_dc --corner tt --at vin=$(VIN)

clean:
	rm -rf $(BUILD)/cosim
