# ophis-quench: builds everything that signoff and the benches read, from source.
# Generated files go to build/ (never committed).

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS := sense latch lshift qdrive rdrive decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlists rtl layout layout-png extracted test event signoff logic flow gatesim plots crossings vex lockup deviation datasheet linearity jitter clean
all: netlists rtl layout

# Python packages the benches' measurement code, the tests and the plots use
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

# xschem in batch: each leaf schematic becomes a .subckt with its pins in
# the order they are placed in the schematic (the architecture's port order).
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# layouts: one Magic Tcl script a cell (layout/CELL.tcl) writes build/layout/CELL.mag,
# its generated device cells and CELL.gds; the script prints Magic's DRC count.
LAYOUTS := qdrive rdrive lshift decap latch sense quench_fe
# the top places the leaves' drawn cells
build/layout/quench_fe.mag: $(filter-out build/layout/quench_fe.mag,$(LAYOUTS:%=build/layout/%.mag))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1
	@grep "magic DRC count" build/layout/$*.log || { cat build/layout/$*.log; echo "no layout for $*"; exit 1; }

# docs/quench_fe.png, the drawn top and its guard rings, with KLayout's
# Python module (docs/quench_fe_png.py)
PYTHON_EXE ?= python3
layout-png: build/layout/quench_fe.mag
	$(PYTHON_EXE) docs/quench_fe_png.py build/layout/quench_fe.gds docs/quench_fe.png

# LVS netlists without the ideal estimate capacitors (LVS refuses ideal
# elements): the top's (layout/lvs_netlist.py: the leaves' netlists less
# sense's well-junction estimates, the top less its wire loads) and sense's;
# sense's extraction with the junctions Magic leaves out (layout/estimates.py);
# and the drawn top's simulation netlist, which signoff/quench.toml simulates
# (layout/top_netlist.py: signoff's extraction of the top, parallel fingers
# merged, the switches named as the benches probe them, sense's estimates added)
extracted: all
	$(PYTHON) layout/lvs_netlist.py
	$(PYTHON) layout/estimates.py lvs sense
	signoff extract signoff/sense.toml sense -D est=
	$(PYTHON) layout/estimates.py extracted sense
	signoff extract signoff/quench_fe.toml quench_fe -D est=
	$(PYTHON) layout/top_netlist.py

rtl: build/rtl/quench_timer.vvp build/rtl/holdoff_top.vvp build/rtl/modes_top.vvp build/rtl/modes_order.vvp build/rtl/modes_spad.vvp build/rtl/lockup_top.vvp build/rtl/event_top.vvp build/rtl/rch_fall_top.vvp build/rtl/timer_delay.spice

build/rtl/quench_timer.vvp: rtl/quench_timer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the benches' timers, each rtl/quench_timer.sv with a bench module beside
# it: the holdoff bench's photon scheduler, the modes benches' scenario
# built three ways (every case; the power-up case alone; three armed photons)
# the lock-up bench's scenario (photons across RESET, H6) and the event
# bench's photon scheduler (photons 2 and 4, which land in RESET); the
# rch_fall bench's window (a photon in RESET's tail as RCH falls)
STIM_holdoff_top := benches/stim/holdoff_top.sv
STIM_modes_top   := benches/stim/modes_top.sv
STIM_modes_order := benches/stim/modes_top.sv
STIM_modes_spad  := benches/stim/modes_top.sv
STIM_lockup_top  := benches/stim/lockup_top.sv
STIM_event_top   := benches/stim/event_top.sv
STIM_rch_fall_top := benches/stim/rch_fall_top.sv
DEFS_modes_top   := -DFULL
DEFS_modes_spad  := -DSPAD_CASE
.SECONDEXPANSION:
build/rtl/holdoff_top.vvp build/rtl/modes_top.vvp build/rtl/modes_order.vvp build/rtl/modes_spad.vvp \
  build/rtl/lockup_top.vvp build/rtl/event_top.vvp build/rtl/rch_fall_top.vvp: \
  build/rtl/%.vvp: rtl/quench_timer.sv $$(STIM_$$*)
	@mkdir -p build/rtl
	iverilog -g2012 $(DEFS_$*) -o $@ $^

# the routed timer's delays at the corners' supplies, which the front end's
# benches give d_cosim's outputs (benches/frontend_env.sp): the stock flow on
# the timer, its STA and SDFs, the gate-level runs (flow/run.sh, about 80 s;
# its figures in build/rtl/flow.out)
TIMER_SRC := rtl/quench_timer.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/sta.tcl \
  flow/timer_delays.sh flow/timer_delays.py tb/timer_delay_tb.sv tb/run_gatesim.sh tb/quench_timer_tb.sv
