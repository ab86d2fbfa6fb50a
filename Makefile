# Level-shifter bank: netlists, logic, benches and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/levelshift.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ls_chan ls_det
LEAVES := ls_in ls_core ls_drv ls_det
NETLISTS := $(LEAVES:%=build/xschem/%.spice) build/xschem/ls_chan.spice

CORNER ?= tt
VDDL ?= 1.8
VDDH ?= 5.0
TEMP ?= 27

# Locked corner of each model set
corner_tt := tt
corner_ss := ss_hot
corner_ff := ff_hot
corner_fs := snfp_cold
corner_sf := fnsp_hot

.PHONY: all netlist rtl sim test unit layout lvs pex model logic datasheet clean

all: netlist rtl layout

# XSCHEM NETLISTS
netlist: $(NETLISTS)

# xschem can exit without a netlist when HOME has no .xschem, so one is made first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The drawn channel's schematic: its three leaves as subcircuits, then spice/ls_chan.spice.
build/xschem/ls_chan.spice: build/xschem/ls_in.spice build/xschem/ls_core.spice build/xschem/ls_drv.spice spice/ls_chan.spice
	{ for leaf in $(filter build/xschem/%,$^); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$leaf; done; \
	  cat spice/ls_chan.spice; } > $@

# SEQUENCER
rtl: build/ls_seq/ls_seq.spice

build/ls_seq/ls_seq.spice: rtl/ls_seq.sv flow/synth.tcl flow/verilog_to_spice.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c flow/synth.tcl -l build/ls_seq/yosys.log
	tclsh flow/verilog_to_spice.tcl build/ls_seq/ls_seq.v $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

# SIMULATION
sim: netlist rtl
	@test -n "$(corner_$(CORNER))" || { echo "CORNER is one of tt ss ff fs sf"; exit 1; }
	signoff sim $(CONFIG) bank --corner $(corner_$(CORNER)) --at vdd=$(VDDL) --at vddh=$(VDDH) --at temp=$(TEMP)

# LAYOUT
# Each script draws its cell from the kit's device generators and writes build/layout/CELL.gds.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 build/layout/$*.log; exit 1; }

lvs: layout netlist
	signoff run signoff/ls_chan.toml --only lvs
	signoff run signoff/ls_det.toml --only lvs

# The bank with both drawn cells extracted (capacitance only), at the corner of make sim.
pex: layout netlist rtl
	@test -n "$(corner_$(CORNER))" || { echo "CORNER is one of tt ss ff fs sf"; exit 1; }
	signoff extract $(CONFIG) $(DRAWN)
	signoff sim $(CONFIG) bank --corner $(corner_$(CORNER)) --at vdd=$(VDDL) --at vddh=$(VDDH) --at temp=$(TEMP)

# TESTS AND SIGN-OFF
unit:
	tclsh tests/all.tcl

# Every configuration in signoff/ is run, the drawn cells' own first.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/ls_*.toml)) $(CONFIG)

test: netlist rtl layout unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# NOT BUILT YET
model logic datasheet:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build
