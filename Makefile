# nectunefilter make targets; run from the project root
CONFIG := signoff/nectunefilter.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
# simulations that signoff runs at once; pass JOBS=2 on a shared machine
JOBS ?= $(shell nproc)

# Every Python step runs in the venv, and the benches' post scripts (python3 in the
# configuration) find it first on PATH too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all ctrl generated devtables response sim layout klayout-module layout-png test pytest signoff pending \
        input-cm testpath-slow crossings results datasheet psrr-offsets logic flow clean

all: ctrl response

# Python packages, built once from requirements.txt
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

# nf_ctrl: Yosys onto sg13g2 cells with a buffer sized to each output's load, then the SPICE
# subcircuit the benches simulate
ctrl: $(VENV)/installed
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/gen_ctrl_spice.py

# nf_ctrl's Icarus benches on the RTL and the gate netlist, into build/logic
logic: ctrl
	$(PYTHON) benches/logic.py

# nf_ctrl through the stock OpenROAD flow and OpenSTA, into build/flow
flow:
	scripts/flow_ctrl.sh

# device tables against L at every corner
devtables: $(VENV)/installed
	$(PYTHON) scripts/device_tables.py

# the filter's response at typical for the six end settings
response: layout
	signoff sim $(CONFIG) ac --corner tt --at temp=27 -j $(JOBS)
	$(PYTHON) scripts/plot_response.py build/signoff/nectunefilter.sim.ac/spec/ac/tt_temp_27.0 doc/response_tt.png

# one bench at one corner while designing, for example make sim BENCH=codestep CORNER=slow
BENCH ?= ac
CORNER ?= tt
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# nf_gm, its load cells and nf_cap, drawn on the kit's PCells into build/gds
# PYTHON_EXE is the interpreter that has KLayout's module, for the PCells and the pictures,
# with the same default as .ci/run
PYTHON_EXE ?= /opt/eda/bin/python
export PYTHON_EXE

layout: klayout-module $(VENV)/installed
	$(PYTHON) scripts/layout_core.py

klayout-module:
	@"$(PYTHON_EXE)" -c 'import klayout.db' 2>/dev/null || { \
	  echo "make: PYTHON_EXE ($(PYTHON_EXE)) cannot import klayout; set PYTHON_EXE to the Python that has KLayout's module" >&2; \
	  exit 1; }

# pictures of the drawn cells for the documents
layout-png: layout
	for cell in nf_gm nf_cml nf_cmload nf_gdq1 nf_gdq2 nf_cap; do \
	  $(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# the test command of CI
test: ctrl generated pytest signoff pending

# the committed nf_ctrl.sp must be what the generator writes from the RTL
generated:
	git diff --exit-code -- cells/nf_ctrl.sp

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(VENV)/installed layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*.part.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Recorded runs, outside CI. Each writes its page in doc/ from signoff's own output,
# and a failed run is written down there as well, so these targets fail after the page.

# ac bench with the input common mode moved 50 mV either way, at every corner
input-cm: layout
	$(PYTHON) scripts/recorded_runs.py input-cm --jobs $(JOBS)

# testpath bench at the slow corner, against the typical-corner rows
testpath-slow: layout
	$(PYTHON) scripts/recorded_runs.py testpath-slow --jobs $(JOBS)

# each block's shortest bench where the specification's ranges cross
crossings: layout
	$(PYTHON) scripts/recorded_runs.py crossings --jobs $(JOBS)

# share of the slow-corner psrr ripple from each device's Vt offset, in MODE (high, middle or low)
MODE ?= high

psrr-offsets: layout
	signoff sim $(CONFIG) psrr --corner slow --samples 0 -j 1
	$(PYTHON) scripts/psrr_offsets.py build/signoff/nectunefilter.sim.psrr/spec/psrr/slow \
	  --spiceinit build/signoff/nectunefilter.sim.psrr/spice/.spiceinit --jobs $(JOBS) --mode $(MODE)

# the README's results table from the last `signoff run` of the configuration
results: $(VENV)/installed
	$(PYTHON) scripts/results_table.py build/signoff/nectunefilter/spec/values.csv

# the datasheet's plots and tables from the same run
datasheet: $(VENV)/installed
	$(PYTHON) scripts/datasheet.py build/signoff/nectunefilter

clean:
	rm -rf build
