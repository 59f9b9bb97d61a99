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
	PDK_ROOT=$(PDK_ROOT) tclsh scripts/synth_trim_reg.tcl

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

build: netlist rtl build/rtl/bench_cells.spice layout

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
