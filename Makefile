# pepvgoref: netlists, the main job and the tests
CELLS := kuijk_core core_ota bootstrap summer bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pepvgoref.toml

.PHONY: all netlists main test pytest signoff pending clean
all: main

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

xschem/kuijk_core.sch: xschem/kuijk_core.py xschem/schematic.py
	python3 xschem/kuijk_core.py

main: netlists
	signoff sim $(CONFIG) vref_temp --corner tt
	@awk 'BEGIN { print "temp/C   VREF/V    VO/V      VNL/mV" } { printf "%6.0f   %.5f   %.5f   %7.3f\n", $$1, $$2, $$4, $$6 }' \
		build/signoff/pepvgoref.sim.vref_temp/spec/vref_temp/tt/vref_temp.txt

pytest:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlists pytest signoff

clean:
	rm -rf build
