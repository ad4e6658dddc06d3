# ============================================================================
# Makefile  Builds Sikmir's layouts, netlists and views, runs its tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK      ?= sky130A
export PDK

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM   := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
            --tcl 'set undo_type memory' --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'
CONFIGS  := prims

.PHONY: all prims benches test mismatch clean

# ---------------------------------------------------------------- build

all: prims benches

build/sizing/units.tcl: tools/sizing.tcl tools/mismatch_constants.tcl
	mkdir -p build/sizing
	tclsh tools/sizing.tcl -constants tools/mismatch_constants.tcl -out $@ > build/sizing/report.txt
	cat build/sizing/report.txt

prims: build/sizing/units.tcl
	rm -rf build/prims
	$(MAGIC) layout/prims.tcl < /dev/null
	test -s build/prims/prims_nmirror_1_4.gds -a -s build/prims/prims_pmirror_ref7.gds
	test $$(ls build/prims/prims_sweep_*.gds | wc -l) -eq $$(grep -c '^prims_sweep_' layout/prims_sweep.table)

benches: build/benches/mirrors.spice

build/benches/%.spice: benches/%.sch $(wildcard cells/*.sym)
	mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) -o build/benches -N $*.spice $<
	test -s $@ && ! grep -q 'IS MISSING' $@

# ---------------------------------------------------------------- tests and sign-off

test: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAGIC) tests/all.tcl magic < /dev/null || status=1; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	echo "---------------------------------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- outside the build

mismatch:
	tclsh tools/mismatch_mc.tcl

clean:
	rm -rf build
