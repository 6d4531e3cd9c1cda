# bandboost-tx: make alone prints the targets.
# Python 3.11 with the packages of requirements.txt
PYTHON ?= python3
# a corner of signoff/bandboost.limits.toml: tt, ss or ff
CORNER ?= tt
# run folders of the stages: OUT/blocks, OUT/corrector and OUT/lane
OUT ?= build/run/$(CORNER)
CONFIG := signoff/bandboost.toml

.DEFAULT_GOAL := help
.PHONY: help setup test lane blocks corrector logic logic-slips model trace channel plots uiplot wires2x predrv-loads flow flowplot datasheet ci-cost driver-prbs mode-model plots-half signoff lock

help: ## print the targets
	@grep -E '^[a-z0-9_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'

setup: ## install the Python packages the project imports
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup ## run the project's tests (pytest)
	$(PYTHON) -m pytest -q tests

lane: setup ## the whole transistor lane at CORNER: PRBS7 through pads and channel; prints errors, bits, eye, energy
	$(PYTHON) benches/lane.py lane --corner $(CORNER) --out $(OUT)/lane

blocks: setup ## at CORNER: calibration blocks, the logic's termination search, the model's boost choice, the driver's block benches
	$(PYTHON) benches/lane.py blocks --corner $(CORNER) --out $(OUT)/blocks

corrector: setup ## at CORNER: the codes found again, then the UI widths at the pad after correction over the mismatch seeds (ui_spread_ps)
	$(PYTHON) benches/lane.py corrector --corner $(CORNER) --out $(OUT)/corrector

logic: setup ## the logic bench: the RTL in Icarus around the models of tt, ss and ff (prints failures, cases)
	$(PYTHON) benches/logic/logic_bench.py bench --out build/run/logic

logic-slips: setup ## the logic bench's slip table (outside CI): each slip of the RTL against the training cases; fails on one not caught
	$(PYTHON) benches/logic/logic_bench.py slips --out build/run/logic_slips

model: setup ## the model at CORNER: driver responses, statistical eyes, boost choice, PRBS31 long run, plot
	$(PYTHON) benches/model_bench.py --corner $(CORNER) --out $(OUT)/model --plot docs/stat_eye_$(CORNER).png

trace: ## the training trace of the last logic bench run at ss, to docs/training_trace.png
	$(PYTHON) benches/logic/plot_trace.py build/run/logic/sim/train_ss/trace.csv docs/training_trace.png

channel: setup ## write the channel subcircuit and its loss plot from the channel model
	$(PYTHON) -m bandboost.channel write benches/channel.sp
	$(PYTHON) -m bandboost.channel plot docs/channel_loss.png

plots: ## the far-end eye of the last lane run in OUT, to docs/eye_CORNER.png
	$(PYTHON) benches/plot_eye.py $(OUT)/lane/lane docs/eye_$(CORNER).png --title "far-end eye, transistor lane, $(CORNER), PRBS7, 254 bits counted"

plots-half: ## the half-rate mode's far-end eye of the last lane run at tt in OUT, to docs/eye_half_tt.png
	$(PYTHON) benches/plot_eye.py $(OUT)/lane/lane_half docs/eye_half_tt.png --half --title "far-end eye, the 12.5 Gb/s half-rate mode, transistor lane, tt, PRBS7, 254 bits counted"

# W1_VALUES: a signoff run's spec/values.csv of the same commit for the wire_scale 1 column (then only
# the two wire_scale 2 runs start); W1_RUN names that run in the table.
W1_VALUES ?=
W1_RUN ?=
wires2x: setup ## the slow corner with every wire load doubled: blocks, corrector and lane at ss, wire_scale 1 and 2 (6 runs at once), table to docs/wires2x.md
	$(PYTHON) benches/wires2x.py run --out build/wires2x --write docs/wires2x.md $(if $(W1_VALUES),--w1-values $(W1_VALUES) --w1-run "$(W1_RUN)")

