PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt

.PHONY: all venv test unit signoff pending lock loop-behavioural plots clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	sh tools/system_packages.sh
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS
test: venv unit signoff pending

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# MAIN JOB: TRANSISTOR LOOP AT ONE CORNER
lock: venv
	signoff sim signoff/hoysel.toml loop --corner $(CORNER)
	$(PYTHON) doc/plots/lock_transient.py build/signoff/hoysel.sim.loop/spec/loop/$(CORNER)/lock.csv doc/plots/lock_transient.png $(CORNER)

# DEBUGGING
loop-behavioural: venv
	HOYSEL_BEHAVIOURAL=$(or $(BLOCKS),all) signoff sim signoff/hoysel.toml loop --corner $(CORNER)

clean:
	rm -rf build