build/rtl/timer_delay.spice: $(TIMER_SRC)
	@mkdir -p build/rtl
	flow/run.sh >build/rtl/flow.out
	cp build/flow/timer_delay.spice $@

# the README's two commands: the main bench at typical (on the drawn top's
# extraction), and the tests
event: deps extracted
	signoff sim signoff/quench.toml event --corner tt --samples 0

test: deps all
	$(PYTHON) -m pytest -q tests

# the whole sign-off (every bench, every corner, mismatch): minutes
signoff: deps all extracted
	signoff run signoff/quench.toml

logic: rtl
	tb/run_logic.sh

flow:
	flow/run.sh

# the logic bench alone on the routed netlist with its SDF (both from the
# last `make flow`, which runs it too and prints gatesim_failures)
gatesim:
	GATESIM_BUILD=build/gatesim tb/run_gatesim.sh

# the crossings (outside CI): each block's shortest bench at the crossings of
# the specification's ranges, then docs/crossings.md from that run
CROSSINGS := x_ff_hot_low,x_ss_cold_high,x_ss_rc_low,x_ff_rc_high
# (signoff sim exits non-zero when a row is missed: the table is written all
# the same, every row with a value at every corner, and the target then
# exits with signoff's status)
crossings: deps extracted
	status=0; \
	signoff sim benches/crossings/crossings.toml event thresh latch_tb drivers_tb \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out build/signoff/crossings || status=$$?; \
	$(PYTHON) benches/crossings/table.py docs/crossings.md \
	  "make crossings, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)" \
	  build/signoff/crossings && exit $$status

# the excess-bias sweep (second review of the circuit, G6; outside CI): the
# event bench over V_EX at every corner on the drawn top's extraction, then
# docs/vex.md and docs/vex.png with the usable range (benches/vex/table.py).
# Like crossings: the table is written when a row misses (a bias at which
# the circuit fails is a result), then the target exits with signoff's
# status; a run that crashed or printed no figure fails the table.
VEX_VALUES := 1,2,3,4,4.5
VEX_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
VEX_JOBS ?= 2
vex: deps extracted
	status=0; \
	signoff sim signoff/quench.toml event --corner $(VEX_CORNERS) --at vex=$(VEX_VALUES) \
	  --samples 0 -j $(VEX_JOBS) --out build/signoff/vex || status=$$?; \
	run="make vex, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"; \
	echo "$$run" >build/signoff/vex/run_name.txt; \
	$(PYTHON) benches/vex/table.py docs/vex.md docs/vex.png "$$run" build/signoff/vex \
	  --vex $(VEX_VALUES) --corners $(VEX_CORNERS) && exit $$status

# the lock-up sweep (design review of the drawn front end, H6; outside CI):
# the lockup bench, whose every run holds the photon times across RESET at
# reset codes 0 and 3, swept one group at a time about its own SPAD (500
# Ohm, 1 pF + 3 pF board, V_EX 4 V): series resistance; SPAD capacitance
# with and without board; excess bias; at each corner. 70 runs at the
# defaults, about 3.5 minutes each at tt on one thread: some 2 hours at
# -j 2. Like vex: the table is written when a case fails (a result), then
# the target exits with signoff's status; a run that crashed or printed no
# figure fails the table. Trim with LOCKUP_CORNERS and the value lists.
LOCKUP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
LOCKUP_RS := 200,500,1000,2000,5000
LOCKUP_CSPAD := 1e-13,1e-12,3e-12
LOCKUP_CBOARD := 0,3e-12
LOCKUP_VEX := 2,3,4.5
LOCKUP_JOBS ?= 2
LOCKUP_SIM = signoff sim signoff/quench.toml lockup --corner $(LOCKUP_CORNERS) --samples 0 -j $(LOCKUP_JOBS)
lockup: deps extracted
	status=0; \
	$(LOCKUP_SIM) --at rspad=$(LOCKUP_RS) --out build/signoff/lockup_rs || status=$$?; \
	$(LOCKUP_SIM) --at cspad=$(LOCKUP_CSPAD) --at cboard=$(LOCKUP_CBOARD) --out build/signoff/lockup_c || status=$$?; \
	$(LOCKUP_SIM) --at vex=$(LOCKUP_VEX) --out build/signoff/lockup_vex || status=$$?; \
	run="make lockup, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"; \
	$(PYTHON) benches/lockup/table.py docs/lockup.md docs/lockup.png "$$run" --corners $(LOCKUP_CORNERS) \
	  "series resistance=build/signoff/lockup_rs" "SPAD and board=build/signoff/lockup_c" \
	  "excess bias=build/signoff/lockup_vex" && exit $$status

