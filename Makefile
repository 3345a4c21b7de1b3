PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
BENCH ?= track
CORNER ?= tt

.PHONY: demo test unit signoff pending sim review-runs convergence clean

demo:
	$(PYTHON) -m gabdiv.demo $(POINTS)

test: unit signoff pending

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
