PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
BENCH ?= track
CORNER ?= tt
CROSSINGS := build/signoff/crossings
CROSSING_BENCHES := power closing sh_step buf_ac settle trim_dnl

.PHONY: demo test unit signoff pending sim review-runs convergence mismatch crossings clean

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

# thirty fixed-seed mismatch samples of the track and trim benches at tt
mismatch:
	rm -rf build/signoff/mismatch_track build/signoff/mismatch_trim
	@mkdir -p build/signoff
	signoff sim signoff/gabdiv.toml track --corner tt --samples 30 -j 3 \
	  --out build/signoff/mismatch_track | tee build/signoff/mismatch_track.log
	signoff sim signoff/gabdiv.toml trim --corner tt --samples 30 -j 3 \
	  --out build/signoff/mismatch_trim | tee build/signoff/mismatch_trim.log
	$(PYTHON) -m gabdiv.mismatch build/signoff/mismatch_track build/signoff/mismatch_trim

# each block's shortest bench at the three corners and at the crossings of the ranges
crossings:
	rm -rf $(CROSSINGS)
	@mkdir -p $(CROSSINGS)
	signoff sim signoff/gabdiv.toml $(CROSSING_BENCHES) --corner tt,ss_cold,ff_hot -j 3 \
	  --out $(CROSSINGS)/corners | tee $(CROSSINGS)/corners.log
	signoff sim signoff/gabdiv.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=3.3 -j 3 \
	  --out $(CROSSINGS)/ff_3v3_hot | tee $(CROSSINGS)/ff_3v3_hot.log
	signoff sim signoff/gabdiv.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=3.6 -j 3 \
	  --out $(CROSSINGS)/ss_3v6_cold | tee $(CROSSINGS)/ss_3v6_cold.log
	signoff sim signoff/crossings/gabdiv.toml $(CROSSING_BENCHES) --corner ss_bcs_cold -j 3 \
	  --out $(CROSSINGS)/ss_bcs_cold | tee $(CROSSINGS)/ss_bcs_cold.log
	signoff sim signoff/crossings/gabdiv.toml $(CROSSING_BENCHES) --corner ff_wcs_hot -j 3 \
	  --out $(CROSSINGS)/ff_wcs_hot | tee $(CROSSINGS)/ff_wcs_hot.log
	signoff sim signoff/gabdiv.toml $(CROSSING_BENCHES) --corner ss_cold --at temp=70 -j 3 \
	  --out $(CROSSINGS)/ss_hot | tee $(CROSSINGS)/ss_hot.log
	$(PYTHON) -m gabdiv.crossings $(foreach run,corners ff_3v3_hot ss_3v6_cold ss_bcs_cold ff_wcs_hot ss_hot,$(CROSSINGS)/$(run).log)

clean:
	rm -rf build
