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

.PHONY: all netlist synth test logic model-table model loop loop-full model-match loop-n16 release plots out-buf vco-gain standby div-top divider band-noise drift-frozen jitter wire-load wire-load-loop wire-load-chain wire-load-group crossings flow flow-picture clean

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
	JITTER_JOBS=2 signoff sim $(CONFIG) jitter --corner tt,ss,ff -j 3 --out $(BUILD)/jitter | tee $(BUILD)/jitter.log

plots:
	$(PYTHON) doc/plots.py

out-buf: netlist
	signoff sim $(CONFIG) out_buf_phases --corner tt,ss,ff | tee $(BUILD)/out_buf.log
	signoff sim $(CONFIG) out_buf --corner tt,ss,ff | tee -a $(BUILD)/out_buf.log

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

# The drift rows' runs with vctrl also frozen at 25 C's V_c, at every resistor TC and corner
drift-frozen: netlist
	signoff sim $(CONFIG) drift_frozen --corner tt,ss,ff -j $(JOBS) --at rtc1=0,1e-3,2e-3 | tee $(BUILD)/drift_frozen.log

# ---------------------------------------------------------------- doubled wire loads and crossings
# Every bench of a row at twice the corners' wire load (0.30 fF a net), at each row's
# corners and points, and the top band's divider run at the fastest ring (rscale 0.85,
# 0 C) of each corner: make -j 4 wire-load. The loop bench, the longest, runs on three
# cores beside the rest, which run at a lower priority so that the loop keeps its cores:
# the groups of many points one after another, each leaving its own values, and the
# jitter and div_top benches, of few points, beside them. signoff/wire_load.toml triples
# every time-out for that sharing. The logic bench simulates the
# RTL around a real-number core with a typed table, which no wire load bears on.
WIRE_LOAD    := 0.30e-15
WIRE_CONFIG  := signoff/wire_load.toml
WIRE_CHAIN   := bands model release drift
WIRE_BESIDE  := jitter div_top
WIRE_bands   := bands
WIRE_model   := model model_pump
WIRE_release := div_release div_release_short pfd_release out_buf vc_ref cp preset_leak
WIRE_div_top := div_top --corner tt,ss,ff --at temp=0 --at rscale=0.85
WIRE_jitter  := jitter
WIRE_drift   := drift

wire-load: wire-load-loop wire-load-chain $(WIRE_BESIDE:%=wire-load-%)

wire-load-loop: netlist
	set -o pipefail; signoff sim $(WIRE_CONFIG) loop -j 3 --at cwire=$(WIRE_LOAD) \
	    --out $(BUILD)/wire_load/loop 2>&1 | tee $(BUILD)/wire_load_loop.log

wire-load-chain: netlist
	status=0; for group in $(WIRE_CHAIN); do $(MAKE) --no-print-directory wire-load-group GROUP=$$group \
	    || status=1; done; exit $$status

$(WIRE_BESIDE:%=wire-load-%): wire-load-%: netlist
	$(MAKE) --no-print-directory wire-load-group GROUP=$*

wire-load-group:
	set -o pipefail; nice -n 10 signoff sim $(WIRE_CONFIG) $(WIRE_$(GROUP)) -j $(JOBS) --at cwire=$(WIRE_LOAD) \
	    --out $(BUILD)/wire_load/$(GROUP) 2>&1 | tee $(BUILD)/wire_load_$(GROUP).log

# Each block's shortest bench at the crossings that the specification's ranges allow
# (signoff/crossings.toml: slow and cold, fast and hot at low supply, and the passives at
# the ends opposite each corner's own), side by side on the machine's cores.
CROSS_BENCHES := bias ref_buf pfd cp lpf vc_ref preset_leak vco_gain div_release_short out_buf
CROSSINGS     := ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives

crossings: netlist
	set -o pipefail; signoff sim signoff/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --corner $(CROSSINGS) \
	    --out $(BUILD)/crossings 2>&1 | tee $(BUILD)/crossings.log

# ---------------------------------------------------------------- controller layout
flow:
	@mkdir -p $(BUILD)
	set -o pipefail; signoff sim $(CONFIG) flow --out $(BUILD)/flow_bench 2>&1 | tee $(BUILD)/flow.log

# doc/flow_routed.png from the routed block of make flow
flow-picture:
	klayout -zz -r flow/picture.py -rd gds=$(BUILD)/flow_bench/spec/flow/tt/orfs/results/asap7/wimtoc_ctrl/base/6_final.gds \
	    -rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd png=doc/flow_routed.png

clean:
	rm -rf $(BUILD)
