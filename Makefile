# exor-strip: `make` sets up and builds every cell; `make test` runs everything CI runs.
PYTHON_SYS ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
PYTEST := $(PY) -m pytest
STAMP := $(VENV)/.installed
CELLS := $(basename $(notdir $(wildcard cells/exs_hd__*.toml)))
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv cells views lef blackbox kitxor lib resim calibrate compare compare-dot margins drc lvs sim corners order report figures check test ci-times clean pinaccess block synth

all: cells views lib

venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	$(PY) -c "from exs import tools; m = tools.check_all(); print('missing:', m) if m else None; exit(1 if m else 0)"
	touch $@

# one cell per job, so `make -j` builds in parallel
cells: $(GDS)
build/gds/%.gds: cells/%.toml rules/sky130_hd.toml $(STAMP) $(wildcard exs/*.py)
	$(PY) -m exs.build $*

# library views made from the layouts and models: lef/exs_hd.lef, verilog/exs_hd.blackbox.v
views: lef blackbox
	$(PY) -m exs.views
lef: cells
	$(PY) -m exs.lef --install
blackbox: $(STAMP)
	$(PY) -m exs.views blackbox --install
# no cell of ours equals a kit cell of its width (KLayout XOR)
kitxor: cells
	$(PY) -m exs.kitxor

# Liberty per CI corner from our own ngspice benches (committed in lib/; a test checks it equals a rebuild)
lib: $(STAMP)
	EXS_JOBS=$(JOBS) $(PY) -m exs.liberty --out lib
# every timing group of lib/ re-simulated by an independent bench (exs/resim.py): LIB=<file> RESIM_CELLS="<cell> ..."
LIB ?= lib/exs_hd__tt_025C_1v80.lib
resim: $(STAMP)
	$(PY) -m exs.resim --lib $(LIB) $(RESIM_CELLS)
# the benches on the kit's xor2_1 against its tables: reports/calibration.md
calibrate: $(STAMP)
	$(PY) -m exs.char.calibrate
# our XOR family against hd xor2/xnor2 from both Liberty sets: reports/compare_xor.md
compare: $(STAMP)
	$(PY) -m exs.compare

# the dynamic dot cells beside hd a21o/and2: reports/compare_dot.md
compare-dot: $(STAMP)
	$(PY) -m exs.compare_dot
# keeper, glitch, overlap and charge-sharing margin tests of the dynamic cells (reports/margins.md: make corners)
margins: $(STAMP)
	$(PYTEST) tests/test_margins.py

# each check alone; pytest drives them
drc: $(STAMP)
	$(PYTEST) tests/test_proof.py::test_drc_clean
lvs: $(STAMP)
	$(PYTEST) tests/test_proof.py::test_lvs_match
sim: $(STAMP)
	$(PYTEST) tests/test_proof.py::test_sim_extracted

# ff and the other corners, outside CI
corners: cells
	for c in $(CELLS); do \
	  $(PY) -c "from exs import extract, paths; extract.extract('$$c', 'rc', cdl=paths.CDL / '$$c.cdl')" && \
	  $(PY) -m exs.sim $$c --netlist build/extract/$$c/$${c}_rc.spice --corners all || exit 1; done
	EXS_JOBS=$(JOBS) $(PY) -m exs.liberty --corners extra
	$(PY) -m exs.margin --corners all

# the order search on every cell's hand CDL: reports/density.md (sites drawn, search bounds, hd's)
order: $(STAMP)
	$(PY) -m exs.order --report

# reports/cells.md from the results of the checks (runs them first)
report: $(STAMP)
	$(PYTEST) tests/test_proof.py
	$(PY) -m exs.report exs_hd__pg_1 exs_hd__pg_2
	$(PY) -m exs.drive pg xor2 xnor2 sum
	$(PY) -m exs.order --report
	$(PY) -m exs.figures

# reports/open_figures.md from the measured reports (CI prints it at the end of every run)
figures: $(STAMP)
	$(PY) -m exs.figures

# OpenROAD's pin access on every cell, N and FS, every track phase (exs/block/pinaccess.py)
pinaccess: lef
	$(PY) -m exs.block.pinaccess

# the tests spread over pytest-xdist workers, one per job slot; every tool run of every worker takes a
# slot first (exs/jobs.py), so JOBS cores run JOBS tools at once (default: the CPUs make may use)
JOBS ?= $(or $(EXS_JOBS),$(shell nproc))
check: $(STAMP)
	EXS_JOBS=$(JOBS) $(PYTEST) -n $(JOBS) --dist loadgroup --no-loadscope-reorder --durations=25 tests

test: check

# `make test` in a fresh clone of HEAD (build/ci-times/), timed per stage: the table in README.md
ci-times: $(STAMP)
	$(PY) -m exs.citimes

clean:
	rm -rf build

# the every-cell block through OpenROAD-flow-scripts and sign-off (exs/block/): reports/block.md
block: cells lef
	$(PY) -m exs.block

# ORFS sky130hd synthesis of exs/synth/arith.v with our libraries as the README's snippet adds them: reports/synth.md
synth: $(STAMP)
	$(PY) -m exs.synth
# issue 12: 16-bit Kogge-Stone adders of our three dot forms and the hd-only baselines (exs/block/ks): netlists,
# iverilog check, place and route with the block flow and sign-off, Magic extraction (R and C), the ngspice bench of
# every routed block at tt 27 C, ss 125 C, ff -40 C over the full vector set: reports/ks16.md, reports/ks16_oddeven.png
.PHONY: ks16 blocks
blocks: cells
	$(PY) -m exs.block.ks all --routed --vectors full
ks16: blocks
