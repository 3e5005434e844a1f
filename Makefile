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
# the tree a recorded run was made from, for the headers of docs/runs/*.txt (-dirty: with uncommitted edits)
TREE = $$(git describe --always --dirty 2>/dev/null || echo "not a git tree")

.PHONY: all setup netlists layout extract layout-plot lock test pytest signoff plots ring-corners ring-corners-schematic crossings model-sweep spe-samples clean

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

# xschem leaf cells -> build/netlist/CELL.spice (.subckt CELL); the drawn vco's schematic (generated, no wire
# loads) -> build/netlist/vco.spice
netlists: tools-check $(NETLISTS) build/netlist/vco.spice
build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $<
build/netlist/vco.spice: spice/vco.spice scripts/vco_netlist.sh build/netlist/bias.spice build/netlist/delay_cell.spice build/netlist/cap_bank.spice
	scripts/vco_netlist.sh $@

# The one layout: layout/vco.tcl with its leaves layout/{delay_cell,cap_bank,bias}.tcl (Magic, the kit's device generators) -> build/layout/vco.gds (never committed)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/vco.gds build/layout/cap_bank.gds
build/layout/vco.gds: layout/vco.tcl layout/delay_cell.tcl layout/cap_bank.tcl layout/bias.tcl layout/gds_fix.py
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/vco.raw.gds
	(cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco.tcl </dev/null > magic.log 2>&1) || true
	[ -s build/layout/vco.raw.gds ] || { echo "layout: Magic wrote no GDS (build/layout/magic.log)" >&2; tail -20 build/layout/magic.log >&2; exit 1; }
	python3 layout/gds_fix.py build/layout/vco.raw.gds $@
# the band bank alone (its own bench, bank): the vco's cap_bank cell cut out of the vco's GDS
build/layout/cap_bank.gds: build/layout/vco.gds layout/gds_cell.py
	python3 layout/gds_cell.py $< cap_bank $@

# The drawn vco's extracted netlist that signoff simulates (signoff/vco.toml, key extracted): Magic's extraction
# by `signoff extract` (build/extracted/vco.spice), then each transistor's parallel fingers merged into one
# device with m = k (build/extracted/vco.merged.spice; generated, never committed)
extract: build/extracted/vco.merged.spice
build/extracted/vco.merged.spice: build/layout/vco.gds build/netlist/vco.spice scripts/merge_parallel.py
	signoff extract signoff/vco.toml vco -D extracted= > build/extract.log 2>&1 || { cat build/extract.log >&2; exit 1; }
	[ -s build/extracted/vco.spice ] || { echo "extract: signoff wrote no build/extracted/vco.spice" >&2; exit 1; }
	python3 scripts/merge_parallel.py build/extracted/vco.spice $@

# A small picture of the drawn vco (committed): docs/plots/vco_layout.png from the built GDS
layout-plot: build/layout/vco.gds
	python3 scripts/plot_layout.py build/layout/vco.gds docs/plots/vco_layout.png 900

