# ------------------------------------------------------------------
# Makefile   Petalyn channel runs and checks
# ------------------------------------------------------------------

CONFIG  := signoff/channel.toml
SPIKE   := build/signoff/channel.sim.spike/spec/spike/tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
STAMP   := $(VENV)/stamp

# The post scripts of the signoff runs call python3, so the pinned
# environment goes first on the PATH of every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the drawn blocks, one Magic script each; KLayout's Python draws their picture
BLOCKS      := first_stage antialias buffer settle bias detector
LAYOUT      := $(BLOCKS:%=build/layout/%.gds)
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON ?= $(PYTHON_EXE)

# the Verilog-A model, compiled for ngspice
OSDI := build/model/channel.osdi

.PHONY: all spike test check signoff stimulus venv crossings layout layout-png model thd plots characteristics logic flow cosim floors path-files sweep comparator-mismatch clean

# main job: the whole channel on spikes at tt
all: spike

# The last sign-off's tt spike run stands in for a new one while it is
# newer than every file that the run reads; otherwise the bench runs.
SIGNED_SPIKE := build/signoff/channel/spec/spike/tt
SPIKE_SOURCES = cells benches layout petalyn signoff tests/cases $(LAYOUT) requirements.txt

spike: $(STAMP) layout
	@if [ -f $(SIGNED_SPIKE)/adc.txt ] && [ -f $(SIGNED_SPIKE)/post.log ] && \
	    [ -z "$$(find $(SPIKE_SOURCES) -newer $(SIGNED_SPIKE)/adc.txt -type f ! -name "*.pyc" | head -n 1)" ]; then \
	    echo "spike: the sign-off's tt run in $(SIGNED_SPIKE) is newer than its sources; its figures:"; \
	    cat $(SIGNED_SPIKE)/post.log; \
	    $(PYTHON) -m petalyn.plots spike $(SIGNED_SPIKE) doc/spike_tt.png; \
	else \
	    signoff sim $(CONFIG) spike --corner tt && \
	    $(PYTHON) -m petalyn.plots spike $(SPIKE) doc/spike_tt.png; \
	fi

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) layout model cosim
	@mkdir -p build
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: test
	$(MAKE) signoff

# ---------------------------------------------------------------- Python environment
# Rebuilt whole when requirements.txt changes.
venv: $(STAMP)

$(STAMP): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# block benches at the corner crossings, outside CI
CROSSINGS         := ss_hot_low ff_cold_low ss_rc_low ff_rc_high
CROSSING_BENCHES  := ac stability headroom pseudo supply settle_timer antialias_buffer psrr step window tone spike

# Each bench and crossing runs in a folder of its own, up to one run a core.
CROSSING_JOBS ?= $(shell nproc)

