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

.PHONY: all deps gmid netlists core layout layout-plot seq sim signoff crossings datasheet-plots model-records sequencer flow flow-plot test clean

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

# the model's records over temperature at tt, outside CI: tables in build/model_records, plots in doc/
model-records: all
	signoff sim $(CONFIG) model --corner tt --at temp=0,27,70 -j 1 --out build/model_records
	$(PYTHON) model/records.py build/model_records/spec/model build/model_records
	$(PYTHON) model/plot.py build/model_records

# the sequencer's testbench and reset test in Icarus, as the sequencer bench runs them
sequencer:
	$(PYTHON) scripts/sequencer_bench.py --out build/sequencer

FLOW_RUN := build/flow

# the sequencer through the stock OpenROAD flow, as the flow bench runs it
flow:
	SIGNOFF_DIR=$(FLOW_RUN) flow/run_flow.sh

# the routed sequencer's picture in doc/, committed with its script
flow-plot: flow
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN)/orfs/results/sky130hd/furlet_seq/base/6_final.gds

# the datasheet's curves, drawn from the runs of the last `make signoff`
PLOTS := transfer wakeup margins noise_density startup

datasheet-plots:
	@test -f build/signoff/furlet/spec/values.csv || { echo "no sign-off run in build/signoff/furlet: run make signoff first"; exit 1; }
	for plot in $(PLOTS); do $(PYTHON) scripts/plots/$$plot.py || exit 1; done

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
