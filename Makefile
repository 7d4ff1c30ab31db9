# pepvgoref: netlists, the main job and the tests
CELLS := kuijk_core core_ota bootstrap summer bias atb_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pepvgoref.toml
CORE_CONFIG := signoff/kuijk_core.toml
LAYOUT := build/layout/kuijk_core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout layout-png main test pytest signoff pending crossings startup-mismatch code-steps clean
all: main

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# schematics typed out by a script of their own
xschem/%.sch: xschem/%.py xschem/schematic.py
	python3 $<

# the drawn core: Magic runs the script in an empty folder, so no stale cell is loaded
layout: $(LAYOUT)

$(LAYOUT): layout/kuijk_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/kuijk_core.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^kuijk_core: written' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

layout-png: $(LAYOUT)
	$(PYTHON_EXE) doc/plots/layout_png.py $(LAYOUT) doc/plots/kuijk_core_layout.png

main: netlists layout
	signoff sim $(CONFIG) vref_temp --corner tt
	@awk 'BEGIN { print "temp/C   VREF/V    VO/V      VNL/mV" } { printf "%6.0f   %.5f   %.5f   %7.3f\n", $$1, $$2, $$4, $$6 }' \
		build/signoff/pepvgoref.sim.vref_temp/spec/vref_temp/tt/vref_temp.txt

pytest:
	python3 -m pytest -q tests

signoff: netlists layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# runs outside CI, recorded in doc/
CROSSING_BENCHES := dcop psrr pm_core pm_boot startup
# every bench at every corner of runs/crossings.toml, in place of each row's own corners
CROSSING_CORNERS := $(shell python3 -c 'import sys, tomllib; print(",".join(c["name"] for f in sys.argv[1:] for c in tomllib.load(open(f, "rb")).get("corner", [])))' signoff/pepvgoref.limits.toml runs/crossings.toml)

crossings: netlists layout
	-signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
	python3 doc/records.py crossings build/crossings

startup-mismatch: netlists layout
	-signoff sim runs/startup_mismatch.toml startup --corner ss_1v62_m40 --out build/startup_mismatch
	python3 doc/records.py startup_mismatch build/startup_mismatch

# r2 63 to 64, r4 127 to 128 and r5 15 to 16 while running
code-steps: netlists layout
	-signoff sim $(CONFIG) code_step --corner tt,ss_1v62_m40,ff_1v98_125 --at step=2,4,5 --out build/code_steps
	python3 doc/records.py code_steps build/code_steps

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlists pytest signoff

clean:
	rm -rf build
