# pepvgoref: netlists, the main job and the tests
CELLS := kuijk_core core_ota bootstrap summer bias atb_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pepvgoref.toml
CORE_CONFIG := signoff/kuijk_core.toml
SKEWED_CONFIG := signoff/pepvgoref_skewed.toml
LAYOUT := build/layout/kuijk_core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout layout-png main test pytest signoff pending crossings idd-codes code-steps startup-mismatch array-resistance clean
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

# The core's and the skewed corner's configurations run in the background beside the main one,
# because alone they would leave cores idle after it. Their logs follow the main run's, each
# ending in its verdict.
SIDE_CONFIGS := $(CORE_CONFIG) $(SKEWED_CONFIG)

signoff: netlists layout
	@rm -rf build/logs && mkdir -p build/logs
	@pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	echo "== signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	  echo; echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# runs outside CI, recorded in doc/
# Trim, the operating point and PSRR run at the grid of runs/crossings.toml (every process corner at
# both supply ends and both temperature ends), and the loops and start-up at the crossing cases.
CROSSING_GRID := $(foreach process,tt ss ff sf fs,$(foreach supply,1v62 1v98,$(foreach temp,m40 125,$(process)_$(supply)_$(temp))))
CROSSING_CASES := tt ss_1v62_m40 ff_1v98_125 ff_1v62_m40 ff_1v62_125 sf_1v62_125 fs_1v62_125 ss_1v62_125 \
	ss_1v55_m40 ss_1v62_m40_rlow ff_1v62_125_rhigh ss_1v62_125_rhigh fs_1v62_125_rhigh fs_1v98_125_rhigh
CROSSING_JOBS := 8
empty :=
comma := ,
listed = $(subst $(empty) $(empty),$(comma),$(strip $(1)))

# Without --samples 0 the trim would also run the 30 samples of the mismatch rows at every corner.
crossings: netlists layout
	rm -rf build/crossings
	-signoff sim runs/crossings.toml trim --samples 0 --corner $(call listed,$(CROSSING_GRID)) --out build/crossings/trim -j $(CROSSING_JOBS)
	-signoff sim runs/crossings.toml dcop psrr --samples 0 --corner $(call listed,$(sort $(CROSSING_GRID) $(CROSSING_CASES))) --out build/crossings/op -j $(CROSSING_JOBS)
	-signoff sim runs/crossings.toml pm_core pm_boot startup --samples 0 --corner $(call listed,$(CROSSING_CASES)) --out build/crossings/loops -j $(CROSSING_JOBS)
	python3 doc/records.py crossings build/crossings

# supply current at ff, 1.98 V, 125 C with every code at zero, mid-scale and full scale: decoder leakage
idd-codes: netlists layout
	-signoff sim $(CONFIG) idd --samples 0 --corner ff_1v98_125 --at code_set=0,1,2 --out build/idd_codes -j 3
	python3 doc/records.py idd_codes build/idd_codes

startup-mismatch: netlists layout
	-signoff sim runs/startup_mismatch.toml startup --corner ss_1v62_m40 --out build/startup_mismatch
	python3 doc/records.py startup_mismatch build/startup_mismatch

# Magic's resistance extraction of the bipolar array, now and before its ground straps
array-resistance: netlists layout
	python3 doc/pnp_array_resistance.py

# r2 63 to 64, r4 127 to 128 and r5 15 to 16 while running
code-steps: netlists layout
	-signoff sim $(CONFIG) code_step --samples 0 --corner tt,ss_1v62_m40,ff_1v98_125 --at step=2,4,5 --out build/code_steps -j 3
	python3 doc/records.py code_steps build/code_steps

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlists pytest signoff

clean:
	rm -rf build