# The main job: the all-transistor loop (the drawn vco extracted) locks at the typical corner; writes
# docs/plots/lock_tt.png
# It ends 0 exactly when signoff says row lock_tt is met; the bench's other rows (spur, power, model_agree)
# are printed but do not decide this job (`make test` judges them all). Otherwise it prints signoff's line
# for the row and the bench's own message.
LOCK_RUN := build/signoff/pll.sim.loop/spec/loop/tt
lock: setup netlists layout extract
	mkdir -p build
	signoff sim signoff/pll.toml loop --corner tt 2>&1 | tee build/lock.log || true
	if grep -q '^row lock_tt, met' build/lock.log; then
	  $(PY) scripts/plot_lock.py $(LOCK_RUN)/lock_trace.csv docs/plots/lock_tt.png
	  echo "make lock: row lock_tt met at tt; plot in docs/plots/lock_tt.png"
	else
	  echo "make lock: row lock_tt is not met at tt:" >&2
	  grep -h -e '^row lock_tt' -e '^loop bench:' build/lock.log $(LOCK_RUN)/*.log 2>/dev/null | sort -u >&2 || \
	    echo "  (signoff printed no line for row lock_tt; see build/lock.log)" >&2
	  exit 1
	fi

# The tests: pytest, then signoff run on each configuration in signoff/
test: setup netlists layout extract pytest signoff
pytest:
	$(PY) -m pytest -q tests
signoff:
	@echo "== signoff/pending (open items, each with its reason) =="; cat signoff/pending
	for c in $(CONFIGS); do signoff run $$c; done

# Tuning curves at tt (27 C, 7 points a band over the window; the ring bench's -40 C deck run again at 27 C)
# and the lock transient
plots: setup netlists layout extract
	signoff sim signoff/pll.toml ring --corner tt --at temp=-40
	scripts/tuning_run.sh
	$(PY) scripts/plot_tuning.py build/plots/ring_tuning/ring_tuning.dat docs/plots/tuning_tt.png \
	  "ring bench deck at tt 27 C, the drawn vco extracted (other cells schematic), 7 points a band (make plots)"
	$(MAKE) lock

# Long sweeps, recorded: the ring benches (ring and ring_hold) at every corner and both temperatures (results
# in docs/runs/), on the drawn vco (extracted) and on its schematic with estimated wire loads
# (scripts/schematic_vco.py). One record a corner: a section a temperature (`## figures of` the ring run's log),
# holding every figure of both benches' runs at that temperature (scripts/band_ratios.py and
# scripts/pfdcp_levels.py read it). Each corner in its own run folders, the two benches one after the other
# (two ngspice at once).
# RING_RECORDS: the records' folder (another one for a trial run, make ring-corners-tt RING_RECORDS=build/x).
RING_CORNERS := tt slow fast
, := ,
RING_RECORDS ?= docs/runs
define ring_record
	mkdir -p $(RING_RECORDS)
	{ echo "# make $(1)-$*: signoff sim $(2) ring and ring_hold --corner $* ($(4)), tree $(TREE), $$(date -u +%F)"
	  signoff sim $(2) ring --corner $* --out $(3).ring 2>&1 || echo "# exit $$?"
	  signoff sim $(2) ring_hold --corner $* --out $(3).ring_hold 2>&1 || echo "# exit $$?"
	  for l in $(3).ring/spec/ring/*/run.log; do h=$(3).ring_hold/spec/ring_hold/$$(basename $$(dirname $$l))/run.log
	    echo "## figures of $$l"; grep -E '^[a-z0-9_]+ = ' $$l
	    echo "# and of $$h"; grep -E '^[a-z0-9_]+ = ' $$h || echo "# no figure line"; done; } > $(RING_RECORDS)/$(5)
endef
ring-corners: $(RING_CORNERS:%=ring-corners-%)
ring-corners-%: netlists layout extract
	$(call ring_record,ring-corners,signoff/pll.toml,build/ring-corners/$*,drawn vco$(,) extracted,ring_$*.txt)
ring-corners-schematic: $(RING_CORNERS:%=ring-corners-schematic-%)
build/schematic/pll.toml: signoff/pll.toml scripts/schematic_vco.py
	mkdir -p build/schematic
	python3 scripts/schematic_vco.py $@
ring-corners-schematic-%: netlists build/schematic/pll.toml
	$(call ring_record,ring-corners-schematic,build/schematic/pll.toml,build/ring-corners-schematic/$*,vco schematic with estimated wire loads,ring_schematic_$*.txt)

