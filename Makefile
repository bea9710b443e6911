# towdrive build, benches and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup tables layout latchup devices picture blocks records crossings sequences failsafe sweeps mismatch curves test pytest signoff clean

all: tables layout latchup devices

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID and delay tables of the hv devices
tables: setup
	$(PYTHON) sizing/sweep.py --out build/tables

# save list and per-device voltage check that every whole-circuit bench includes from build/
devices: setup
	$(PYTHON) benches/device_voltage.py --out build

# drawn core: ring, pump and regulator into build/gds
layout: setup
	$(PYTHON) layout/core.py --out build/gds

# LU.b on every part of N+Activ of each drawn block: a substrate tie within 20 um
latchup: layout
	$(PYTHON) layout/latchup.py build/gds/ring.gds build/gds/pump.gds build/gds/regulator.gds

# picture of the drawn core for the documentation (doc/core.png)
picture: layout
	$(PYTHON) layout/picture.py --gds build/gds --out doc/core.png

# each block's own bench at one corner (CORNER=typical, slow_cold or fast_hot); the drawn blocks run
# on their extracted layout in their own configuration
CORNER ?= typical
blocks: layout
	@for block in ring pump regulator; do echo "== $$block"; \
	  signoff sim signoff/$$block.toml $$block --corner $(CORNER) || exit 1; done
	@for block in bias driver level_shifter; do echo "== $$block"; \
	  signoff sim benches/records/records.toml $$block --corner $(CORNER) --samples 0 || exit 1; done

# runs kept outside CI, recorded in doc/records.rst
records: layout devices
	benches/records/run.sh all

crossings: layout devices
	benches/records/run.sh crossings

# VS and VH lost in turn, returned in either order, decayed slowly or sagged (typical)
sequences: layout devices
	benches/records/run.sh sequences

# main job: supply loss with IN low, typical corner
failsafe: layout devices
	signoff sim signoff/towdrive.toml failsafe_low --corner typical --samples 0

# model sweeps of VBAT, load and temperature, from block runs at each corner and temperature
sweeps: layout
	signoff sim benches/records/records.toml model_blocks --corner typical,slow_cold,fast_hot \
	  --at temp=-40,0,27,85 --samples 0 --out build/model/blocks -j 4
	@status=0; $(PYTHON) model/sweep.py build/model/blocks/spec/model_blocks/*/blocks.json \
	  --out build/model/sweep.csv > build/model/sweep.log || status=$$?; cat build/model/sweep.log; exit $$status

# 30 fixed-seed mismatch samples of failsafe_low at typical, outside CI (about an hour at -j 3)
mismatch: layout devices
	signoff sim signoff/towdrive.toml failsafe_low --corner typical --samples 30 --out build/mismatch -j 3
	$(PYTHON) benches/mismatch.py build/mismatch

# datasheet curves into doc/plots: supply loss from a typical failsafe_low run, the rest from the
# model's sweep in build/model/sweep.csv
CURVES_RUN := build/curves_failsafe
$(CURVES_RUN)/spec/failsafe_low/typical/failsafe.txt: | layout devices
	signoff sim signoff/towdrive.toml failsafe_low --corner typical --samples 0 --out $(CURVES_RUN)

curves: setup $(CURVES_RUN)/spec/failsafe_low/typical/failsafe.txt
	$(PYTHON) doc/curves.py --waves $(CURVES_RUN)/spec/failsafe_low/typical/failsafe.txt \
	  --sweep build/model/sweep.csv --out doc/plots

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
# The drawn blocks' configurations are short, so they run beside the main one and fill the cores that
# its long runs leave idle. Each writes its own log, printed whole once all have ended. They are not
# run at a lower priority, because signoff's time-outs count wall time.
BLOCK_CONFIGS := $(filter-out signoff/towdrive.toml %.limits.toml,$(CONFIGS))
signoff: setup
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run signoff/towdrive.toml"; signoff run signoff/towdrive.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$(basename $$config .toml).log; \
	done; exit $$status

test: all pytest signoff

clean:
	rm -rf build
