# cinch-tone build
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

# Run this checkout's package in every target, whatever another clone installed
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
KITS := sky130 sg13g2
MAGICRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# The kits' set-up scripts read PDK
PDK_sky130 := sky130A
PDK_sg13g2 := ihp-sg13g2

# Cells with a schematic on each kit
CELLS_sky130 := steering_adder output_filter bias flop johnson_counter retimer switch_driver tonegen
CELLS_sg13g2 := steering_adder output_filter bias flop johnson_counter retimer switch_driver tonegen

# SKY130 cells drawn by their own layout scripts
DRAWN_sky130 := bias output_filter

# Digital cells drawn in rows of one height
ROW_CELLS_sky130 := switch_driver flop johnson_counter retimer

# Cells that signoff simulates before they have a layout
SIMULATED_sky130 := tonegen
SIMULATED_sg13g2 := tonegen

# Testbenches, shared by both kits
BENCHES := tone startup mc bias_startup power_cycle
WRITER := cinch_tone/cells/schematic.py cinch_tone/cells/placement.py cinch_tone/design.py

.PHONY: all setup setup-cace netlist benches layout extract test check-built signoff cace-setup cace cace-short \
	$(foreach kit,$(KITS),cace-$(kit) cace-short-$(kit)) clean
.SECONDARY:

all: netlist layout

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

setup-cace:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[cace]"

netlist: $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/$(cell).spice) \
	$(foreach cell,$(SIMULATED_$(kit)),build/$(kit)/sim/$(cell).spice)) benches

benches: $(foreach kit,$(KITS),$(foreach bench,$(BENCHES),build/$(kit)/benches/$(bench).spice))

layout: $(foreach kit,$(KITS),build/$(kit)/steering_adder.gds) \
	$(foreach cell,$(DRAWN_sky130) $(ROW_CELLS_sky130),build/sky130/$(cell).gds) build/sky130/tonegen.gds

extract: $(foreach kit,$(KITS),build/$(kit)/steering_adder.pex.spice)

# Write the sizes into copies of every cell, then netlist each copy for LVS
define kit_netlists
build/$(1)/xschem/written: design/$(1).toml $(wildcard xschem/$(1)/*.sch xschem/$(1)/*.sym) $(WRITER)
	mkdir -p build/$(1)/xschem $(HOME)/.xschem
	$(PYTHON) -m cinch_tone.cells.schematic design/$(1).toml $(wildcard xschem/$(1)/*.sch) --folder build/$(1)/xschem
	touch $$@

build/$(1)/%.spice: build/$(1)/xschem/written
	PDK=$(PDK_$(1)) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/$(1)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC_$(1)) --tcl 'set undo_type memory; set lvs_netlist 1' \
	    -o build/$(1) -N $$*.spice build/$(1)/xschem/$$*.sch
	test -s $$@

# Netlist a cell for simulation as well
# The LVS netlist gives a grouped device m but no mult, and the kit scales each device's mismatch by
# 1/sqrt(W L mult), so a group of m units would draw the spread of one.
build/$(1)/sim/%.spice: build/$(1)/xschem/written cinch_tone/cells/netlist.py
	$(PYTHON) -m cinch_tone.cells.netlist $(1) build/$(1)/xschem/$$*.sch --folder build/$(1)/sim

# Netlist each testbench as a plain deck, leaving the cells to signoff
build/$(1)/benches/%.spice: benches/%.sch build/$(1)/xschem/written cinch_tone/cells/netlist.py
	$(PYTHON) -m cinch_tone.cells.netlist $(1) $$< --folder build/$(1)/benches --bench $(CURDIR)/build/$(1)/xschem
endef
$(foreach kit,$(KITS),$(eval $(call kit_netlists,$(kit))))

build/%/steering_adder_params.tcl: design/%.toml cinch_tone/cells/placement.py cinch_tone/cells/adder_layout.py
	mkdir -p build/$*
	$(PYTHON) -m cinch_tone.cells.placement design/$*.toml --tcl $@

build/%/steering_adder.gds: build/%/steering_adder_params.tcl layout/%/steering_adder.tcl layout/steering_adder.tcl
	cd build/$* && PDK=$(PDK_$*) CINCH_PARAMS=steering_adder_params.tcl CINCH_GDS=steering_adder.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC_$*) ../../layout/$*/steering_adder.tcl > steering_adder.magic.log 2>&1 \
	    || { tail -20 steering_adder.magic.log; exit 1; }
	grep 'steering_adder:' build/$*/steering_adder.magic.log
	test -s $@

# Write each SKY130 cell's parameters from the design file
build/sky130/bias_params.tcl: design/sky130.toml cinch_tone/cells/bias_layout.py cinch_tone/cells/bias_cell.py
	mkdir -p build/sky130
	$(PYTHON) -m cinch_tone.cells.bias_layout design/sky130.toml --tcl $@

build/sky130/output_filter_params.tcl: design/sky130.toml cinch_tone/cells/filter_layout.py cinch_tone/cells/schematic.py
	mkdir -p build/sky130
	$(PYTHON) -m cinch_tone.cells.filter_layout design/sky130.toml --tcl $@

# Lay out the SKY130 cells that have their own script
$(foreach cell,$(DRAWN_sky130),build/sky130/$(cell).gds): build/sky130/%.gds: build/sky130/%_params.tcl layout/sky130/%.tcl
	cd build/sky130 && PDK=$(PDK_sky130) CINCH_PARAMS=$*_params.tcl CINCH_GDS=$*.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC_sky130) ../../layout/sky130/$*.tcl > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	grep '$*:' build/sky130/$*.magic.log
	test -s $@