# Crossed corners, recorded (outside CI): a bench once at each of the four crossed corners of
# scripts/crossings.py (ss 1.14 V -40 C; ff 1.14 V 125 C; ff 1.26 V -40 C with res/cap/hbt wcs; ss 1.14 V
# 125 C with bcs). `make crossing-BENCH-CORNER` takes any corner-bearing [[bench]] of signoff/pll.toml (the
# script refuses others): it generates that bench's configuration, the bench and its rows at the four
# corners, beside its own run folder build/crossings/CORNER.BENCH, runs it, and writes
# docs/runs/crossings_CORNER_BENCH.txt: the command, tree and date; signoff's lines; every figure line of
# each run's log (a deck's run.log, a command's command.log); a failed run as `# exit N`. `make crossings`
# runs CROSS_BENCHES at every corner one after another (add a bench's name to extend it); bench model runs
# up to four ngspice at once, so never with -j.
CROSS_BENCHES := ring ring_hold pfdcp divider model
CROSS_CORNERS := ss_cold ff_hot ff_wcs ss_bcs
.PHONY: $(CROSS_CORNERS:%=crossings-%)
crossings: $(foreach c,$(CROSS_CORNERS),$(CROSS_BENCHES:%=crossing-%-$(c)))
$(foreach c,$(CROSS_CORNERS),$(eval crossings-$(c): $(CROSS_BENCHES:%=crossing-%-$(c))))
crossing-%: netlists layout extract
	$(if $(filter 2,$(words $(subst -, ,$*))),,$(error crossing-$*: name a bench and a corner, crossing-BENCH-CORNER))
	$(if $(filter $(lastword $(subst -, ,$*)),$(CROSS_CORNERS)),,$(error crossing-$*: corner not one of $(CROSS_CORNERS)))
	b=$(firstword $(subst -, ,$*)); c=$(lastword $(subst -, ,$*)); run=build/crossings/$$c.$$b
	mkdir -p build/crossings docs/runs
	python3 scripts/crossings.py $$run.toml $$b
	{ echo "# make crossing-$*: signoff sim $$run.toml $$b --corner $$c --out $$run (drawn vco, extracted; other blocks schematic), tree $(TREE), $$(date -u '+%F %H:%M UTC')"
	  signoff sim $$run.toml $$b --corner $$c --out $$run 2>&1 || echo "# exit $$?"
	  n=0; for l in $$run/spec/$$b/*/run.log $$run/spec/$$b/*/command.log; do
	    [ -e "$$l" ] || continue; n=1; echo "## figures of $$l"; grep -E '^[a-z0-9_]+ = ' $$l || echo "# no figure line"
	  done; [ $$n = 1 ] || echo "# no run log under $$run/spec/$$b"; } > docs/runs/crossings_$${c}_$$b.txt

