# ------------------------------------------------------------------------------
# Makefile : netlists, typical benches and tests of Cayo-Lowpass
# ------------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/lowpass.toml
JOBS       ?= $(shell nproc)

LEAVES     := psti_core subtractor bias_cgm in_stage coef1 coef2 coef3 coef4
CELLS      := bias_cgm in_stage int_bal coef1 coef2 coef3 coef4
BENCHES    := ac step tran im3 offset noise startup classa restart cmstep core model
FC         := 18.44e3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM_OUT := $(LEAVES:%=build/xschem/%.spice)
NETLISTS   := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout benches table coefficients plots schematic-figures headroom crossings restart-offtimes dynamic-range offset-breakdown model-offset test pytest signoff pending clean
.SECONDARY:

all: benches table

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line; it is restored here so
# that the hand-written levels above can instance the cell.
build/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/netlist/%.spice: build/xschem/%.spice
	@mkdir -p build/netlist
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $< > $@

build/netlist/int_bal.spice: design/int_bal.spice build/netlist/psti_core.spice build/netlist/subtractor.spice
	@mkdir -p build/netlist
	cat $^ > $@

# ------------------------------------------------------------------------------
# Layout of int_bal
# ------------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/int_bal.gds

build/layout/int_bal.gds: layout/int_bal.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int_bal.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS (build/layout/magic.log)"; exit 1; }

# ------------------------------------------------------------------------------
# Typical benches and results table
# ------------------------------------------------------------------------------
# signoff sim exits 1 when a row misses, so its status does not stop the
# main job; a bench that printed nothing shows as "not measured" in the table.
benches: netlists layout
	-signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) | tee build/sim_typical.log

table:
	$(PYTHON) -m cayo.results build/signoff

# The core bench fits w0 and w1 at typical; the table compares the built
# mirror ratios with the ratios computed from that fit for FC, the typical
# cutoff that centres the window over the corners.
coefficients: netlists layout
	signoff sim $(CONFIG) core --corner tt | tee build/sim_core.log
	$(PYTHON) -m cayo.coefficients --fc $(FC) --table doc/coefficients.rst \
	  $$(sed -n 's/.*w0_krad=\([-0-9.e]*\), w1_ratio=\([-0-9.e]*\).*/--w0 \1e3 --w1-ratio \2/p' build/sim_core.log)

# Typical curves for the documents (matplotlib). Each bench runs once at the
# locked corners into its own folder under build/plots, and cayo.plots draws
# from the records. A missed row makes signoff sim exit 1, which must not
# stop the drawing.
PLOT_RUNS  := build/plots
CORNERS    := tt,ss_cold,ff_hot

plots: netlists layout
	-signoff sim $(CONFIG) ac --corner $(CORNERS) -j 2 --out $(PLOT_RUNS)/ac
	-signoff sim $(CONFIG) step --corner $(CORNERS) -j 2 --out $(PLOT_RUNS)/step
	-signoff sim $(CONFIG) im3 --corner $(CORNERS) -j 2 --out $(PLOT_RUNS)/im3
	-signoff sim $(CONFIG) noise --corner $(CORNERS) -j 2 --out $(PLOT_RUNS)/noise
	$(PYTHON) -m cayo.plots --fc $(FC) --runs $(PLOT_RUNS)

# ------------------------------------------------------------------------------
# Schematic figures for the datasheet
# ------------------------------------------------------------------------------
# xschem exports SVG without a display, and KLayout's Qt draws it to PNG
# because no SVG converter is installed with the tools.
FIGURES    := psti_core subtractor

schematic-figures: $(FIGURES:%=doc/plots/%_sch.png)

doc/plots/%_sch.png: design/%.sch design/render.py
	@mkdir -p "$(HOME)/.xschem"
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r design/render.py \
	  -rd rcfile=$(XSCHEMRC) -rd sch=$< -rd png=$@

# ------------------------------------------------------------------------------
# Longer runs outside CI (results in doc/headroom.rst and doc/crossings.rst)
# ------------------------------------------------------------------------------
# Headroom reads device parameters, so it runs on the schematic. Each
# crossing is a locked corner's process and passives at another temperature
# or supply; signoff sim exits 1 on a missed row, which is recorded, not fatal.
CROSSINGS  := "ss_cold --at temp=125" "ff_hot --at temp=-40" "ff_hot --at vdd=1.6" "ss_cold --at vdd=1.98"

headroom: netlists layout
	-signoff sim $(CONFIG) headroom --schematic --corner tt,ss_cold,ff_hot -j $(JOBS) \
	  --out build/signoff/headroom_corners | tee build/headroom_corners.log
	-for crossing in $(CROSSINGS); do \
	  signoff sim $(CONFIG) headroom --schematic --corner $$crossing -j $(JOBS) \
	    --out build/signoff/headroom_$$(echo $$crossing | tr -c 'a-z0-9' '_'); \
	done | tee build/headroom_crossings.log

crossings: netlists layout
	-for crossing in $(CROSSINGS); do \
	  signoff sim $(CONFIG) ac startup classa cmstep core coef --corner $$crossing -j $(JOBS) \
	    --out build/signoff/crossing_$$(echo $$crossing | tr -c 'a-z0-9' '_'); \
	done | tee build/crossings.log

# Supply interruptions shorter and longer than the 40 us of row restart, at
# the slow, cold corner where the buses keep their charge longest.
OFFTIMES   := 10u,200u