# the pre-driver's last-stage loads: the design rule at tt, ss and ff (operating points), then the lane
# stage at ss with the two loads at -10 % and +10 % in copies of the tree (one after the other), table
# to docs/predrv_loads.md; not in CI
predrv-loads: setup ## the pre-driver's load rule, then the lane at ss with its last-stage loads at -10 and +10 %, table to docs/predrv_loads.md
	$(PYTHON) benches/predrv_loads.py rule --out build/predrv_loads/rule
	$(PYTHON) benches/predrv_loads.py lanes --corner ss --out build/predrv_loads --write docs/predrv_loads.md

# UI_RUNS: corrector-stage folders (`make corrector`, or a signoff run's corrector folders), one a
# corner; UI_RUN names the run in the plot's footer
UI_RUNS ?= $(OUT)/corrector
UI_RUN ?= corrector runs in this tree
uiplot: ## the UI widths at the pad of a seed before and after its training, and the ten values a corner, from the corrector runs in UI_RUNS, to docs/ui_widths.png
	$(PYTHON) benches/blocks/ui_bench.py plot $(UI_RUNS) --run "$(UI_RUN)" --png docs/ui_widths.png

# work folder of the logic's stock flow (ORFS WORK_HOME), and the run that docs/flow_routed.png names
FLOW_WORK ?= build/flow
FLOW_RUN ?= $(FLOW_WORK)
flow: ## the logic's stock OpenROAD flow (asap7) in FLOW_WORK: prints route violations, worst slacks, clock periods, derate
	flow/run.sh $(FLOW_WORK)

flowplot: ## the routed logic of the flow run in FLOW_WORK, to docs/flow_routed.png (KLayout; FLOW_RUN names the run)
	$${PYTHON_EXE:-$(PYTHON)} flow/plot_routed.py $(FLOW_WORK) docs/flow_routed.png --run "$(FLOW_RUN)"

# RUN: a signoff run's output folder; RUN_COMMIT and RUN_NAME name that run in the sheet's first line
RUN ?= build/signoff/bandboost
RUN_COMMIT ?=
RUN_NAME ?= signoff run in this tree
# UNFINISHED: why the run has no report yet (the sheet is then made from its spec stage and says so)
UNFINISHED ?=
datasheet: setup ## docs/datasheet.md from the signoff run in RUN and the sources: every row at tt, ss, ff, codes, boost, eye, energy, open items
	$(PYTHON) -m bandboost.datasheet $(RUN) $(if $(RUN_COMMIT),--commit $(RUN_COMMIT)) --run-name "$(RUN_NAME)" $(if $(UNFINISHED),--unfinished "$(UNFINISHED)") --write docs/datasheet.md

# ci-cost reads the RUN above (a finished signoff run's folder; a kept copy of one will do)
ci-cost: ## the CPU of the signoff run in RUN: cost table, each bench run's share, per bench and stage, over 2 cores, ngspice runs by sub-folder
	$(PYTHON) -m bandboost.ci_cost $(RUN) --config $(CONFIG)

# the driver's PRBS runs (information, outside CI) at the lane codes of the signoff run in RUN (its
# spec/lane/C/command.log), named by RUN_NAME and RUN_COMMIT as for the datasheet; the corners side by side
driver-prbs: setup ## the driver's PRBS runs at tt, ss, ff at the lane codes of the signoff run in RUN (and code 7): sag, tails, pads, vhp, SNDR, table to docs/driver_prbs.md
	$(PYTHON) benches/driver_prbs.py --run $(RUN) --run-name "$(RUN_NAME)" $(if $(RUN_COMMIT),--run-commit $(RUN_COMMIT)) --out build/driver_prbs --write docs/driver_prbs.md

mode-model: setup ## the half-rate mode's full model at tt, ss, ff on the boost runs with the pin half high, at the termination codes of the signoff run in RUN, to docs/half_rate_model.md
	$(PYTHON) benches/mode_model.py $(if $(RUN),--run $(RUN)) --run-name "$(RUN_NAME)" --out build/mode_model --write docs/half_rate_model.md

signoff: ## the project's sign-off, whole (only SIGNOFF PASS is signed off)
	signoff run $(CONFIG)

lock: ## compare the project's copies of the locked files with ../shared/lock
	signoff lock
