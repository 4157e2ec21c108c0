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

.PHONY: all deps gmid netlists seq sim signoff crossings test clean

all: deps gmid netlists seq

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
