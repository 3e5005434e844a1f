# bioclockring: the front door. `make lock` runs the main job, `make test` passes the tests.
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

CELLS := pfd cp bias delay_cell cap_bank d2s tspc_div2 counter vc_preset
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists lock test pytest signoff plots ring-corners clean

all: netlists

# Python tools of the project (numpy, matplotlib, pytest) in a local venv; the machine's python3 runs the benches.
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

tools-check:
	@for t in xschem ngspice signoff python3; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@[ -n "$${PDK_ROOT:-}" ] && [ -d "$$PDK_ROOT/ihp-sg13g2" ] || { echo "PDK_ROOT must point at the kit (ihp-sg13g2 under it)" >&2; exit 1; }

# xschem leaf cells -> build/netlist/CELL.spice (.subckt CELL)
netlists: tools-check $(NETLISTS)
build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $<

# The main job: the all-transistor loop locks at the typical corner; writes docs/plots/lock_tt.png
lock: setup netlists
	signoff sim signoff/pll.toml loop --corner tt
	$(PY) scripts/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/lock_trace.csv docs/plots/lock_tt.png

# The tests: pytest, then signoff run on each configuration in signoff/
test: setup netlists pytest signoff
pytest:
	$(PY) -m pytest -q tests
signoff:
	@echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending
	for c in $(CONFIGS); do signoff run $$c; done

# Tuning curves at tt (27 C, 5 points a band over the window) and the lock transient
plots: setup netlists
	signoff sim signoff/pll.toml ring --corner tt
	scripts/tuning_run.sh
	$(PY) scripts/plot_tuning.py build/plots/ring_tuning/ring_tuning.dat docs/plots/tuning_tt.png \
	  "ring bench deck at tt 27 C, 5 points a band (make plots)"
	$(MAKE) lock

# Long sweep, recorded: the ring bench at every corner and both temperatures (results in docs/runs/)
ring-corners: netlists
	mkdir -p docs/runs
	for c in tt slow fast; do
	  { echo "# make ring-corners: signoff sim signoff/pll.toml ring --corner $$c (schematic), $$(date -u +%F)"
	    signoff sim signoff/pll.toml ring --corner $$c 2>&1 || echo "# exit $$?"; } > docs/runs/ring_$$c.txt
	done

clean:
	rm -rf build
