# jinsupply build: leaf schematics to SPICE, and the runs of the README
CELLS := bgr_startup bgr_core bgr_opamp r3_trim ea divider mode_ls
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)

DRAWN := bgr_startup bgr_core bgr_opamp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRANSISTOR_BENCHES := function dc dropout loadstep psrr loop bgr_loop iq noise startup
JOBS ?= 8

.PHONY: netlists schematics layout typical test clean
netlists: $(NETLISTS)

layout: $(LAYOUTS)

schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/%.cir tools/cir2sch.py
	python3 tools/cir2sch.py $<

# xschem comments out the top cell's .subckt and .ends, so we restore them and drop .end
# to give a file that a plain ngspice deck can include.
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o ../build/netlists -N $*.raw.spice $*.sch
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlists/$*.raw.spice > $@
	grep -q '^\.subckt $* ' $@

# Each script draws its cell afresh, because the device generator stops on an instance that
# already exists in an old .mag.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f $*.mag && \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

# the whole regulator at typical, with its figures
typical: netlists layout
	signoff sim signoff/jinsupply.toml $(TRANSISTOR_BENCHES) --corner tt --samples 0 -j $(JOBS)

# every sign-off configuration, whole; the open items are printed first
test: netlists layout
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build
