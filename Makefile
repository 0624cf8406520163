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

.PHONY: all spike test check signoff stimulus venv clean

# main job: the whole channel on spikes at tt
all: spike

spike: $(STAMP)
	signoff sim $(CONFIG) spike --corner tt
	$(PYTHON) -m petalyn.plots $(SPIKE) doc/spike_tt.png

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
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

# regenerates the committed spike stimulus
stimulus: $(STAMP)
	$(PYTHON) -m petalyn.spikegen tests/cases/spike.pwl

clean:
	rm -rf build
