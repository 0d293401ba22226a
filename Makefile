PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_1p20V_27C
CORNERS := typ_1p20V_27C slow_1p08V_85C slow_1p08V_m40C fast_1p32V_m40C
PULSE_RUN := build/signoff/pigeon_chirp.sim.pulse/spec/pulse/$(TYPICAL)

include rtl/Makefile.inc

.PHONY: all pulse test install unit signoff pending trim rechoose crossings clean layout layout-png datasheet
all: rtl

# main job: one burst at the typical corner
pulse: install layout
	$(SIGNOFF) sim signoff/pigeon_chirp.toml pulse --corner $(TYPICAL) --samples 0
	$(PYTHON) model/plot_pulse.py $(PULSE_RUN)/pulse.txt build/pulse.png

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the verdict is the last line of each
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: install unit rtl layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# trim search outside CI, one corner at a time: make trim CORNER=slow_1p08V_85C
CORNER ?= $(TYPICAL)
TRIM_RUN = build/signoff/trim.$(CORNER)
trim: layout
	@status=0; $(SIGNOFF) sim signoff/pigeon_chirp.toml trim --corner $(CORNER) --samples 0 --out $(TRIM_RUN) || status=$$?; \
	test -f $(TRIM_RUN)/spec/trim/$(CORNER)/trim_grid.csv || { echo "make trim: the search left no grid, so results/trim keeps its records" >&2; exit 1; }; \
	mkdir -p results/trim; \
	cp $(TRIM_RUN)/spec/trim/$(CORNER)/trim_grid.csv results/trim/$(CORNER).csv; \
	grep -E '^(trim_|peak_|bw10_ghz|vpp_mv|duration_ns|psd_line|drv_|tosc_|stage_delay|high_phase|low_phase|set_margin|clear_margin|osc_start_dip|monotonic_span)\w* = |no point meets' \
	  $(TRIM_RUN)/spec/trim/$(CORNER)/command.log > results/trim/$(CORNER).txt; \
	$(PYTHON) model/trim_table.py || status=1; \
	exit $$status

# choose a corner's row again from its recorded grid after a change of the trim rules, simulating nothing
rechoose:
	@$(PYTHON) model/trim_search.py --grid results/trim/$(CORNER).csv > results/trim/$(CORNER).txt 2>&1 || true
	$(PYTHON) model/trim_table.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: install layout rtl
	@status=0; results/crossings/run.sh || status=1; results/crossings/fixed_rows.sh || status=1; exit $$status

# drawn core, rebuilt on every call since it takes a second
layout:
	$(PYTHON) layout/core.py build/layout/core.gds

layout-png: layout
	$(PYTHON) layout/plot_core.py build/layout/core.gds doc/core_layout.png

# datasheet tables and plots from the last make test: make datasheet RUN_LABEL="CI run of commit abc1234"
RUN_LABEL ?= $(error give RUN_LABEL, the name of the run whose figures the datasheet quotes)
RUN_DIR ?= build/signoff
datasheet: layout-png
	$(PYTHON) model/datasheet_tables.py --run $(RUN_DIR) --label "$(RUN_LABEL)"
	$(PYTHON) model/datasheet_plots.py --run $(RUN_DIR)

clean:
	rm -rf build
