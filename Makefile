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

.PHONY: all spike test check signoff stimulus venv crossings layout layout-png model thd plots characteristics clean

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

signoff: $(STAMP) layout model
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

# regenerates the committed spike stimulus
stimulus: $(STAMP)
	$(PYTHON) -m petalyn.spikegen tests/cases/spike.pwl

clean:
	rm -rf build
