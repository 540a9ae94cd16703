# nectunefilter make targets; run from the project root
PYTHON ?= python3
CONFIG := signoff/nectunefilter.toml

.PHONY: all ctrl generated devtables response layout layout-png test pytest signoff pending clean

all: ctrl response

# nf_ctrl: Yosys onto sg13g2 cells, then the SPICE subcircuit the benches simulate
ctrl:
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/gen_ctrl_spice.py

# device tables against L at every corner
devtables:
	$(PYTHON) scripts/device_tables.py

# the filter's response at typical for the four end settings
response:
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) scripts/plot_response.py build/signoff/nectunefilter.sim.ac/spec/ac/tt doc/response_tt.png

# nf_gm and nf_cap, drawn on the kit's PCells into build/gds
# PYTHON_EXE is the interpreter that has KLayout's module, for the PCells and the pictures
PYTHON_EXE ?= python3

layout:
	$(PYTHON) scripts/layout_core.py

# pictures of the drawn cells for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/nf_gm.gds doc/layout_nf_gm.png
	$(PYTHON_EXE) scripts/layout_png.py build/gds/nf_cap.gds doc/layout_nf_cap.png

# the test command of CI
test: ctrl generated pytest signoff pending

# the committed nf_ctrl.sp must be what the generator writes from the RTL
generated:
	git diff --exit-code -- cells/nf_ctrl.sp

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
