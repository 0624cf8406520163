# ------------------------------------------------------------------
# Makefile   Petalyn channel runs and checks
# ------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/channel.toml
SPIKE   := build/signoff/channel.sim.spike/spec/spike/tt

.PHONY: all spike test check signoff stimulus crossings clean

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

# block benches at the corner crossings, outside CI
CROSSINGS         := ss_hot_low ff_cold_low ss_rc_low ff_rc_high
CROSSING_BENCHES  := ac stability headroom pseudo supply settle_timer antialias_buffer spike

crossings:
	@mkdir -p build/crossings
	@set -e; for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim sweeps/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || true; \
	        tail -n +3 build/signoff/crossings.sim.$$bench/spec/table.md > build/crossings/$$bench.$$corner.md 2>/dev/null || \
	            echo "| $$bench | run failed, see build/crossings/$$bench.$$corner.log | | | $$corner | | | failed |" > build/crossings/$$bench.$$corner.md; \
	    done; \
	done
	@{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	   echo "|---|---|---|---|---|---|---|---|"; \
	   cat build/crossings/*.md; } > build/crossings.md
	@cat build/crossings.md

# regenerates the committed spike stimulus
stimulus:
	$(PYTHON) -m petalyn.spikegen tests/cases/spike.pwl

clean:
	rm -rf build