crossings: $(STAMP) layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	    xargs -P $(CROSSING_JOBS) -n 2 sh -c ' \
	        signoff sim sweeps/crossings.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
	            > build/crossings/$$0.$$1.log 2>&1; \
	        tail -n +3 build/crossings/$$0.$$1/spec/table.md > build/crossings/$$0.$$1.md 2>/dev/null || \
	            echo "| $$0 | run failed, see build/crossings/$$0.$$1.log | | | $$1 | | | failed |" > build/crossings/$$0.$$1.md'
	@{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	   echo "|---|---|---|---|---|---|---|---|"; \
	   cat build/crossings/*.md; } > build/crossings.md
	@cat build/crossings.md

# ---------------------------------------------------------------- model
model: $(OSDI)

$(OSDI): model/channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# datasheet curves from tt runs
PLOT_RUNS := build/plots

plots: $(STAMP) layout model
	signoff sim $(CONFIG) ac --corner tt --samples 0 --out $(PLOT_RUNS)/ac
	signoff sim $(CONFIG) model --corner tt --out $(PLOT_RUNS)/model
	signoff sim $(CONFIG) range_change --corner tt --samples 0 --out $(PLOT_RUNS)/range
	$(PYTHON) -m petalyn.plots gain $(PLOT_RUNS)/ac/spec/ac/tt doc/gain_tt.png
	$(PYTHON) -m petalyn.plots noise $(PLOT_RUNS)/model/spec/model/tt doc/noise_tt.png
	$(PYTHON) -m petalyn.plots range $(PLOT_RUNS)/range/spec/range_change/tt doc/range_tt.png
	$(PYTHON) -m petalyn.plots estimate tests/cases/monitor_path_tt.txt doc/estimate_tt.png

# the datasheet's table of characteristics, from the last channel sign-off;
# it rewrites the table's generated block in doc/datasheet.rst
characteristics: $(STAMP)
	$(PYTHON) -m petalyn.characteristics build/signoff/channel/spec/values.csv \
	    doc/datasheet.rst signoff/channel.toml signoff/channel.limits.toml

# THD against amplitude on the model fitted at each corner, beside the
# transistors at 0.3, 1, 3 and 10 mV peak at the same corners; outside CI.
# It rewrites the model's generated block in doc/datasheet.rst.
THD_CORNERS := tt ss_cold ff_hot

thd: $(STAMP) layout model
	@mkdir -p build/thd
	@for corner in $(THD_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/thd/model_$$corner \
	        > build/thd/model_$$corner.log 2>&1 & \
	    signoff sim $(CONFIG) linearity --corner $$corner --out build/thd/linearity_$$corner \
	        > build/thd/linearity_$$corner.log 2>&1 & \
	    signoff sim sweeps/thd.toml linearity_sweep --corner $$corner \
	        --out build/thd/sweep_$$corner > build/thd/sweep_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m petalyn.thd report build/thd doc/datasheet.rst doc/thd.png

# ---------------------------------------------------------------- layout
# Magic rewrites a block's GDS whenever its script or the shared
# procedures change; each takes seconds.  The runs go one at a time, since
# Magic writes each kit cell in the working folder before moving it.
layout: $(LAYOUT)

.NOTPARALLEL: layout
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	    || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "error: magic wrote no $@, see build/layout/$*.log"; exit 1; }

# regenerates the committed pictures: the first stage, and every drawn
# block side by side in the order of BLOCKS
layout-png: layout
	@test -n "$(PLOT_PYTHON)" || { echo "error: set PLOT_PYTHON to a Python with the klayout module"; exit 1; }
	$(PLOT_PYTHON) layout/plot.py doc/first_stage_layout.png build/layout/first_stage.gds
	$(PLOT_PYTHON) layout/plot.py doc/blocks_layout.png $(LAYOUT)

# ---------------------------------------------------------------- monitor
# range_ctrl for ngspice's d_cosim, which the visit bench loads
COSIM := build/cosim/range_ctrl.vvp

cosim: $(COSIM)

$(COSIM): rtl/range_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# regenerates the committed path files of the estimator: the band and
# comparator benches at each corner give the path's response, its own
# noise at the comparator and the threshold T
PATH_CORNERS := tt ss_cold ff_hot

path-files: $(STAMP) layout
	@for corner in $(PATH_CORNERS); do \
	    signoff sim signoff/monitor.toml band --corner $$corner --samples 0 --out build/path/band_$$corner \
	        > build/path_band_$$corner.log 2>&1 & \
	    signoff sim signoff/monitor.toml comparator --corner $$corner --samples 0 --out build/path/comparator_$$corner \
	        > build/path_comparator_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(PATH_CORNERS); do \
	    $(PYTHON) -m petalyn.estimator path-file build/path/band_$$corner/spec/band/$$corner \
	        build/path/comparator_$$corner/spec/comparator/$$corner/post.log \
	        tests/cases/monitor_path_$$corner.txt $$corner || exit 1; \
	done
	$(PYTHON) -m petalyn.estimator thresholds tests/cases/monitor_path_*.txt
	$(PYTHON) -m petalyn.estimator thresholds --samples 64 tests/cases/monitor_path_*.txt

# the comparator's trip points over 30 mismatch samples at tt, outside CI
# for its 3.5 hours of CPU; four runs at a time
comparator-mismatch: $(STAMP) layout
	signoff sim signoff/monitor.toml comparator --corner tt --samples 30 -j 4 \
	    --out build/comparator_mismatch | tee build/comparator_mismatch.log

# sixteen visits at N = 64 on the monitor path, each electrode pair with a
# channel's input capacitance in place of the channel; outside CI
sweep: $(STAMP) layout cosim
	@mkdir -p build/sweep
	$(PYTHON) -m petalyn.floors --monitor build/sweep/monitor.pwl 0.2
	signoff sim sweeps/monitor_sweep.toml sweep --corner tt --out build/sweep/run | tee build/sweep/sweep.log

# regenerates the committed floors of the visit bench
floors: $(STAMP)
	$(PYTHON) -m petalyn.floors tests/cases

# regenerates the committed spike stimulus
stimulus: $(STAMP)
	$(PYTHON) -m petalyn.spikegen tests/cases/spike.pwl

# ---------------------------------------------------------------- monitor logic
# range_ctrl against its reference model in Icarus, as RTL and then as the
# flow's synthesised netlist on the kit's cell models.
LOGIC_DIR   := build/logic
LOGIC_RTL   := rtl/range_ctrl.sv
LOGIC_BENCH := benches/logic/range_model.sv benches/logic/range_ctrl_tb.sv
LOGIC_LOGS  := $(LOGIC_DIR)/rtl.log $(LOGIC_DIR)/gate.log
HD_VERILOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLOW_MAKE   := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk
FLOW_BASE   := sky130hd/range_ctrl/base
LOGIC_SYNTH := $(CURDIR)/$(LOGIC_DIR)/synth
LOGIC_GATES := $(LOGIC_SYNTH)/results/$(FLOW_BASE)/1_2_yosys.v

# The gate run gives every flop of the kit's primitives a power-up state of
# 0. They start unknown otherwise, and gates keep an unknown signature's
# range bits unknown where the RTL takes its power-up branch.
GATE_PRIMITIVES := $(LOGIC_DIR)/primitives.v

# signoff starts a command once for each corner, all at the same time, so
# the runs take a lock and the later ones find the logs up to date
logic:
	@mkdir -p $(LOGIC_DIR)
	@flock $(LOGIC_DIR).lock $(MAKE) --no-print-directory -s $(LOGIC_LOGS)
	@cat $(LOGIC_LOGS) | grep -E '^[a-z_]+ = '

# one testbench run into its log, kept only when it reached its figures
define run_bench
	@vvp -n $(1) $(2) > $(3).part 2>&1 || { cat $(3).part; echo "error: $(1) failed, see $(3).part"; exit 1; }
	@grep -q 'cases = ' $(3).part || { cat $(3).part; echo "error: $(1) ended before its figures, see $(3).part"; exit 1; }
	@mv $(3).part $(3)
endef

$(LOGIC_DIR)/rtl.log: $(LOGIC_RTL) $(LOGIC_BENCH)
	@iverilog -g2012 -o $(LOGIC_DIR)/rtl.vvp $(LOGIC_RTL) $(LOGIC_BENCH) > $(LOGIC_DIR)/rtl_build.log 2>&1 \
	    || { cat $(LOGIC_DIR)/rtl_build.log; exit 1; }
	$(call run_bench,$(LOGIC_DIR)/rtl.vvp,,$@)

$(LOGIC_DIR)/gate.log: $(LOGIC_GATES) $(GATE_PRIMITIVES) $(LOGIC_BENCH)
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_DIR)/gate.vvp $(GATE_PRIMITIVES) \
	    $(HD_VERILOG)/sky130_fd_sc_hd.v $(LOGIC_GATES) $(LOGIC_BENCH) > $(LOGIC_DIR)/gate_build.log 2>&1 \
	    || { cat $(LOGIC_DIR)/gate_build.log; exit 1; }
	$(call run_bench,$(LOGIC_DIR)/gate.vvp,+prefix=gate_,$@)

$(LOGIC_GATES): $(LOGIC_RTL) flow/config.mk flow/range_ctrl.sdc
	@rm -rf $(LOGIC_SYNTH)
	@mkdir -p $(LOGIC_SYNTH)
	@$(FLOW_MAKE) WORK_HOME=$(LOGIC_SYNTH) synth > $(LOGIC_SYNTH)/synth.log 2>&1 \
	    || { tail -n 30 $(LOGIC_SYNTH)/synth.log; echo "error: synthesis failed, see $(LOGIC_SYNTH)/synth.log"; exit 1; }

$(GATE_PRIMITIVES): $(HD_VERILOG)/primitives.v
	@mkdir -p $(LOGIC_DIR)
	@sed -E "s/^([[:space:]]*)reg Q[[:space:]]*;/&\n\1initial Q = 1'b0;/" $< > $@
	@grep -q "initial Q" $@ || { echo "error: no flop primitive found in $<"; exit 1; }

# OpenROAD-flow-scripts on sky130hd into build/flow, each corner's worst
# slacks from the routed block, then the figures from the flow's reports
FLOW_WORK   := $(CURDIR)/build/flow
FLOW_DONE   := $(FLOW_WORK)/flow.done
FLOW_INPUTS := $(LOGIC_RTL) flow/config.mk flow/range_ctrl.sdc flow/slacks.tcl

flow: $(STAMP)
	@mkdir -p build
	@flock build/flow.lock $(MAKE) --no-print-directory -s $(FLOW_DONE)
	@$(PYTHON) -m petalyn.flowreport $(FLOW_WORK)/logs/$(FLOW_BASE) $(FLOW_WORK)/reports/$(FLOW_BASE)

$(FLOW_DONE): $(FLOW_INPUTS)
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@$(FLOW_MAKE) WORK_HOME=$(FLOW_WORK) > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -n 30 $(FLOW_WORK)/flow.log; echo "error: the flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }
	@$(FLOW_MAKE) WORK_HOME=$(FLOW_WORK) run RUN_SCRIPT=$(CURDIR)/flow/slacks.tcl RUN_LOG_NAME_STEM=slacks \
	    > $(FLOW_WORK)/slacks.log 2>&1
	@touch $@

clean:
	rm -rf build
