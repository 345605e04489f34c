# almond-drive: benches at typical, tests and the sign-off run

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CL ?= 5p
GBW ?= 12e6

BENCHES := openloop follower step thd offset power noise
SCHEMATIC_BENCHES := oppoint tail thd_peaks
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ test check thd-floor gmid size $(BENCHES) $(SCHEMATIC_BENCHES)

typ: $(BENCHES) $(SCHEMATIC_BENCHES)

$(BENCHES): $(VENV)/ready
	signoff sim signoff/almond.toml $@ --corner tt

$(SCHEMATIC_BENCHES): $(VENV)/ready
	signoff sim signoff/almond_schematic.toml $@ --corner tt

test: $(VENV)/ready
	python -m pytest -q tests

# Each configuration runs whole. A pending item leaves the verdict OPEN, which
# exits 0, so only a real failure stops the job.
check: test thd-floor
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# The thd bench on an ideal linear amplifier must read below -95 dBc.
thd-floor: $(VENV)/ready
	rm -rf build/thd_floor && mkdir -p build/thd_floor
	cd build/thd_floor && ngspice -D num_threads=1 -b ../../benches/thd_floor.spice > thd_floor.log 2>&1
	python -m almond.measure thd build/thd_floor/thd.data --freq 10e3 | tee build/thd_floor/floor.txt
	awk '$$1 == "thd_dbc" && $$3 < -95 { ok = 1 } END { exit !ok }' build/thd_floor/floor.txt

# gm/ID, gm/gds and fT tables of the four MOS types at every corner, in build/gmid
gmid: $(VENV)/ready
	python -m almond.gmid

# the cells' sizes against the budgets of the plan, from the gmid tables
size: $(VENV)/ready
	python -m almond.size --cl $(CL) --gbw $(GBW)

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@
