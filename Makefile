# GUSTR build and verification

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := gustr_ref_amp gustr_gain gustr_bias gustr_buffer gustr_pass gustr_divider gustr_startup
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist

all: build

# Leaf netlists
netlist: $(NETLISTS)

# xschem exits 1 without a netlist when $HOME/.xschem is missing.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<
	@test -s $@

# Kit buffers for the benches' trim pins, copied from the PDK at build time
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/rtl/bench_cells.spice: $(KIT_SPICE)
	@mkdir -p build/rtl
	awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' $< > $@
	@test -s $@

# Drawn core: make layout draws gustr_ref_amp and runs DRC, extraction and LVS
include layout/layout.mk

# Trim register, mapped onto sky130_fd_sc_hd
.PHONY: rtl trim test-tcl

rtl: build/rtl/gustr_trim_reg.spice

build/rtl/gustr_trim_reg.spice: rtl/gustr_trim_reg.sv scripts/synth_trim_reg.tcl
	@mkdir -p build/rtl
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/rtl/gustr_trim_reg.yosys.log -c scripts/synth_trim_reg.tcl

# .ic lines that hold the register at 10000 in the benches that start from an operating point
build/rtl/register_state.spice: build/rtl/gustr_trim_reg.spice scripts/register_state.tcl
	tclsh scripts/register_state.tcl $< 16 xdut.xreg $@

# Trim code from measured outputs, make trim MEAS=codes.csv
trim:
	@test -n "$(MEAS)" || { echo "make trim: give the measured outputs as MEAS=codes.csv (header code,vout)" >&2; exit 2; }
	@tclsh scripts/trim.tcl $(MEAS)

test-tcl:
	tclsh tests/all.tcl

# Whole regulator at one point, make sim CORNER=ss TEMP=-40 VIN=3.0
CORNER ?= tt
TEMP ?= 27
VIN ?= 3.3
.PHONY: sim test signoff build

build: netlist rtl build/rtl/register_state.spice build/rtl/bench_cells.spice layout

sim: build
	@tclsh scripts/sim.tcl $(CORNER) $(TEMP) $(VIN) $(NETLISTS)

# Model against the transistors at one corner, make model CORNER=ss.
# SAVE=1 on a tt run refreshes model/gustr_model_tt.svh and tests/cases/vout_codes_tt.csv.
MODEL_RUN := build/signoff/gustr.sim.model/spec/model/$(CORNER)
.PHONY: model

model: build
	signoff sim signoff/gustr.toml model --corner $(CORNER)
	@tclsh scripts/model_table.tcl $(if $(SAVE),-save) $(MODEL_RUN)

# Every configuration in signoff/ is run whole, after the Tcl tests.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

test: build test-tcl signoff

# Trim register through the OpenROAD flow on sky130hd, make flow NUM_CORES=2
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= build/flow
.PHONY: flow logic

flow:
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(abspath $(FLOW_WORK)) $(if $(NUM_CORES),NUM_CORES=$(NUM_CORES))

# Self-checking bench around the model and the reset test, in Icarus
logic:
	tclsh benches/logic.tcl

# Datasheet from the recorded runs in doc/runs, with no simulation and no matplotlib
.PHONY: datasheet plots

datasheet:
	python3 scripts/datasheet.py

# Plots from the curves that the benches leave in a run's folders, for example
# make plots RUN=build/signoff/gustr/spec PLOT_COMMIT=<commit of the run's circuit>.
# PLOTS picks some of loop load_step startup psrr vout_temp layout (all by default).
PLOT_VENV := build/venv
RUN ?= build/signoff/gustr/spec
PLOTS ?=
PLOT_COMMIT ?= $(shell git rev-parse --short HEAD)

$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python scripts/plots.py $(addprefix --run ,$(RUN)) --commit $(PLOT_COMMIT) $(PLOTS)
