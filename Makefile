# ============================================================================
# Makefile  Builds Sikmir's layouts, netlists and views, runs its tests
# ============================================================================

PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
PDK        ?= sky130A
export PDK

MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# xschem runs only the last --tcl option, so every setting goes into one
XSCHEM     := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells
CONFIGS    := prims flash3

.PHONY: all prims flash3 benches schematics test mismatch clean

# ---------------------------------------------------------------- build

all: prims flash3 benches schematics

build/sizing/units.tcl: tools/sizing.tcl tools/mismatch_constants.tcl
	mkdir -p build/sizing
	tclsh tools/sizing.tcl -constants tools/mismatch_constants.tcl -out $@ > build/sizing/report.txt
	cat build/sizing/report.txt

prims: build/sizing/units.tcl
	rm -rf build/prims
	$(MAGIC) layout/prims.tcl < /dev/null
	test -s build/prims/prims_nmirror_1_4.gds -a -s build/prims/prims_pmirror_ref7.gds \
	     -a -s build/prims/prims_pdense_ref7.gds
	test $$(ls build/prims/prims_sweep_*.gds | wc -l) -eq $$(grep -c '^prims_sweep_' layout/prims_sweep.table)

flash3: build/sizing/units.tcl
	rm -rf build/flash3
	$(MAGIC) layout/flash3.tcl < /dev/null
	test -s build/flash3/flash3_comparator.gds -a -s build/flash3/flash3_slice_1.gds -a -s build/flash3/flash3_slice_7.gds
	test -s build/flash3/flash3_input_diode.gds -a -s build/flash3/flash3_input_copies.gds \
	     -a -s build/flash3/flash3_input_driver.gds -a -s build/flash3/flash3_input.gds
	test -s build/flash3/flash3_encoder.gds -a -s build/flash3/flash3_reference.gds
	test -s build/flash3/flash3_hyst.gds -a -s build/flash3/flash3_cascode.gds -a -s build/flash3/flash3.gds

benches: build/benches/mirrors.spice build/benches/slice.spice build/benches/input_dc.spice \
         build/benches/input_step.spice build/benches/input_loop.spice build/benches/enc.spice \
         build/benches/flash3_step.spice \
         build/benches/flash3_dc.spice

schematics: build/schematics/flash3_comparator.spice build/schematics/flash3_slice_1.spice \
            build/schematics/flash3_slice_7.spice build/schematics/flash3_input_diode.spice \
            build/schematics/flash3_input_copies.spice build/schematics/flash3_input_driver.spice \
            build/schematics/flash3_input.spice build/schematics/flash3_encoder.spice \
            build/schematics/flash3_reference.spice build/schematics/flash3_cascode.spice \
            build/schematics/flash3_hyst.spice \
            build/schematics/flash3.spice

build/benches/%.spice: benches/%.sch $(wildcard cells/*.sym)
	mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o build/benches -N $*.spice $<
	test -s $@ && ! grep -q 'IS MISSING' $@

build/schematics/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	mkdir -p build/schematics $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set top_is_subckt 1' -o build/schematics -N $*.spice $<
	test -s $@ && ! grep -q 'IS MISSING' $@ && grep -q '^\.subckt $* ' $@

# ---------------------------------------------------------------- tests and sign-off

# The tcltest and Magic suites run beside the sign-offs, which read nothing
# that they write; their logs are printed once all have ended.
test: all
	@status=0; \
	mkdir -p build/tests; \
	( tclsh tests/all.tcl > build/tests/suites_tclsh.log 2>&1; echo $$? > build/tests/suites_tclsh.status ) & \
	( $(MAGIC) tests/all.tcl magic < /dev/null > build/tests/suites_magic.log 2>&1; \
	  echo $$? > build/tests/suites_magic.status ) & \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	wait; \
	for suite in tclsh magic; do \
	    cat build/tests/suites_$$suite.log; \
	    [ "$$(cat build/tests/suites_$$suite.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	tclsh tests/all.tcl signoff || status=1; \
	echo "---------------------------------------------------------------- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- outside the build

mismatch:
	tclsh tools/mismatch_mc.tcl

clean:
	rm -rf build
