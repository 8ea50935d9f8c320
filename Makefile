# sentrim: run from the repository root. The tool always runs from this checkout,
# PYTHONPATH=src $(PYTHON) -m sentrim, so a copy with a planted fault runs its own files.

VENV = .venv
PYTHON = $(VENV)/bin/python
STAMP = $(VENV)/.stamp
SENTRIM = PYTHONPATH=src $(PYTHON) -m sentrim

.DEFAULT_GOAL := all
.NOTPARALLEL:
.PHONY: all venv tables size design test signoff clean lock-copy trim-speed layout-checks mc-full datasheet layout-png layout-areas refine-compare

all: venv size design signoff

venv: $(STAMP)

$(STAMP): pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# The layout from the netlist and the plan. No check lives here: a planted fault's build must succeed.
design: | $(STAMP)
	mkdir -p build/layout build/views
	$(SENTRIM) layout netlist/bias_core.spice layout/bias_core_plan.toml build/layout
	PYTHONPATH=src $(PYTHON) -m sentrim.symbol netlist/bias_core.spice build/views/bias_core.sym

# The layout's own checks (guard ring, centroids, dummies) on what `design` writes, outside it.
layout-checks: design
	PYTHONPATH=src $(PYTHON) -m sentrim.layout.checks build/layout/bias_core.gds \
		layout/bias_core_plan.toml netlist/bias_core.spice

# doc/bias_core_layout.png, the picture of the layout in the design notes, from what `design` writes
layout-png: design
	$(PYTHON) scripts/layout_png.py build/layout/bias_core.gds doc/bias_core_layout.png

# Gate, resistor body, footprint and block areas of what `design` writes, for the design notes
layout-areas: design
	PYTHONPATH=src $(PYTHON) scripts/layout_areas.py build/layout/bias_core.gds \
		layout/bias_core_plan.toml netlist/bias_core.spice

# Device tables of every device, corner and temperature (81 ngspice runs) in build/tables.
tables: | $(STAMP)
	$(SENTRIM) tables

# The netlist by equations and their refinement against ngspice, rebuilt into build/size; signoff's
# [[rebuilt]] holds the committed one equal to it. `sentrim size specs/bias_1u.toml` alone rewrites
# netlist/bias_core.spice and the report.
size: | $(STAMP)
	mkdir -p build/size
	$(SENTRIM) size specs/bias_1u.toml --netlist build/size/bias_core.spice --report build/size/model_vs_sim.md

test: venv
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

# Wall time of one die's 33 trim points in one ngspice process, with alterparam and reset, and a
# process a point, run one after another. A benchmark, not a test. The seconds and ratios go into
# build/trim_speed.json.
# Both optimisers of the refinement on the design spec's count and seed, from the equations' design,
# for the design notes; not part of CI. Each best figure goes into build/refine_compare/summary.json.
refine-compare: | $(STAMP)
	PYTHONPATH=src $(PYTHON) scripts/refine_compare.py specs/bias_1u.toml --out build/refine_compare

trim-speed: | $(STAMP)
	PYTHONPATH=src $(PYTHON) scripts/trim_speed.py

# doc/datasheet.md from the last signoff run's values; RUN names that run in the design notes
datasheet: | $(STAMP)
	PYTHONPATH=src $(PYTHON) -m sentrim.datasheet --run "$(RUN)"

# 500 samples, outside CI
mc-full: | $(STAMP)
	$(SENTRIM) mc --runs 500 --seed 11 --out build/mc_full.json

# signoff/pending is printed after the verdict, and the verdict's exit status is kept: a missing
# list is reported by cat and changes nothing.
signoff:
	signoff run signoff/bias_core.toml; status=$$?; \
	echo; echo "== signoff/pending =="; cat signoff/pending || true; \
	exit $$status

clean:
	rm -rf build

# Copies the locked files from ../shared/lock. A set-up step outside CI; CI never calls it.
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .
