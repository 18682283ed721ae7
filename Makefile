PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt

.PHONY: all venv test unit driver flow layout extracted signoff pending lock top crossings crossings-model model-fit loop-behavioural plots tuning clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	sh tools/system_packages.sh
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS
# The unit tests and the ring's layout and extraction run side by side first. Where the pool below
# has a slot (more than four cores), the logic's flow (about 4.5 minutes of wall time on its two
# threads) then runs beside the sign-off runs on that slot, which it returns to the pool when it
# ends (FLOW_BESIDE). It holds an exclusive lock on build/flow.lock while it runs, and the benches
# that read its results (flow, power and top) take a shared lock on that file first, so they wait
# for it (hoysel/flow_reports.py). Elsewhere the flow runs before the sign-off runs. make test
# fails when the flow fails.
PREPARE_JOBS = $(shell echo $$(( $(CORES) < 2 ? $(CORES) : 2 )))
FLOW_LOCK := build/flow.lock

test: venv
	$(MAKE) --no-print-directory -j$(PREPARE_JOBS) unit extracted
	@if [ $(POOL_SLOTS) -ge 1 ]; then \
	  $(MAKE) --no-print-directory signoff SIGNOFF_NEEDS=venv FLOW_BESIDE=1; status=$$?; \
	else \
	  $(MAKE) --no-print-directory flow && $(MAKE) --no-print-directory signoff SIGNOFF_NEEDS=venv; status=$$?; \
	fi; $(MAKE) --no-print-directory pending; exit $$status

unit: venv
	$(PYTHON) -m pytest -q tests

# SIMULATOR BOUND
# The simulators running at once never pass the machine's cores (nproc). signoff counts every deck
# and command bench as one of its -j cores, and a command bench runs its further simulators only
# with a slot of the pool: a folder of slot files that hoysel/spice.py locks with flock, one
# file a simulator. The configurations' -j and the pool's slots add up to the cores. The loop's
# configuration takes three quarters of them and the drawn ring's one (drc, lvs, pex and the ring deck
# run one after another), the rest are slots, and each configuration hands its cores to the pool when
# it ends. signoff shares its -j among the faults, and each fault runs its corners one at a time
# when its share is one: in the clean-clone CI run at a5ca856 (-j 5, three faults) the model
# bench's three corners under the VBP-buffer fault ran one after another for 14.1 minutes. Six of
# eight cores give each fault two. With one core the configurations run one after the other.
# Each configuration's lines carry its name, its whole output is in build/signoff_NAME.log, and
# its last line, the verdict, is printed again at the end.
CORES ?= $(shell nproc)
SIGNOFF_CORES ?= $(shell echo $$(( $(CORES) > 3 ? $(CORES) * 3 / 4 : 1 )))
POOL_SLOTS = $(shell echo $$(( $(CORES) - $(SIGNOFF_CORES) - 1 )))
POOL := build/simulator_pool
FLOW_BESIDE ?= 0

# The pool with $(1) slots, for the recipe line that follows
define pool
rm -rf $(POOL) && mkdir -p $(POOL) && for slot in $$(seq $(1)); do : > $(POOL)/slot$$slot; done
endef

# RELEASE=1 runs both configurations with --release (the release bars, nothing open).
RELEASE ?= 0

# What signoff needs built first; make test has built the layout and its extraction already.
SIGNOFF_NEEDS ?= venv layout extracted

signoff: $(SIGNOFF_NEEDS)
	@$(call pool,$$(( $(POOL_SLOTS) - $(FLOW_BESIDE) )))
	@status=0; pids=""; names=""; export HOYSEL_SIMULATOR_POOL=$(abspath $(POOL)); \
	if [ $(FLOW_BESIDE) = 1 ]; then \
	  rm -f build/flow.status && : > build/flow_make.log && exec 9> $(FLOW_LOCK) && flock 9 || exit 1; \
	  echo "make flow, beside the sign-off runs on one slot of the pool"; \
	  { $(MAKE) --no-print-directory flow > build/flow_make.log 2>&1 9>&-; echo $$? > build/flow.status; \
	    : > $(POOL)/slot_flow; } & \
	  flow_pid=$$!; exec 9>&-; export HOYSEL_FLOW_LOCK=$(abspath $(FLOW_LOCK)); \
	  tail -n +1 --pid=$$flow_pid -F build/flow_make.log 2>/dev/null | sed -u "s/^/[flow] /" & \
	fi; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); names="$$names $$name"; \
	  jobs=$(SIGNOFF_CORES); [ $$name = hoysel ] || jobs=1; \
	  echo "signoff run $$config -j $$jobs $(if $(filter 1,$(RELEASE)),--release)"; \
	  { signoff run $$config -j $$jobs $(if $(filter 1,$(RELEASE)),--release) > build/signoff_$$name.log 2>&1; \
	    echo $$? > build/signoff_$$name.status; \
	    [ $(CORES) -gt 1 ] && for slot in $$(seq $$jobs); do : > $(POOL)/slot_$${name}_$$slot; done; } & \
	  pid=$$!; pids="$$pids $$pid"; \
	  tail -n +1 --pid=$$pid -F build/signoff_$$name.log 2>/dev/null | sed -u "s/^/[$$name] /" & \
	  [ $(CORES) -gt 1 ] || wait $$pid; \
	done; for pid in $$pids; do wait $$pid; done; sleep 2; \
	if [ $(FLOW_BESIDE) = 1 ]; then \
	  wait $$flow_pid; echo "make flow: exit $$(cat build/flow.status)"; \
	  [ "$$(cat build/flow.status)" = 0 ] || status=1; \
	fi; \
	for name in $$names; do \
	  echo "signoff/$$name.toml: $$(tail -n 1 build/signoff_$$name.log) (exit $$(cat build/signoff_$$name.status))"; \
	  [ "$$(cat build/signoff_$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# DRIVER
# The driver is C that must also build as C++. The logic bench builds its own copy in its run
# folder, and this target builds both into build/driver.
DRIVER_WARNINGS := -Wall -Wextra -Werror -pedantic -O2

driver: build/driver/libhoysel_driver.so

build/driver/libhoysel_driver.so: driver/hoysel_driver.c driver/hoysel_driver.h
	mkdir -p build/driver
	gcc -std=c11 $(DRIVER_WARNINGS) -c driver/hoysel_driver.c -o build/driver/hoysel_driver.o
	g++ -x c++ -std=c++17 $(DRIVER_WARNINGS) -fPIC -shared driver/hoysel_driver.c -o $@

# CONTROL LOGIC FLOW
# The stock OpenROAD flow on sky130hd, in build/flow. The flow bench reads its reports.
flow:
	bash flow/run.sh

# LAYOUT
# Magic runs in an empty folder, so no .mag left by an earlier run is loaded in place of a new cell.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && timeout 300 $(MAGIC) ../../layout/vco.tcl vco.gds < /dev/null > magic.log 2>&1
	@if grep -q "Error parsing" build/layout/magic.log || [ ! -s build/layout/vco.gds ]; then \
	  grep -B2 -A2 "Error" build/layout/magic.log; echo "layout/vco.tcl failed"; exit 1; fi

# The loop's benches simulate Magic's extraction with each transistor's fingers joined into one
# instance (hoysel/fingers.py), which runs about 1.6 times faster and keeps every capacitor.
extracted: venv layout
	signoff extract signoff/vco.toml vco
	$(PYTHON) -m hoysel.fingers build/extracted/vco.spice build/extracted/vco_fingers.spice

# PLOTS
# The tuning plot is drawn from doc/plots/tuning.txt, which make tuning writes. The phase noise
# plot needs a model bench run at tt (make model-fit leaves one): its parameter file gives the
# noise profiles and the transfer, and the figures that its log printed are checked against them.
MODEL_RUN ?= build/model-fit/spec/model/tt
PHASE_NOISE_LOG ?= $(MODEL_RUN)/command.log

# The layout plot needs KLayout's python module, which the venv does not hold.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON_SYSTEM))

plots: venv layout
	$(KLAYOUT_PYTHON) doc/plots/vco_layout.py build/layout/vco.gds doc/plots/vco_layout.png
	$(PYTHON) doc/plots/tuning.py doc/plots/tuning.txt doc/plots/tuning.png
	$(PYTHON) doc/plots/phase_noise.py $(PHASE_NOISE_LOG) $(MODEL_RUN)/parameters.json doc/plots/phase_noise.png

# TUNING CURVES OUTSIDE CI
# Every band over a vctrl grid at each corner on the extracted ring, one corner after another
# with two simulators, into doc/plots/tuning.txt. A failed point stays in the table as failed.
TUNING_CORNERS := tt ss_hot ff_cold
TUNING_RUN := build/tuning

tuning: venv layout extracted
	@rm -rf $(TUNING_RUN) && mkdir -p $(TUNING_RUN)
	@{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo "with uncommitted changes"; } \
	  | paste -sd ' ' > $(TUNING_RUN)/commit.txt
	@status=0; for corner in $(TUNING_CORNERS); do \
	  out=$(TUNING_RUN)/$$corner; log=$$out/spec/tuning/$$corner/command.log; \
	  echo "tuning sweep at $$corner (its log follows)"; \
	  HOYSEL_BENCH_WORKERS=2 signoff sim doc/plots/tuning.toml tuning --corner $$corner --out $$out > $$out.log 2>&1 & pid=$$!; \
	  until [ -f $$log ] || ! kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	  tail -n +1 --pid=$$pid -F $$log 2>/dev/null; \
	  wait $$pid || { status=1; cat $$out.log; echo "signoff sim at $$corner failed"; }; \
	done; \
	$(PYTHON) doc/plots/tuning_table.py $(TUNING_RUN) doc/plots/tuning.txt || status=1; \
	$(PYTHON) doc/plots/tuning.py doc/plots/tuning.txt doc/plots/tuning.png || status=1; \
	exit $$status

# MAIN JOB: TRANSISTOR LOOP AT ONE CORNER
# The loop bench in CI runs the settling run on the fitted ring model and ten transistor cycles
# from lock; HOYSEL_LOOP_FULL=1 makes it run the closed loop on transistors alone, as here.
# signoff sim exits non-zero while any row of the bench has no value (model_agreement until the
# model is in), so its status is shown and the lock decision is taken from what the run left.
LOOP_RUN := build/signoff/hoysel.sim.loop
LOOP_DIR := $(LOOP_RUN)/spec/loop/$(CORNER)

lock: venv layout extracted
	@rm -rf $(LOOP_RUN)
	@echo "loop bench at $(CORNER): block measurements, fit, transistor deck, comparison (its log follows)"
	@HOYSEL_LOOP_FULL=1 signoff sim signoff/hoysel.toml loop --corner $(CORNER) > $(LOOP_RUN).log 2>&1 & pid=$$!; \
	until [ -f $(LOOP_DIR)/command.log ] || ! kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	tail -n +1 --pid=$$pid -F $(LOOP_DIR)/command.log 2>/dev/null; \
	wait $$pid; status=$$?; cat $(LOOP_RUN).log; echo "signoff sim exited with $$status"
	@if [ -f $(LOOP_DIR)/lock.csv ] && [ -f $(LOOP_DIR)/twin.csv ]; then \
	  $(PYTHON) doc/plots/lock_transient.py $(LOOP_DIR)/lock.csv doc/plots/lock_transient.png $(CORNER) \
	    "Transistor loop, extracted ring" $(LOOP_DIR)/twin.csv; \
	else echo "no trajectories in $(LOOP_DIR), no plot"; fi
	$(PYTHON) -m hoysel.lock_result $(LOOP_RUN) $(CORNER) signoff/hoysel.limits.toml

# TOP CELL FROM RESET TO LOCK AT ONE CORNER
# The top bench's deck run on to LOCKED (HOYSEL_TOP_LOCK=1): the core on transistors with the
# extracted ring, the logic's routed gate netlist in Icarus through d_cosim. Each stage is named
# as the logic enters it, and the run prints the cycles to lock, the searched band and the hold
# phase error. It takes tens of CPU minutes on one core. TOP_CYCLES bounds the run in reference
# cycles, and TOP_MAX_STEP_PS is the simulator's largest step. signoff sim's status is shown, the
# figures are in the command log that follows, and the target fails unless the loop locked.
TOP_CYCLES ?= 350
TOP_MAX_STEP_PS ?= 15
TOP_RUN := build/top
TOP_DIR := $(TOP_RUN)/spec/top/$(CORNER)
TOP_GATES := build/flow/results/sky130hd/pll_ctrl/base/6_final.v

top: venv layout extracted
	@[ -f $(TOP_GATES) ] || $(MAKE) flow
	@rm -rf $(TOP_RUN) && mkdir -p $(TOP_RUN)
	@echo "top cell at $(CORNER) from reset to lock (its log follows)"
	@HOYSEL_TOP_LOCK=1 HOYSEL_TOP_CYCLES=$(TOP_CYCLES) HOYSEL_TOP_MAX_STEP_PS=$(TOP_MAX_STEP_PS) HOYSEL_BENCH_WORKERS=1 signoff sim signoff/hoysel.toml top --corner $(CORNER) --out $(TOP_RUN) > $(TOP_RUN).log 2>&1 & pid=$$!; \
	until [ -f $(TOP_DIR)/command.log ] || ! kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	tail -n +1 --pid=$$pid -F $(TOP_DIR)/command.log 2>/dev/null; \
	wait $$pid; status=$$?; cat $(TOP_RUN).log; echo "signoff sim exited with $$status"; \
	grep -qx "locked = 1" $(TOP_DIR)/command.log || { echo "not locked at $(CORNER)"; exit 1; }; exit $$status

# CROSSINGS OUTSIDE CI
# Each block's shortest bench once at the crossings of the specification's ranges; the table,
# misses included, is committed as doc/crossings.md. A subset of the benches, for example
# CROSSING_BENCHES=supply, is run into build/crossings_supply and written to
# doc/crossings_supply.md, so the full table stays as its own run left it.
CROSSINGS := ss_cold,ff_hot_low_supply,ss_passives_low,ff_passives_high
ALL_CROSSING_BENCHES := pfd pfd_pump buffer preset standby supply vco
CROSSING_BENCHES ?= $(ALL_CROSSING_BENCHES)
CROSSING_JOBS ?= $(SIGNOFF_CORES)
CROSSING_SAMPLES ?= 2
CROSSING_COMMAND ?= make crossings$(if $(filter crossings,$(CROSSING_NAME)),, CROSSING_BENCHES="$(CROSSING_BENCHES)")

empty :=
space := $(empty) $(empty)
ifeq ($(strip $(CROSSING_BENCHES)),$(ALL_CROSSING_BENCHES))
CROSSING_NAME := crossings
else
CROSSING_NAME := crossings_$(subst $(space),_,$(strip $(CROSSING_BENCHES)))
endif
CROSSING_OUT ?= build/$(CROSSING_NAME)

crossings: venv layout extracted
	@$(call pool,$$(( $(CORES) - $(CROSSING_JOBS) )))
	$(PYTHON) doc/crossings_table.py --print-revision > $(CROSSING_OUT).revision
	-HOYSEL_SIMULATOR_POOL=$(abspath $(POOL)) signoff sim crossings/hoysel.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples $(CROSSING_SAMPLES) -j $(CROSSING_JOBS) --out $(CROSSING_OUT) > $(CROSSING_OUT).log 2>&1
	$(PYTHON) doc/crossings_table.py $(CROSSING_OUT).log $(CROSSING_OUT)/spec/table.md doc/$(CROSSING_NAME).md $(if $(filter crossings,$(CROSSING_NAME)),,$(CROSSING_BENCHES)) --corners $(CROSSINGS) --samples $(CROSSING_SAMPLES) --command '$(CROSSING_COMMAND)' \
	  --revision-file $(CROSSING_OUT).revision

# The model bench, which holds the bandwidth and peaking rows, at the cold crossings of the typical
# and slow transistors at both supply ends, where 400 MHz falls in the fastest bands; its table
# is doc/crossings_model.md. Its rows hold nominal figures, so it runs no mismatch samples. About
# 40 CPU minutes a crossing.
COLD_CROSSINGS := ss_cold,ss_cold_high,tt_cold_low,tt_cold_high

crossings-model:
	$(MAKE) --no-print-directory crossings CROSSING_BENCHES=model CROSSINGS=$(COLD_CROSSINGS) CROSSING_SAMPLES=0 \
	  CROSSING_JOBS=$(shell echo $$(( $(CORES) < 4 ? $(CORES) : 4 ))) CROSSING_COMMAND="make crossings-model"

# MODEL PARAMETERS OF THE LOGIC BENCH
# tb/model_tt.json is generated from the model bench's parameter file at tt.
model-fit: venv layout extracted
	-signoff sim signoff/hoysel.toml model --corner tt --out build/model-fit
	$(PYTHON) tb/model_fit.py build/model-fit/spec/model/tt/parameters.json tb/model_tt.json

# DEBUGGING
loop-behavioural: venv layout extracted
	HOYSEL_BEHAVIOURAL=$(or $(BLOCKS),all) signoff sim signoff/hoysel.toml loop --corner $(CORNER)

clean:
	rm -rf build
