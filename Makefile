# towdrive build, benches and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup tables blocks failsafe test pytest signoff clean

all: tables

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID and delay tables of the hv devices
tables: setup
	$(PYTHON) sizing/sweep.py --out build/tables

# each block's own bench at one corner (CORNER=typical, slow_cold or fast_hot)
CORNER ?= typical
blocks: setup
	@for deck in benches/blocks/*.sp; do echo "== $$deck"; $(PYTHON) benches/run_block.py $$deck --corner $(CORNER) || exit 1; done

# main job: supply loss with IN low, typical corner
failsafe: setup
	signoff sim signoff/towdrive.toml failsafe_low --corner typical

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: setup
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

test: all pytest signoff

clean:
	rm -rf build
