# almond-drive: benches at typical, tests and the sign-off run

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CL ?= 5p
GBW ?= 12e6

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 4

.PHONY: typ test check thd-floor gmid size corners mc thd-sweep datasheet layout layout-digest layout-png pex model

# the [[bench]] names of a configuration, in its order
benches = $(shell $(PYTHON) -c 'import sys, tomllib; print(*(b["name"] for b in tomllib.load(open(sys.argv[1], "rb"))["bench"]))' $(1))

# Every bench of the two configurations that judge the core, at tt. The model bench
# needs the compiled model, the PGA benches almond_gain's layout.
typ: $(VENV)/ready layout build/model/almond_drive.osdi
	signoff sim -j $(JOBS) --out build/typ/almond signoff/almond.toml $(call benches,signoff/almond.toml) --corner tt
	signoff sim -j $(JOBS) --out build/typ/almond_schematic signoff/almond_schematic.toml \
		$(call benches,signoff/almond_schematic.toml) --corner tt

test: $(VENV)/ready
	python -m pytest -q tests

# Each configuration runs whole. A pending item leaves the verdict OPEN, which
# exits 0, so only a real failure stops the job.
check: test thd-floor layout build/model/almond_drive.osdi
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

# The report is written whatever the verdicts, so that misses are recorded too;
# the target then fails if any run failed.
corners: $(VENV)/ready layout
	@status=0; \
	signoff run -j $(JOBS) --out build/corners/almond signoff/almond.toml || status=1; \
	signoff run -j $(JOBS) --out build/corners/rows_schematic sweeps/schematic.toml || status=1; \
	signoff run -j $(JOBS) --out build/corners/schematic signoff/almond_schematic.toml || status=1; \
	signoff run -j $(JOBS) --out build/corners/crossings sweeps/crossings.toml || status=1; \
	signoff run -j $(JOBS) --out build/corners/gain signoff/almond_gain.toml || status=1; \
	python -m almond.corners_report --out doc/corners.rst \
		--run signoff/almond.toml build/corners/almond \
		--run sweeps/schematic.toml build/corners/rows_schematic \
		--run signoff/almond_schematic.toml build/corners/schematic \
		--run sweeps/crossings.toml build/corners/crossings \
		--run signoff/almond_gain.toml build/corners/gain || exit 1; \
	echo "wrote doc/corners.rst"; exit $$status

MC_OFFSET_SAMPLES := 200
MC_CORNER_SAMPLES := 30
MC_PGA_SAMPLES := 200

# make size exits 1 on any missed budget line, so its status is not taken here; the
# report fails if the offset prediction is not in its output.
mc: $(VENV)/ready layout
	@test -d build/gmid || $(MAKE) gmid
	@mkdir -p build/mc; python -m almond.size --corners tt > build/mc/size_tt.txt 2>&1 || true
	@status=0; \
	signoff sim -j $(JOBS) --out build/mc/offset signoff/almond.toml offset \
		--corner tt --samples $(MC_OFFSET_SAMPLES) || status=1; \
	signoff sim -j $(JOBS) --out build/mc/follower signoff/almond.toml follower \
		--corner ss_cold,ff_hot --samples $(MC_CORNER_SAMPLES) || status=1; \
	signoff sim -j $(JOBS) --out build/mc/oppoint signoff/almond_schematic.toml oppoint \
		--corner ss_cold,ff_hot --samples $(MC_CORNER_SAMPLES) || status=1; \
	signoff sim -j $(JOBS) --out build/mc/pga_sigma signoff/almond.toml pga_sigma \
		--corner tt --samples $(MC_PGA_SAMPLES) || status=1; \
	python -m almond.mc_report --out doc/mc.rst --hist doc/plots/offset_hist.png \
		--bench-config oppoint signoff/almond_schematic.toml --size-report build/mc/size_tt.txt \
		--run build/mc/offset offset tt $(MC_OFFSET_SAMPLES) \
		--run build/mc/follower follower ss_cold $(MC_CORNER_SAMPLES) \
		--run build/mc/follower follower ff_hot $(MC_CORNER_SAMPLES) \
		--run build/mc/oppoint oppoint ss_cold $(MC_CORNER_SAMPLES) \
		--run build/mc/oppoint oppoint ff_hot $(MC_CORNER_SAMPLES) \
		--run build/mc/pga_sigma pga_sigma tt $(MC_PGA_SAMPLES) || exit 1; \
	echo "wrote doc/mc.rst and doc/plots/offset_hist.png"; exit $$status

# THD of the behavioural model over amplitude and frequency at 1.62 V, at tt and the
# worst corner of the thd row. signoff sim exits 1 on any missed row, so its status is
# not taken. The record is written whatever fails, and the target then fails if a run
# or a point gave no figure.
thd-sweep: $(VENV)/ready layout build/model/almond_drive.osdi
	@rm -rf build/thd_sweep
	@signoff sim -j 2 --out build/thd_sweep/thd signoff/almond.toml thd || true; \
	corners=$$(python -m almond.thd_sweep corners build/thd_sweep/thd/spec/values.csv) || corners=tt; \
	signoff sim -j 2 --out build/thd_sweep/model signoff/almond.toml model \
		--corner $$corners --at vdd=1.62 || true; \
	python -m almond.thd_sweep run --thd build/thd_sweep/thd --model build/thd_sweep/model \
		--csv doc/thd_sweep.csv --png doc/plots/thd_sweep.png

# doc/datasheet.md and its plots, doc/datasheet.md.j2 filled from the last signoff runs
# of the four configurations in signoff/, the wake bench's records at every corner of
# make corners, the THD map of make thd-sweep, make mc's histogram and the layout
# picture. A missing run or figure fails the target and writes nothing.
datasheet: $(VENV)/ready
	python -m almond.datasheet

# The drawn cells: the core and the PGA's gain block. The Tcl file draws each
# distinct device with the kit's generators, at the sizes in cells/, and each
# script places and wires them. They also write build/gds/CELL.digest, which
# signoff's rebuilt checks compare with the committed layout/CELL.digest; make
# layout-digest renews those after a change to a drawing.
layout: $(VENV)/ready
	python layout/almond_drive.py
	python layout/almond_gain.py

layout-digest: layout
	cp build/gds/almond_drive.digest layout/almond_drive.digest
	cp build/gds/almond_gain.digest layout/almond_gain.digest

# KLayout's Python module comes with the kit's Python, which PYTHON_EXE names.
layout-png: layout
	@test -n "$$PYTHON_EXE" || { echo "make layout-png: PYTHON_EXE is not set; it names the Python that has KLayout's module" >&2; exit 1; }
	"$$PYTHON_EXE" layout/render.py
	"$$PYTHON_EXE" layout/render.py build/gds/almond_gain.gds doc/plots/layout_gain.png --size 1200 280

# Extraction and the core's whole check, then its figures. The figures print
# even when the check fails, and the target then fails with it.
pex: layout
	signoff extract signoff/almond_core.toml
	@status=0; signoff run signoff/almond_core.toml || status=$$?; \
	python layout/pex_report.py && exit $$status

# The behavioural model, compiled, then fitted and compared at tt by the model bench
model: $(VENV)/ready layout build/model/almond_drive.osdi
	signoff sim signoff/almond.toml model --corner tt

build/model/almond_drive.osdi: model/almond_drive.va
	@mkdir -p build/model
	openvaf $< -o $@

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@
