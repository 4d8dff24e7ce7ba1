# plumsa PLL: the two commands of the README, and a few conveniences.
#   make sim   the whole transistor loop at the typical corner, its figures and the lock-transient plot
#   make test  what CI runs: the logic lint, then the whole sign-off (its last line is the verdict)
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml
PY      ?= python3

.PHONY: sim test lint signoff osc plots clean

sim:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PY) benches/loop_plot.py build/signoff/pll.sim.loop/spec/loop/tt doc/img/lock_tt.png

lint:
	verilator --lint-only -Wall -Irtl rtl/pll_logic.sv rtl/mash.sv --top-module pll_logic

signoff:
	$(SIGNOFF) run $(CONFIG)

test: lint
	@echo "== signoff/pending (open items, each with its reason)"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
	$(SIGNOFF) run $(CONFIG)

osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt

clean:
	rm -rf build
