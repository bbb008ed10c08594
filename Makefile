# jinsupply build: leaf schematics to SPICE, and the runs of the README
CELLS := bgr_startup bgr_core bgr_opamp bgr_switch r3_trim ea pass divider mode_ls pgood lockout slope
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)

DRAWN := bgr_startup bgr_core bgr_opamp pass ea divider
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRANSISTOR_BENCHES := function dc dropout loadstep psrr loop bgr_loop iq noise startup
JOBS ?= 8

.PHONY: netlists schematics layout pex picture curves typical unit test records crossings cosim ctrl_cosim logic flow pdk coretime clean
netlists: $(NETLISTS) pdk

# The kit's ngspice models linked under build/, so that a plain ngspice run of a bench finds
# them wherever PDK_ROOT is. Only the 3 MB model folder is linked, because the sign-off copies
# build/ with its links for each planted fault.
pdk:
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || \
		{ echo "make: no sky130A models under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	@mkdir -p build/pdk/sky130A/libs.tech
	ln -sfn "$(PDK_ROOT)/sky130A/libs.tech/combined" build/pdk/sky130A/libs.tech/combined

layout: $(LAYOUTS)

# Our own extracted netlists for the regulator's benches: Magic's extraction with each device's
# fingers merged back into it, so the pass device comes back as five devices and not 500.
MERGED := pass ea divider
pex: $(MERGED:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds build/netlists/%.spice tools/pex.tcl tools/merge_fingers.py
	@mkdir -p build/pex/$*
	cd build/pex/$* && echo 'set cell $*; source ../../../tools/pex.tcl' | \
		magic -dnull -noconsole -rcfile $(MAGICRC) >extract.log 2>&1 || \
		{ tail -n 20 extract.log; exit 1; }
	python3 tools/merge_fingers.py build/pex/$*/$*.magic.spice build/netlists/$*.spice $@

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
	cd build/layout && rm -f $*.mag $*.gds && \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 || \
		{ tail -n 20 $*.log; exit 1; }
	test -s $@

# ldo_ctrl compiled for ngspice's d_cosim, which loads it into Icarus (simulation="ivlng")
cosim: build/cosim/ldo_ctrl.vvp

build/cosim/ldo_ctrl.vvp: rtl/ldo_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# ldo_ctrl alone in ngspice through its bridges; the deck names the .vvp from the project's root
ctrl_cosim: cosim
	ngspice -b benches/ctrl_cosim.sp > build/cosim/ctrl_cosim.log 2>&1 || { tail -n 20 build/cosim/ctrl_cosim.log; exit 1; }
	grep -E '^[a-z0-9_]+ += ' build/cosim/ctrl_cosim.log

# the logic's testbench and reset test, and its OpenROAD flow, as the sign-off runs them
logic:
	tests/logic/run.sh

flow:
	flow/run.sh

# pictures of the drawn cells for the docs: the bandgap core, and the loop
picture: layout
	$(PYTHON_EXE) tools/layout_png.py doc/bgr_layout.png $(foreach c,bgr_core bgr_opamp bgr_startup,build/layout/$(c).gds)
	$(PYTHON_EXE) tools/layout_png.py doc/loop_layout.png $(foreach c,pass ea divider,build/layout/$(c).gds)

# the datasheet's curves at the three corners, drawn into doc/curves/
CURVE_BENCHES := vout_temp loadstep_wave psrr_curve loop_curve startup_curve wake_curve
curves: netlists layout pex
	signoff sim curves/curves.toml $(CURVE_BENCHES) --samples 0 -j $(JOBS) --out build/signoff/curves
	python3 tools/curves.py build/signoff/curves/spec doc/curves

# each block's shortest bench at the corner crossings, kept under records/ with its command
CROSSING_BENCHES := bgr_loop offset loop dc mode_edge startup brownout lockout
crossings: netlists layout pex
	@mkdir -p records
	{ echo "# command: signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS)"; \
	  echo "# commit: $$(git describe --always --dirty 2>/dev/null)"; \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) \
	    --out build/signoff/crossings 2>&1; echo "# exit status: $$?"; } > records/crossings.txt
	cp build/signoff/crossings/spec/table.md records/crossings-table.md
	tail -n 16 records/crossings.txt

# the whole regulator at typical, with its figures
typical: netlists layout pex cosim
	signoff sim signoff/jinsupply.toml $(TRANSISTOR_BENCHES) --corner tt --samples 0 -j $(JOBS)

# tests of the project's own measurements
unit:
	python3 -m unittest discover -s tests -p "test_*.py"

# the model's mismatch yield and the integrated output noise, into records/ (outside CI)
records: netlists layout pex
	python3 -m model.records

# every sign-off configuration, whole; the open items are printed first
test: unit netlists layout pex cosim
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# core-minutes of the last sign-off run of the regulator, bench by bench, from its run folders
coretime:
	python3 tools/coretime.py build/signoff/jinsupply

clean:
	rm -rf build
