# Furlet build: tables, netlists, sequencer, benches and sign-off

CELLS := furlet_bias furlet_ctrl furlet_reg furlet_mirror
CONFIGS := $(wildcard signoff/*.toml)
CONFIG ?= signoff/furlet.toml
BENCH ?= reading
CORNER ?= tt
PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'
SEQ_PORTS := CLK RST_N EN DELAY2 DELAY1 DELAY0 BIAS_EN CE_EN READY

.PHONY: all deps gmid netlists core layout layout-plot seq sim signoff crossings test clean

all: deps gmid netlists core layout seq

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

gmid: build/gmid/pfet_tt.csv

build/gmid/pfet_tt.csv: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid --jobs 6

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem keeps per-user state, so an empty HOME needs the folder first
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; exit 1; }

# the core's schematic for LVS and block decks: its two blocks under the SPICE level
core: build/core/furlet_core.spice

build/core/furlet_core.spice: spice/furlet_core.spice build/xschem/furlet_reg.spice build/xschem/furlet_mirror.spice
	@mkdir -p build/core
	cat build/xschem/furlet_reg.spice build/xschem/furlet_mirror.spice spice/furlet_core.spice > $@

# Magic writes the GDS where it runs, so the script names no path of its own
layout: build/layout/furlet_core.gds

build/layout/furlet_core.gds: layout/furlet_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/furlet_core.tcl < /dev/null
	@test -s $@ || { echo "$@: Magic wrote no GDS"; exit 1; }

# the picture in doc/, committed with its script; PYTHON_EXE is the Python that has the klayout module
layout-plot: build/layout/furlet_core.gds
	$(PYTHON_EXE) layout/plot.py

seq: build/seq/furlet_seq.spice build/seq/furlet_seq.vvp

build/seq/furlet_seq.json: rtl/furlet_seq.sv flow/synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=build/seq yosys -q -c flow/synth.tcl

build/seq/furlet_seq.spice: build/seq/furlet_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $@ --ports "$(SEQ_PORTS)"

build/seq/furlet_seq.vvp: rtl/furlet_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v $<

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	@status=0; for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=1; done; exit $$status

# each block's shortest deck at the crossings of the ranges, outside CI; the table goes into doc/notes/crossings.rst
crossings: all
	$(PYTHON) scripts/crossings.py

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
