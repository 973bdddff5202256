# ----------------------------------------------------------------------------
# Makefile: build, benches and tests of the Wimtoc clock multiplier
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON   ?= python3
CONFIG   := signoff/wimtoc.toml
BUILD    := build
NETLISTS := $(BUILD)/netlist
XHOME    := $(BUILD)/xschem_home

LEAVES := ref_buf pfd cp lpf vc_ref bias_tc band_dac vco_gm ring5 div2_tspc div_prog out_buf
SCHEMATICS := $(LEAVES:%=cells/%.sch)
NETLIST_FILES := $(LEAVES:%=$(NETLISTS)/%.spice)

.PHONY: all netlist test signoff pending loop-n16 out-buf vco-gain clean

all: netlist
	signoff sim $(CONFIG) loop --corner tt

# ---------------------------------------------------------------- netlists
netlist: $(NETLIST_FILES)

$(NETLISTS)/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/devices/*.sym) $(wildcard cells/*.sym)
	@mkdir -p $(NETLISTS) $(XHOME)/.xschem
	cd cells && HOME=$(abspath $(XHOME)) xschem -n -s -q -x --tcl 'set undo_type memory' \
	    --rcfile xschemrc -o $(abspath $(NETLISTS)) $*.sch > $(abspath $(NETLISTS))/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(NETLISTS)/$*.log; exit 1; }
	@! grep -q '^\*\*\.subckt $* *$$' $@ || { echo "$* has no ports"; exit 1; }

clean:
	rm -rf $(BUILD)
