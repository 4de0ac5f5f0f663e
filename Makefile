ROOT    := $(CURDIR)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl logic flow model decay-loads datasheet pulse blocks layout balance crossings test test-measure signoff pending clean

all: rtl

# Debian packages the project uses besides the machine's own tools
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make g++ gnuplot-nox tcl tcllib >/dev/null

# D_COSIM LIBRARIES
rtl: build/rtl/kulora_seq.so build/rtl/lin_driver.so

# vlnggen names the library after the first .v file among its arguments.
# POSIXLY_CORRECT keeps ngspice from taking Verilator's options (--timing) for its own.
VLNG = rm -rf build/rtl/$*_obj_dir $@; cd build/rtl && POSIXLY_CORRECT=1 ngspice vlnggen $(1) $*.v > $*.log 2>&1; \
       test -f $*.so || { cat $*.log; exit 1; }

build/rtl/kulora_seq.so: build/rtl/%.so: build/rtl/%.v rtl/kulora_pkg.sv rtl/sequencer.sv
	$(call VLNG,$(ROOT)/rtl/kulora_pkg.sv $(ROOT)/rtl/sequencer.sv)

build/rtl/lin_driver.so: build/rtl/%.so: build/rtl/%.v rtl/kulora_pkg.sv
	$(call VLNG,--timing $(ROOT)/rtl/kulora_pkg.sv)

build/rtl/kulora_seq.v: rtl/kulora_seq.sv
	mkdir -p build/rtl && cp $< $@

build/rtl/lin_driver.v: benches/drivers/lin_driver.sv
	mkdir -p build/rtl && cp $< $@

# LOGIC
logic:
	tclsh benches/logic.tcl

flow:
	tclsh flow/flow.tcl

# MODEL
model: build/model/kulora.osdi
build/model/kulora.osdi: model/kulora.va
	mkdir -p build/model
	openvaf $< -o $@

# The model bench at tt gives the parameters (about 70 CPU-seconds), then 518 model runs.
decay-loads: rtl layout model
	signoff sim signoff/kulora.toml model --corner tt --out build/model_tt
	tclsh benches/model/decay_loads.tcl build/model_tt/spec/model/tt/params.txt build/decay_loads doc

# COPIER LAYOUT
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/copier.gds
build/copier.gds: layout/copier.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/copier.tcl > build/copier_layout.log 2>&1 || { tail -20 build/copier_layout.log; exit 1; }
	test -f $@ || { tail -20 build/copier_layout.log; exit 1; }

# ONE PULSE AT TYPICAL
pulse: rtl layout model
	tclsh benches/pulse.tcl

# DEVELOPMENT BENCHES
blocks:
	for b in dac_unit copier_unit hbridge_unit comparator_unit; do \
	  signoff sim benches/blocks/blocks.toml $$b --corner tt || exit 1; done
	signoff sim benches/blocks/splitter.toml splitter_unit --corner tt

# BALANCE OVER MISMATCH
balance: rtl
	signoff sim benches/balance.toml channel --corner tt --samples 10 -j 2 --out build/balance
	tclsh benches/balance.tcl build/balance/spec/channel doc/balance_table.md

# CROSSINGS
crossings:
	mkdir -p build/crossings
	tclsh benches/blocks/crossings.tcl doc/crossings_figures.md

# DATASHEET FROM THE LAST SIGNOFF RUN
RUN ?= the signoff run in build/signoff/kulora
datasheet:
	tclsh tools/datasheet.tcl build/signoff/kulora/spec/values.csv "$(RUN)"
	tclsh tools/linearity_plot.tcl build/signoff/kulora/spec "$(RUN)" doc/linearity.png

# TESTS AND SIGN-OFF
test: test-measure signoff pending

test-measure:
	for t in tests/*.test; do tclsh $$t || exit 1; done

signoff: rtl layout model
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
