# nipali build: netlists, benches, tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
NETLIST := build/netlist
CORNER ?= tt

LEAVES := tspc_dff ali_chain quadgen modulator pa_slice bias
NETLISTS := $(patsubst %,$(NETLIST)/%.spice,$(LEAVES)) $(NETLIST)/slices.spice

.PHONY: all netlist tools test typical clean layout
.DELETE_ON_ERROR:

all: tools netlist

tools:
	@for tool in xschem ngspice tclsh signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "missing kit: $(KIT)" >&2; exit 1; }

netlist: $(NETLISTS)

# xschem wants its own folder in HOME, and parallel runs keep undo in memory.
# ngspice takes no m on a subcircuit call, so every cell gets a parameter m
# that its devices and child cells take as m='m'.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o $(CURDIR)/$(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@" >&2; exit 1; }
	sed -i -E '/^\.subckt [^=]*$$/ s/$$/ m=1/' $@

# slices is hand-written SPICE over two leaf cells
$(NETLIST)/slices.spice: spice/slices.spice $(NETLIST)/modulator.spice $(NETLIST)/pa_slice.spice
	cat $^ > $@

# Magic draws the row into build/layout/, and KLayout plots it for doc/layout.rst.
# Magic's batch mode exits 0 after a script error, so the GDS is removed first and checked after.
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: layout/slices.tcl layout/plot.py
	@mkdir -p build/layout
	rm -f build/layout/slices.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slices.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s build/layout/slices.gds && ! grep -qi '^error' build/layout/magic.log || { tail -20 build/layout/magic.log >&2; exit 1; }
	klayout -zz -r layout/plot.py -rd gds=build/layout/slices.gds -rd png=doc/slices_layout.png

typical: all
	signoff sim signoff/nipali.toml pa_full --corner tt

test: all
	tclsh tests/all.tcl
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