# Draw the digital row cells
$(foreach cell,$(ROW_CELLS_sky130),build/sky130/$(cell)_params.tcl): build/sky130/%_params.tcl: design/sky130.toml \
	    cinch_tone/cells/logic_layout.py cinch_tone/cells/logic.py
	mkdir -p build/sky130
	$(PYTHON) -m cinch_tone.cells.logic_layout design/sky130.toml --cell $* --tcl $@

# The counter and the retimer place the flop's GDS as a subcell
build/sky130/johnson_counter.gds build/sky130/retimer.gds: build/sky130/flop.gds

$(foreach cell,$(ROW_CELLS_sky130),build/sky130/$(cell).gds): build/sky130/%.gds: build/sky130/%_params.tcl \
	    layout/sky130/logic_row.tcl layout/logic_row.tcl
	cd build/sky130 && PDK=$(PDK_sky130) CINCH_PARAMS=$*_params.tcl CINCH_GDS=$*.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC_sky130) ../../layout/sky130/logic_row.tcl > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	grep '$*:' build/sky130/$*.magic.log
	test -s $@

# Place every SKY130 cell's GDS in the tone generator, from sizes measured on the built cells
TOP_CELLS_sky130 := steering_adder bias output_filter switch_driver johnson_counter retimer
build/sky130/tonegen_params.tcl: $(foreach cell,$(TOP_CELLS_sky130),build/sky130/$(cell).gds) \
	    cinch_tone/cells/top_layout.py cinch_tone/cells/logic_layout.py
	$(PYTHON) -m cinch_tone.cells.top_layout design/sky130.toml --gds build/sky130 --tcl $@

build/sky130/tonegen.gds: build/sky130/tonegen_params.tcl layout/sky130/tonegen.tcl
	cd build/sky130 && PDK=$(PDK_sky130) CINCH_PARAMS=tonegen_params.tcl CINCH_GDS=tonegen.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC_sky130) ../../layout/sky130/tonegen.tcl > tonegen.magic.log 2>&1 \
	    || { tail -20 tonegen.magic.log; exit 1; }
	grep 'tonegen:' build/sky130/tonegen.magic.log
	test -s $@

# Extract the adder with its capacitances for the transistor check
# A static pattern keeps make from taking the cell netlist rule for this file on a clean tree.
$(foreach kit,$(KITS),build/$(kit)/steering_adder.pex.spice): build/%/steering_adder.pex.spice: build/%/steering_adder.gds layout/extract.tcl
	cd build/$* && PDK=$(PDK_$*) CINCH_GDS=steering_adder.gds CINCH_CELL=steering_adder \
	    magic -dnull -noconsole -rcfile $(MAGICRC_$*) ../../layout/extract.tcl > steering_adder.extract.log 2>&1 \
	    || { tail -20 steering_adder.extract.log; exit 1; }
	test -s $@

# Show each test's progress lines as it runs
test:
	$(PYTHON) -m pytest -s -q -m "not built" tests

check-built: netlist layout extract
	$(PYTHON) -m pytest -s -q -m built tests

signoff: all
	for kit in $(KITS); do signoff run signoff/tonegen_$$kit.toml || exit 1; done

# CACE datasheets: check them against the limits and benches, then write the corner files
CACE_JOBS ?= 4
CACE_SIGNOFF ?= build/signoff
cace-setup: netlist
	$(PYTHON) -m cinch_tone.characterise.cace_sheet check
	$(PYTHON) -m cinch_tone.characterise.cace_sheet setup

# Run both datasheets in full and compare with signoff's runs in CACE_SIGNOFF
# make -j2 runs the two kits at once.
cace: $(foreach kit,$(KITS),cace-$(kit))

# Run tone, start-up and two Monte Carlo samples at tt, as CI does
cace-short: $(foreach kit,$(KITS),cace-short-$(kit))

define kit_cace
cace-$(1): cace-setup
	$(PYTHON) -m cinch_tone.characterise.cace_run --kit $(1) -j $(CACE_JOBS) $(if $(CACE_SIGNOFF),--signoff $(CACE_SIGNOFF))

cace-short-$(1): cace-setup
	$(PYTHON) -m cinch_tone.characterise.cace_sheet short --kit $(1)
	$(PYTHON) -m cinch_tone.characterise.cace_run --short --kit $(1) -j $(CACE_JOBS) $(if $(CACE_SIGNOFF),--signoff $(CACE_SIGNOFF))
endef
$(foreach kit,$(KITS),$(eval $(call kit_cace,$(kit))))

clean:
	rm -rf build
