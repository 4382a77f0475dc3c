# cinch-tone build
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
KITS := sky130 sg13g2
MAGICRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The kits' set-up scripts read PDK
PDK_sky130 := sky130A
PDK_sg13g2 := ihp-sg13g2

.PHONY: all setup netlist layout test check-ring signoff clean
.SECONDARY:

all: netlist layout

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

netlist: $(foreach kit,$(KITS),build/$(kit)/steering_adder.spice)

layout: $(foreach kit,$(KITS),build/$(kit)/steering_adder.gds)

# Write the sizes into a copy, then netlist the copy for LVS
build/%/steering_adder.spice: design/%.toml xschem/%/steering_adder.sch cinch_tone/schematic.py cinch_tone/placement.py
	mkdir -p build/$*/xschem $(HOME)/.xschem
	$(PYTHON) -m cinch_tone.schematic design/$*.toml xschem/$*/steering_adder.sch --output build/$*/xschem/steering_adder.sch
	PDK=$(PDK_$*) xschem -n -s -q -x --rcfile $(XSCHEMRC_$*) --tcl 'set undo_type memory; set lvs_netlist 1' \
	    -o build/$* -N steering_adder.spice build/$*/xschem/steering_adder.sch
	test -s $@

build/%/steering_adder_params.tcl: design/%.toml cinch_tone/placement.py cinch_tone/adder_layout.py
	mkdir -p build/$*
	$(PYTHON) -m cinch_tone.placement design/$*.toml --tcl $@

build/%/steering_adder.gds: build/%/steering_adder_params.tcl layout/%/steering_adder.tcl layout/steering_adder.tcl
	cd build/$* && PDK=$(PDK_$*) CINCH_PARAMS=steering_adder_params.tcl CINCH_GDS=steering_adder.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC_$*) ../../layout/$*/steering_adder.tcl > steering_adder.magic.log 2>&1 \
	    || { tail -20 steering_adder.magic.log; exit 1; }
	grep 'steering_adder:' build/$*/steering_adder.magic.log
	test -s $@

# Show each test's progress lines as it runs
test:
	$(PYTHON) -m pytest -s -q -m "not built" tests

check-ring: layout
	$(PYTHON) -m pytest -s -q -m built tests

signoff: all
	for kit in $(KITS); do signoff run signoff/tonegen_$$kit.toml || exit 1; done

clean:
	rm -rf build