# the stated deviation's recorded run (design review H1; outside CI): a copy
# of the tree at HEAD in build/deviation/tree with MN, the threshold nfet, as
# the specification's nfet_01v8 (benches/deviation/mn_nfet_01v8.patch: a copy
# for the deviation's figures, not a fault and not a product option), built
# there; event and thresh at the five corners on the copy and on the product,
# each into its own --out folder; then docs/deviation.md side by side
# (benches/deviation/table.py). The tree must be at HEAD (committed). Like
# vex: a row the copy misses is written down, then the target exits with
# signoff's status. About 40 minutes at -j 2 (DEV_JOBS, DEV_CORNERS trim it).
deviation: deps extracted
	benches/deviation/run.sh

# docs/datasheet.md from the run folders (docs/datasheet.py): a whole
# sign-off run's spec/ (SPEC_RUN, named by SPEC_RUN_NAME), the sweep of
# make vex, and the drawn cells' sign-off reports (their areas). A missing
# sweep or report is said in the datasheet; a garbled one fails.
SPEC_RUN ?= build/signoff/quench
SPEC_RUN_NAME ?= signoff run signoff/quench.toml in $(SPEC_RUN)
VEX_RUN ?= build/signoff/vex
REPORT_DIR ?= build/signoff
REPORT_CELLS ?= quench_fe sense latch lshift qdrive rdrive decap
REPORT_RUN_NAME ?= signoff run signoff/CELL.toml in $(REPORT_DIR)
# what each named run was, one --run-about "NAME: command, commit, date" each
RUN_ABOUT ?=
# the specified threshold nfet's figures (H1): a `signoff sim signoff/quench.toml
# event thresh --corner ... --out FOLDER` run of a copy with MN as nfet_01v8;
# left empty, the datasheet says that run was not given
DEVIATION_RUN ?=
DEVIATION_RUN_NAME ?=
datasheet: deps
	$(PYTHON) docs/datasheet.py docs/datasheet.md \
	  --name "make datasheet, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)" \
	  --spec-run $(SPEC_RUN) --spec-run-name "$(SPEC_RUN_NAME)" --vex-run $(VEX_RUN) \
	  $(if $(DEVIATION_RUN),--deviation-run $(DEVIATION_RUN) --deviation-run-name "$(DEVIATION_RUN_NAME)") \
	  --report-run-name "$(REPORT_RUN_NAME)" $(RUN_ABOUT) \
	  $(foreach c,$(REPORT_CELLS),$(if $(wildcard $(REPORT_DIR)/$(c)/report.json),--report $(REPORT_DIR)/$(c)/report.json))

# PNGs in docs/ from the event run at tt (run `make event` first)
plots: deps
	$(PYTHON) docs/plot_event.py build/signoff/quench.sim.event/spec/event/tt docs/event_tt.png

# the model's records (outside CI): the model bench at tt fits the model's
# parameters on the drawn top's extraction (model/bench.py, its fit in
# model_fit.json, with the delays of the count rule on the clock's edges);
# linearity draws counts against Poisson arrival rate at hold-off codes 1,
# 8, 15 (formula and seeded Monte Carlo on the clock's edges) with three
# transistor points at code 1 (model/poisson.py: the extracted top and the
# timer under seeded Poisson photons, about ten minutes, beside the model's
# rule on the same arrivals and the bench's clock edges), jitter the
# detection-time histogram from the jitter bench's .noise estimate and the
# fitted anode slope. Each writes a PNG and a table in docs/ naming its run.
MODEL_TT := build/signoff/model_tt
MODEL_FIT := $(MODEL_TT)/spec/model/tt/model_fit.json
JITTER_TT := build/signoff/jitter_tt
linearity: deps extracted rtl
	signoff sim signoff/quench.toml model --corner tt --samples 0 --out $(MODEL_TT)
	$(PYTHON) model/poisson.py $(MODEL_TT)/spec/model/tt build/model_poisson.json
	$(PYTHON) model/linearity.py $(MODEL_FIT) docs/linearity.png docs/linearity.md build/model_poisson.json

jitter: deps extracted
	signoff sim signoff/quench.toml model --corner tt --samples 0 --out $(MODEL_TT)
	signoff sim signoff/quench.toml jitter --corner tt --samples 0 --out $(JITTER_TT)
	$(PYTHON) model/jitter.py $(MODEL_FIT) $(JITTER_TT) docs/jitter.png docs/jitter.md

clean:
	rm -rf build
