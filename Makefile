PYTHON ?= python3
# the kit's PCells load in the Python that has the klayout module
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := gd_switches gd_trim gd_sh gd_buf gd_bias
CORNERS := tt ss_cold ff_hot
BENCH ?= track
CORNER ?= tt
CROSSINGS := build/signoff/crossings
CROSSING_BENCHES := power closing sh_step buf_ac settle trim_dnl

# a failing run must not hide behind the tee of its log
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: demo test layout layout-png unit signoff pending sim review-runs convergence mismatch crossings records plots trim-sweep modes drift trim-mismatch-ff ratio clean

# the track bench at tt on the schematics, through signoff's own corner header
demo:
	rm -rf build/demo
	signoff sim signoff/gabdiv.toml track --corner tt --schematic --samples 0 -j 4 --out build/demo
	$(PYTHON) -m gabdiv.demo build/demo/spec/track/tt

test: layout unit signoff pending

layout:
	@for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# plots of the drawn cells for the datasheet
layout-png: layout
	$(KLAYOUT_PYTHON) layout/render.py gd_switches doc/layout_gd_switches.png
	$(KLAYOUT_PYTHON) layout/render.py gd_trim doc/layout_gd_trim.png
	$(KLAYOUT_PYTHON) layout/render.py gd_sh doc/layout_gd_sh.png
	$(KLAYOUT_PYTHON) layout/render.py gd_buf doc/layout_gd_buf.png
	$(KLAYOUT_PYTHON) layout/render.py gd_bias doc/layout_gd_bias.png
	$(KLAYOUT_PYTHON) layout/render.py gd_trim doc/layout_gd_trim_bits.png --bits
	$(KLAYOUT_PYTHON) layout/render.py gd_trim doc/layout_gd_trim_slices.png --window -160 -77 -55 -31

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

sim: layout
	signoff sim signoff/gabdiv.toml $(BENCH) --corner $(CORNER)

# design-review runs, outside CI, at every corner
review-runs: layout
	@for corner in $(CORNERS); do \
	  for bench in closing sh_step; do \
	    signoff sim signoff/gabdiv.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# the precision benches at tt, at their reltol and ten times tighter
convergence: layout
	$(PYTHON) -m gabdiv.convergence

# thirty fixed-seed mismatch samples of the track and trim benches at tt
mismatch: layout
	rm -rf build/signoff/mismatch_track build/signoff/mismatch_trim
	@mkdir -p build/signoff
	signoff sim signoff/gabdiv.toml track --corner tt --samples 30 -j 3 \
	  --out build/signoff/mismatch_track | tee build/signoff/mismatch_track.log
	signoff sim signoff/gabdiv.toml trim --corner tt --samples 30 -j 3 \
	  --out build/signoff/mismatch_trim | tee build/signoff/mismatch_trim.log
	$(PYTHON) -m gabdiv.mismatch build/signoff/mismatch_track build/signoff/mismatch_trim

# each block's shortest bench at the three corners and at the crossings of the ranges
crossings: layout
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

# the model over the sensor grid, the imbalance range and C_ref, from model runs at the three corners
records: layout
	rm -rf build/records doc/records.md
	signoff sim signoff/gabdiv.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/records/model
	$(PYTHON) -m gabdiv.records build/records/model

# every trim code at two imbalances at ss_cold and ff_hot; a failed point stays in the record
trim-sweep: layout
	rm -rf build/signoff/trim_sweep
	@mkdir -p build/signoff
	-GABDIV_JOBS=4 signoff sim signoff/gabdiv.toml trim_sweep --corner ss_cold,ff_hot -j 2 \
	  --out build/signoff/trim_sweep | tee build/signoff/trim_sweep.log
	$(PYTHON) -m gabdiv.trim_sweep --summary build/signoff/trim_sweep

# the mode changes, the energy of a measurement, the acquisition and the supply rejection
modes: layout
	rm -rf build/signoff/modes
	@mkdir -p build/signoff
	signoff sim signoff/gabdiv.toml modes acquisition --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/signoff/modes | tee build/signoff/modes.log
	$(PYTHON) -m gabdiv.modes --summary build/signoff/modes tt,ss_cold,ff_hot

# trimmed zero over temperature on the five fixed-seed mismatch samples at tt
drift: layout
	rm -rf build/signoff/drift
	@mkdir -p build/signoff
	signoff sim signoff/records/drift.toml drift --corner tt --samples 5 -j 3 \
	  --out build/signoff/drift | tee build/signoff/drift.log
	$(PYTHON) -m gabdiv.drift --summary build/signoff/drift

# the zero trim at ff_hot on the five fixed-seed mismatch samples
trim-mismatch-ff: layout
	rm -rf build/signoff/trim_ff
	@mkdir -p build/signoff
	signoff sim signoff/gabdiv.toml trim --corner ff_hot --samples 5 -j 3 \
	  --out build/signoff/trim_ff | tee build/signoff/trim_ff.log
	$(PYTHON) -m gabdiv.trim --summary build/signoff/trim_ff doc/trim_ff_hot.md

# q of the SoC's ratiometric computation from the track runs of signoff run and from the model records
ratio:
	$(PYTHON) -m gabdiv.ratio build/signoff/gabdiv/spec/track/tt build/signoff/gabdiv/spec/track/ss_cold \
	  build/signoff/gabdiv/spec/track/ff_hot --out doc/ratio_track.md
	$(PYTHON) -m gabdiv.ratio --model build/records/model --out doc/ratio_model.md

# datasheet plots from the records, the track runs that signoff run leaves and the drawn cells
plots: layout-png
	$(PYTHON) -m gabdiv.plots

clean:
	rm -rf build
