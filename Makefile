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

.PHONY: all netlist synth test logic model-table model loop loop-full model-match loop-n16 release plots out-buf vco-gain standby div-top divider band-noise jitter clean

all: netlist

# ---------------------------------------------------------------- netlists
netlist: $(NETLIST_FILES)

$(NETLISTS)/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/devices/*.sym) $(wildcard cells/*.sym)
	@mkdir -p $(NETLISTS) $(XHOME)/.xschem
	cd cells && HOME=$(abspath $(XHOME)) xschem -n -s -q -x --tcl 'set undo_type memory' \
	    --rcfile xschemrc -o $(abspath $(NETLISTS)) $*.sch > $(abspath $(NETLISTS))/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(NETLISTS)/$*.log; exit 1; }
	@! grep -q '^\*\*\.subckt $* *$$' $@ || { echo "$* has no ports"; exit 1; }

# ---------------------------------------------------------------- controller
RTL := $(wildcard rtl/*.sv)

synth: $(BUILD)/synth/wimtoc_ctrl.json

$(BUILD)/synth/wimtoc_ctrl.json: $(RTL)
	@mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -l $(BUILD)/synth/yosys.log -p "read_slang $(RTL) --top wimtoc_ctrl; \
	    synth -top wimtoc_ctrl -flatten; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; \
	    stat; write_json $@" > /dev/null

# ---------------------------------------------------------------- tests and sign-off
JOBS ?= $(shell nproc)

test: netlist
	$(PYTHON) -m pytest -q tests
	@set -o pipefail; signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee $(BUILD)/signoff.log; status=$$?; \
	echo "---- signoff/pending"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	last=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) echo "sign-off ended: $$last"; exit 1 ;; esac

# ---------------------------------------------------------------- recorded runs outside CI
logic:
	signoff sim $(CONFIG) logic | tee $(BUILD)/logic.log

model-table: netlist
	signoff sim $(CONFIG) model_table --corner tt,ss,ff | tee $(BUILD)/model_table.log

model: netlist
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 | tee $(BUILD)/model.log

loop: netlist
	signoff sim $(CONFIG) loop --corner tt | tee $(BUILD)/loop.log

loop-full: netlist
	signoff sim $(CONFIG) loop_full --corner tt,ss,ff | tee $(BUILD)/loop_full.log

# The model on the whole transistor loop's own phase step at tt (loop.model_error_pct)
model-match: netlist
	signoff sim $(CONFIG) loop_full --corner tt | tee $(BUILD)/model_match.log

loop-n16: netlist
	signoff sim $(CONFIG) loop_n16 --corner tt | tee $(BUILD)/loop_n16.log

release: netlist
	for ratio in 8 10 12 16; do signoff sim $(CONFIG) release_n$$ratio --corner tt,ss,ff -j 3 \
	    --out $(BUILD)/release_n$$ratio || exit 1; done | tee $(BUILD)/release.log

# The jitter bench at all three corners (the row is judged at ss in CI), with its budget
# and phase-noise plot in each corner's run folder
jitter: netlist
	signoff sim $(CONFIG) jitter --corner tt,ss,ff -j 3 --out $(BUILD)/jitter | tee $(BUILD)/jitter.log

plots:
	$(PYTHON) doc/plots.py

out-buf: netlist
	signoff sim $(CONFIG) out_buf --corner tt,ss,ff | tee $(BUILD)/out_buf.log

vco-gain: netlist
	signoff sim $(CONFIG) vco_gain --corner tt,ss,ff | tee $(BUILD)/vco_gain.log

standby: netlist
	signoff sim $(CONFIG) standby --corner tt | tee $(BUILD)/standby.log

div-top: netlist
	signoff sim $(CONFIG) div_top --corner tt,ss,ff | tee $(BUILD)/div_top.log

divider: netlist
	signoff sim $(CONFIG) divider --corner tt,ss,ff | tee $(BUILD)/divider.log

band-noise: netlist
	signoff sim $(CONFIG) band_noise --corner tt,ss,ff -j 3 | tee $(BUILD)/band_noise.log

clean:
	rm -rf $(BUILD)