restart-offtimes: netlists layout
	-signoff sim $(CONFIG) restart --corner ss_cold --at toff=$(OFFTIMES) -j 2 \
	  --out build/signoff/restart_offtimes | tee build/restart_offtimes.log

# ------------------------------------------------------------------------------
# Offset by device group (doc/attempts/offset.rst)
# ------------------------------------------------------------------------------
# The offset bench's 30 samples at tt, then each group of devices alone with
# the same seeds. signoff sim exits 1 on the missed offset row; cayo.breakdown
# refuses a run with a sample missing or different from signoff's figure.
BREAKDOWN  := build/breakdown

offset-breakdown: netlists layout
	rm -rf $(BREAKDOWN)
	-signoff sim $(CONFIG) offset --corner tt --samples 30 -j $(JOBS) --out $(BREAKDOWN)/signoff \
	  | tee $(BREAKDOWN).log
	$(PYTHON) -m cayo.breakdown $(BREAKDOWN)/signoff --work $(BREAKDOWN)/groups -j $(JOBS) \
	  --table $(BREAKDOWN)/groups.rst

# ------------------------------------------------------------------------------
# The model's offset from mismatch samples of the stage benches
# ------------------------------------------------------------------------------
# The model bench of CI fits without them. Here its run at tt is repeated
# with --offset on the header and netlist that signoff composed for it.
MODEL_OFFSET := build/model_offset
MODEL_TT     := $(MODEL_OFFSET)/signoff/spec/model/tt

model-offset: netlists layout
	rm -rf $(MODEL_OFFSET)
	-signoff sim $(CONFIG) model --corner tt --out $(MODEL_OFFSET)/signoff | tee $(MODEL_OFFSET).log
	mkdir -p $(MODEL_OFFSET)/fit
	SIGNOFF_DIR=$(abspath $(MODEL_OFFSET)/fit) SIGNOFF_HEADER=$(abspath $(MODEL_TT)/header.spice) \
	  SIGNOFF_NETLIST=$(abspath $(MODEL_TT)/cells.spice) SIGNOFF_CORNER=tt \
	  $(PYTHON) -m cayo.fit --offset | tee $(MODEL_OFFSET)/fit.log

# ------------------------------------------------------------------------------
# Dynamic range of the model over the corners (doc/dynamic_range.rst)
# ------------------------------------------------------------------------------
# The model bench writes one fitted parameter file per corner. Those of an
# earlier run are removed first, so a corner that fails now is never swept
# from stale figures. The sweep needs matplotlib (requirements-plots.txt).
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_OUT     := build/signoff/model_corners
MODEL_FULL    := $(MODEL_OUT)/full
MODEL_PARAMS  := $(MODEL_CORNERS:%=$(MODEL_FULL)/%/model_params.toml)
MODEL_JOBS    ?= 3
MODEL_SIM     := signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS) --out $(MODEL_OUT)

# Transistor-level points beside the model at tt are the im3 bench with its
# tone peak (.param tone, 1 uA for row im3) set by --at. Row im3 misses at
# 2 uA and signoff sim exits 1, which must not stop the sweep. The sweep
# refuses a values.csv that lacks any of the tones instead.
POINT_TONES   := 0.25u,1u,2u
POINT_OUT     := build/signoff/im3_tones
POINT_VALUES  := $(POINT_OUT)/spec/values.csv
POINT_SIM     := signoff sim $(CONFIG) im3 --corner tt --at tone=$(POINT_TONES) -j 3 --out $(POINT_OUT)

dynamic-range: netlists layout
	@mkdir -p build
	rm -f $(MODEL_PARAMS) $(POINT_VALUES)
	-$(MODEL_SIM) | tee build/model_corners.log
	@# the model bench of the configuration fits with --linear; the sweep
	@# needs the cubic terms, so the whole fit runs again on each corner's
	@# header and netlist that signoff composed
	for c in $(MODEL_CORNERS); do mkdir -p $(MODEL_FULL)/$$c; \
	  SIGNOFF_DIR=$(abspath $(MODEL_FULL))/$$c SIGNOFF_HEADER=$(abspath $(MODEL_OUT))/spec/model/$$c/header.spice \
	  SIGNOFF_NETLIST=$(abspath $(MODEL_OUT))/spec/model/$$c/cells.spice SIGNOFF_CORNER=$$c \
	  $(PYTHON) -m cayo.fit > $(MODEL_FULL)/$$c/fit.log 2>&1 & done; wait
	@missing=0; for params in $(MODEL_PARAMS); do \
	  [ -s $$params ] || { echo "dynamic-range: no parameter file $$params (build/model_corners.log)"; missing=1; }; \
	done; exit $$missing
	-$(POINT_SIM) | tee build/im3_tones.log
	$(PYTHON) -m cayo.dynamic_range $(MODEL_PARAMS) --names $(MODEL_CORNERS) --source "$(MODEL_SIM)" \
	  --transistor-points $(POINT_VALUES) --transistor-tones $(POINT_TONES) \
	  --transistor-source "$(POINT_SIM)" \
	  --out doc/dynamic_range.rst --plot doc/plots/dynamic_range.png

# ------------------------------------------------------------------------------
# Tests: pytest, then every configuration whole, then the pending list
# ------------------------------------------------------------------------------
test: netlists layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  status=$${PIPESTATUS[0]}; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
