# almond-drive: benches at typical, tests and the sign-off run

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := openloop follower step thd offset power noise oppoint tail
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ test check thd-floor layout layout-png pex $(BENCHES)

typ: $(BENCHES)

$(BENCHES): $(VENV)/ready
	signoff sim signoff/almond.toml $@ --corner tt

test: $(VENV)/ready
	python -m pytest -q tests

# Each configuration runs whole. A pending item leaves the verdict OPEN, which
# exits 0, so only a real failure stops the job.
check: test thd-floor layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# The thd bench on an ideal linear amplifier must read below -95 dBc.
thd-floor: $(VENV)/ready
	rm -rf build/thd_floor && mkdir -p build/thd_floor
	cd build/thd_floor && ngspice -D num_threads=1 -b ../../benches/thd_floor.spice > thd_floor.log 2>&1
	python -m almond.measure thd build/thd_floor/thd.data --freq 10e3 | tee build/thd_floor/floor.txt
	awk '$$1 == "thd_dbc" && $$3 < -95 { ok = 1 } END { exit !ok }' build/thd_floor/floor.txt

# The drawn core. The Tcl file draws each distinct device with the kit's generators,
# at the sizes in cells/, and the script places and wires them.
layout: $(VENV)/ready
	python layout/almond_drive.py

layout-png: layout
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/render.py

# Extraction and the core's whole check, then its figures. The figures print
# even when the check fails, and the target then fails with it.
pex: layout
	signoff extract signoff/almond_core.toml
	@status=0; signoff run signoff/almond_core.toml || status=$$?; \
	python layout/pex_report.py && exit $$status

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@