# The model's cold start at every N = 12..20 (M = 6..10), recorded at each corner (outside CI): bench model
# characterises the blocks at the corner into its own run folder (its model_params.txt), then
# scripts/model_sweep.py runs the model's cold start at each M from that file: one line an N (cold_start_us,
# edge_error_ps, band, icode, lock), a failure as its reason. Results in docs/runs/model_sweep_*.txt; a
# failed bench or N is recorded (`# exit N`) and the next corner goes on. Bench model runs up to four ngspice
# at once: run one corner at a time.
MODEL_CORNERS := tt slow fast
model-sweep: $(MODEL_CORNERS:%=model-sweep-%)
model-sweep-%: netlists layout extract
	mkdir -p docs/runs
	{ echo "# make model-sweep: signoff sim signoff/pll.toml model --corner $* (drawn vco, extracted; other blocks schematic), then python3 scripts/model_sweep.py on its model_params.txt; tree $(TREE), $$(date -u +%F)"
	  echo "## bench model"
	  signoff sim signoff/pll.toml model --corner $* --out build/model-sweep/$* 2>&1 || echo "# exit $$?"
	  echo "## cold start at each N (scripts/model_sweep.py)"
	  p=$$(ls build/model-sweep/$*/spec/model/*/model_params.txt 2>/dev/null | head -1 || true)
	  python3 scripts/model_sweep.py "$${p:-build/model-sweep/$*/spec/model/model_params.txt}" 2>&1 || echo "# exit $$?"; } > docs/runs/model_sweep_$*.txt 2>&1

# Row spe's 20 fixed-seed mismatch samples (bench pfdcp) at tt (the row's own, as CI runs them) and at the
# slow and fast corners in place of tt (outside CI): signoff sim --corner X --samples 20 draws the row's
# samples at corner X (seeds 1..20, the kit's mismatch sections of X's models); row spe_corners runs once
# there without mismatch. Recorded: signoff's lines (row spe: the worst of the 20), then each run's models,
# seed and spe_ps from its own folder. `make spe-samples-tt` writes docs/runs/spe_samples_tt.txt.
SPE_CORNERS := tt slow fast
SPE_JOBS ?= 2
spe-samples: $(SPE_CORNERS:%=spe-samples-%)
spe-samples-%: netlists
	mkdir -p docs/runs
	{ echo "# make spe-samples: signoff sim signoff/pll.toml pfdcp --corner $* --samples 20 -j $(SPE_JOBS) (schematic blocks); tree $(TREE), $$(date -u +%F)"
	  signoff sim signoff/pll.toml pfdcp --corner $* --samples 20 -j $(SPE_JOBS) --out build/spe-samples/$* 2>&1 || echo "# exit $$?"
	  echo "## each run: its folder, transistor models, seed, spe_ps (from run.sp and run.log)"
	  ds=$$(ls -d build/spe-samples/$*/spec/pfdcp/*/ 2>/dev/null | sort -V || true)
	  [ -n "$$ds" ] || echo "# no run folder under build/spe-samples/$*/spec/pfdcp"
	  for d in $$ds; do
	    echo "$$(basename $$d): $$(grep -o 'cornerMOSlv.lib [a-z_]*' $$d/run.sp || echo 'no models line'), $$(grep -o 'seed=[0-9]*' $$d/run.sp || echo 'no seed'), $$(grep -E '^spe_ps = ' $$d/run.log || echo 'no spe_ps')"
	  done; } > docs/runs/spe_samples_$*.txt 2>&1

# Row spe's settled spread block by block (outside CI): benches/spe_split.sp at one of tt's levels (dt = 0,
# pfd_en released after the first ref edge, three cycles) for seeds 1..20 with the kit's mismatch on every
# MOS, then on each block's alone (scripts/spe_split.py); recorded in docs/runs/spe_split_tt.txt
SPLIT_LEVEL ?= tt3
.PHONY: spe-split
spe-split: netlists
	mkdir -p docs/runs
	{ echo "# make spe-split: python3 scripts/spe_split.py --level $(SPLIT_LEVEL) -j $(SPE_JOBS) --out build/spe-split/$(SPLIT_LEVEL) (schematic blocks); tree $(TREE), $$(date -u +%F)"
	  python3 scripts/spe_split.py --level $(SPLIT_LEVEL) -j $(SPE_JOBS) --out build/spe-split/$(SPLIT_LEVEL) 2>&1 || echo "# exit $$?"; } > docs/runs/spe_split_tt.txt

# The integral pump code table rtl/pump_code_table.svh (generated; its header repeats the command). Inputs:
# band ratios f(b)/f(0) at a fixed vctrl, the geometric mean over the twelve window-end sets of
# docs/runs/ring_{tt,slow,fast}.txt (the drawn vco; scripts/band_ratios.py); icode 12 at N = 20 in band 2 and
# the proportional codes 58 in bands 1..7 and 63 in band 0 (bench model; pll_ctrl's PCODE and PCODE_B0). Then
# the acquire slot T_ACQ (rtl/pll_ctrl.sv) those codes need, from the drawn vco's band tables
# (tests/cases/band_table_drawn2_*.txt: its ring runs and bench model's fit).
.PHONY: pump-code
PUMP_RATIOS := 1 0.715 0.545 0.439 0.369 0.315 0.275 0.244
PUMP_ICODE_NOM := 12
PUMP_BAND_NOM := 2
PUMP_PCODE := 58
PUMP_PCODE_B0 := 63
pump-code:
	python3 scripts/gen_pump_code.py --ratios $(PUMP_RATIOS) --icode-nom $(PUMP_ICODE_NOM) --band-nom $(PUMP_BAND_NOM)
	python3 scripts/acq_slot.py --ratios $(PUMP_RATIOS) --icode-nom $(PUMP_ICODE_NOM) --band-nom $(PUMP_BAND_NOM) \
	  --pcode $(PUMP_PCODE) --pcode-b0 $(PUMP_PCODE_B0) tests/cases/band_table_drawn2_*.txt | tail -2

# The logic's layout: pll_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2) and timed at the
# slow and fast liberty corners, by hand into build/flow (flow/flow.py prints the figures; CI runs it as
# signoff's bench flow only). The kit's `make lvs` is not used: it fails as installed, and no row needs it.
.PHONY: flow
flow:
	python3 flow/flow.py

clean:
	rm -rf build
