# kulora: build, run a pulse, test and sign off.
#   make pulse    one biphasic pulse at typical (schematic): figures, and doc/pulse.png
#   make test     the measurement tests, then `signoff run` on each configuration in
#                 signoff/, then the pending list
#   make rtl      the sequencer and the linearity bench's driver as d_cosim libraries
#   make blocks   the blocks' development benches at typical
#   make layout   the copier's layout, build/copier.gds
#   make crossings  each block's bench at the crossings of the supply, temperature and
#                 process ranges, figures in doc/crossings_figures.md
#   make balance  the channel's residual before and after balance, 10 mismatch samples at tt
# Nothing built is committed: all of it lands in build/.

ROOT    := $(CURDIR)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl pulse blocks layout balance crossings test test-measure signoff pending clean

all: rtl

# ---- logic: d_cosim shared libraries through ngspice's vlnggen (Verilator) ----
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

# ---- the copier drawn in Magic from the kit's device generators ----
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/copier.gds
build/copier.gds: layout/copier.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/copier.tcl > build/copier_layout.log 2>&1 || { tail -20 build/copier_layout.log; exit 1; }
	test -f $@ || { tail -20 build/copier_layout.log; exit 1; }

# ---- one pulse at typical ----
pulse: rtl layout
	tclsh benches/pulse.tcl

# ---- the blocks' development benches at typical (not sign-off rows) ----
blocks:
	for b in dac_unit copier_unit hbridge_unit comparator_unit; do \
	  signoff sim benches/blocks/blocks.toml $$b --corner tt || exit 1; done
	signoff sim benches/blocks/splitter.toml splitter_unit --corner tt

# ---- balance over 10 mismatch samples at tt (outside CI; about 10 CPU-minutes) ----
balance: rtl
	signoff sim benches/balance.toml channel --corner tt --samples 10 -j 2 --out build/balance
	tclsh benches/balance.tcl build/balance/spec/channel doc/balance_table.md

# ---- the blocks' benches at the crossings of the ranges (outside CI) ----
crossings:
	mkdir -p build/crossings
	tclsh benches/blocks/crossings.tcl doc/crossings_figures.md

# ---- tests and sign-off ----
test: test-measure signoff pending

test-measure:
	for t in tests/*.test; do tclsh $$t || exit 1; done

signoff: rtl layout
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
