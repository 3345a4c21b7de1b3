PYTHON ?= python3
# the kit's PCells load in the Python that has the klayout module
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
BENCH ?= track
CORNER ?= tt

.PHONY: demo test layout layout-png unit signoff pending sim review-runs convergence clean

demo:
	$(PYTHON) -m gabdiv.demo $(POINTS)

test: layout unit signoff pending

layout:
	$(KLAYOUT_PYTHON) layout/core.py

# plots of the drawn cells for the datasheet
layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py gd_switches doc/layout_gd_switches.png
	$(KLAYOUT_PYTHON) layout/render.py gd_trim doc/layout_gd_trim.png

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

sim:
	signoff sim signoff/gabdiv.toml $(BENCH) --corner $(CORNER)

# design-review runs, outside CI, at every corner
review-runs:
	@for corner in $(CORNERS); do \
	  for bench in closing sh_step; do \
	    signoff sim signoff/gabdiv.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# the precision benches at tt, at their reltol and ten times tighter
convergence:
	$(PYTHON) -m gabdiv.convergence

clean:
	rm -rf build
