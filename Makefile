# ------------------------------------------------------------------
# Makefile   Petalyn channel runs and checks
# ------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/channel.toml
SPIKE   := build/signoff/channel.sim.spike/spec/spike/tt

.PHONY: all spike test check signoff stimulus clean

# main job: the whole channel on spikes at tt
all: spike

spike:
	signoff sim $(CONFIG) spike --corner tt
	$(PYTHON) -m petalyn.plots $(SPIKE) doc/spike_tt.png

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: test
	@mkdir -p build
	$(MAKE) signoff

# regenerates the committed spike stimulus
stimulus:
	$(PYTHON) -m petalyn.spikegen tests/cases/spike.pwl

clean:
	rm -rf build
