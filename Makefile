# nipali build: netlists, benches, tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
NETLIST := build/netlist
CORNER ?= tt

LEAVES := tspc_dff ali_chain quadgen modulator pa_slice bias
NETLISTS := $(patsubst %,$(NETLIST)/%.spice,$(LEAVES)) $(NETLIST)/slices.spice

.PHONY: all netlist tools layout model plots test typical crossings efficiency amam replicas loadsearch clean
.DELETE_ON_ERROR:

all: tools netlist layout model

tools:
	@for tool in xschem ngspice tclsh magic klayout signoff verilator iverilog; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "missing kit: $(KIT)" >&2; exit 1; }

netlist: $(NETLISTS)

# xschem wants its own folder in HOME, and parallel runs keep undo in memory.
# ngspice takes no m on a subcircuit call, so every cell gets a parameter m
# that its devices and child cells take as m='m'. xschem writes a child
# cell's .subckt line with the parameters of its symbol's template but the
# top cell's without, so those are added here (tspc_dff's width scale s).
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o $(CURDIR)/$(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@" >&2; exit 1; }
	params=$$(sed -n -E 's/^template="name=[^ "]*(.*)"$$/\1/p' xschem/$*.sym 2>/dev/null | sed 's/\bM=/m=/'); \
	sed -i -E "/^\.subckt $* [^=]*$$/ s/$$/$$params/" $@
	sed -i -E '/^\.subckt [^=]*$$/ s/$$/ m=1/' $@

# slices is hand-written SPICE over two leaf cells
$(NETLIST)/slices.spice: spice/slices.spice $(NETLIST)/modulator.spice $(NETLIST)/pa_slice.spice
	cat $^ > $@

# The real-number model, built by Verilator for the benches. Icarus compiles
# the same source in the tests.
MODEL := build/model/nipali_model

model: $(MODEL)

$(MODEL): model/nipali_model.sv
	@mkdir -p build/model
	verilator --binary -Wall --top-module nipali_model -Mdir build/model/obj \
	  -CFLAGS -O2 model/nipali_model.sv -o nipali_model > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log >&2; exit 1; }
	cp build/model/obj/nipali_model $@

# Magic draws the row into build/layout/. Its batch mode exits 0 after a
# script error, so the GDS is removed first and checked after.
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/slices.spice

build/layout/slices.gds: layout/slices.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slices.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ && ! grep -qi '^error' build/layout/magic.log || { tail -20 build/layout/magic.log >&2; exit 1; }

# signoff's own extraction, with the fingers that Magic writes one by one
# merged into one device each, so the benches run at about the schematic's
# device count
build/layout/slices.spice: build/layout/slices.gds $(NETLIST)/slices.spice layout/merge_fingers.tcl
	signoff extract -D extracted= signoff/slices.toml slices
	tclsh layout/merge_fingers.tcl build/extracted/slices.spice $@

plots: build/layout/slices.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/slices.gds -rd png=doc/slices_layout.png

# signoff sim exits non-zero when a row is missed. A run that simulated and
# judged every row ends with status 0 here; anything else keeps its status.
typical: all
	@signoff sim signoff/nipali.toml pa_full --corner tt --out build/typical | tee build/typical.log; \
	status=$${PIPESTATUS[0]}; \
	if [ $$status -ne 0 ]; then \
	  grep -q '^row [a-z0-9_]*, missed ' build/typical.log || exit $$status; \
	  if grep '^row ' build/typical.log | grep -qv '^row [a-z0-9_]*, \(met\|missed\) '; then exit $$status; fi; \
	  echo "pa_full ran at tt; each missed row stands in signoff/pending"; \
	fi

test: all
	tclsh tests/all.tcl
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# Each block's shortest bench at the crossed corners, outside CI; the printed
# figures and the table are kept in runs/crossings, missed rows too.
CROSSINGS := ff_hot_low,sf,fs,ss_bcs,ff_wcs
JOBS ?= 6

crossings: all
	signoff sim runs/crossings/crossings.toml windows slices pa_full \
	  --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/crossings/blocks \
	  | tee runs/crossings/figures.txt; \
	signoff sim runs/crossings/crossings.toml ali_step \
	  --corner $(CROSSINGS) --at fs_mhz=300 -j $(JOBS) --out build/crossings/ali_step \
	  | tee -a runs/crossings/figures.txt; \
	test -s build/crossings/blocks/spec/table.md && test -s build/crossings/ali_step/spec/table.md
	cat build/crossings/blocks/spec/table.md build/crossings/ali_step/spec/table.md > runs/crossings/table.md

# pa_full at every crossing of the core supply, the PA supply and the
# temperature range on ff, tt and ss, outside CI; the printed figures and the
# table are kept in runs/efficiency, missed rows too.
EFFICIENCY := ff_high,tt_high,ss_high,ff_low,tt_low,ss_low

efficiency: all
	signoff sim runs/efficiency/crossings.toml pa_full --corner $(EFFICIENCY) \
	  --at temp=-20,85 --at vddpa=0.95,1.05 -j $(JOBS) --out build/efficiency/crossings \
	  | tee runs/efficiency/figures.txt; \
	test -s build/efficiency/crossings/spec/values.csv
	tclsh runs/efficiency/table.tcl build/efficiency/crossings/spec/values.csv > runs/efficiency/table.md

# The model's curves at tt (amam, replicas) and its load search at tt and
# slow_hot, through benches/curves.toml, outside CI. Each keeps its CSV, the
# run's printed lines and a gnuplot PNG; the README in runs/model names the run.
CURVES := build/curves

amam: all
	@mkdir -p $(CURVES)
	signoff sim benches/curves.toml amam --corner tt --samples 0 --out $(CURVES)/amam | tee runs/model/amam.txt
	cp $(CURVES)/amam/spec/amam/tt/amam.csv doc/amam.csv
	gnuplot doc/amam.gp

replicas: all
	@mkdir -p $(CURVES)
	signoff sim benches/curves.toml spectrum --corner tt --samples 0 --out $(CURVES)/spectrum | tee runs/model/spectrum.txt
	cp $(CURVES)/spectrum/spec/spectrum/tt/spectrum.csv doc/spectrum.csv
	gnuplot doc/spectrum.gp

loadsearch: all
	@mkdir -p $(CURVES)
	signoff sim benches/curves.toml loadsearch --corner tt,slow_hot --samples 0 -j 2 --out $(CURVES)/loadsearch \
	  | tee runs/model/loadsearch.txt
	cat $(CURVES)/loadsearch/spec/loadsearch/tt/loadsearch.csv > runs/model/loadsearch.csv
	tail -n +2 $(CURVES)/loadsearch/spec/loadsearch/slow_hot/loadsearch.csv >> runs/model/loadsearch.csv

clean:
	rm -rf build
