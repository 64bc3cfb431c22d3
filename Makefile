# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of Shaqo
# ----------------------------------------------------------------------------

CONFIG   := signoff/shaqo.toml
BENCHES  := osc tuning supply agc bias
PDK_ROOT ?= /opt/pdk
KLAYOUT  := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE     := build/layout/shaqo_core.gds
SWEEPS   ?= runs/sweeps.csv
SWEEPS_RUN ?= $(RUN)

FIT      ?= ss

FIT_AT   := $(if $(filter ss,$(FIT)),ss_cold,$(if $(filter ff,$(FIT)),ff_hot,$(FIT)))

SWEEP_OUT := build/sweeps
JOBS     ?= 8
CORNERS  := tt,ss_cold,ff_hot
CODES    := 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

.PHONY: typ layout netlist rules pex corners mc test blocks codes crossings model sweeps datasheet

# Drawn core, from the kit's PCells. The kit's PCell library writes its
# preprocessed code into the temporary folder under a fixed name, so each
# tree keeps its own, or two builds at once (the planted faults) collide.
layout:
	mkdir -p build/tmp
	$(KLAYOUT) -r layout/core.py -rd out=$(CORE)

# Magic's extraction of the core, matched to its schematic, then lightened
# for the benches
netlist: layout
	signoff extract -D netlist= signoff/core.toml shaqo_core
	python3 layout/reduce.py build/extracted/shaqo_core.spice build/layout/shaqo_core.spice

# The project's own check of LU.b and the wide-metal space rules
rules: layout
	python3 layout/rules.py $(CORE)

# The whole oscillator at tt on the extracted core, with its main figures
typ: netlist
	rm -rf build/typ
	signoff sim $(CONFIG) osc --corner tt --samples 0 --at temp=27 --out build/typ > build/typ.log
	@grep -hE "^(code|fo_mhz|i1_amp_ua|i2_amp_ua|phase_error_deg|thd_pct) =" build/typ/spec/osc/*/run.log build/typ/spec/osc/*/post.log

# The oscillator on the extracted core at tt, one run
pex: netlist
	signoff sim $(CONFIG) osc --corner tt --samples 0 --at temp=27

# Every bench at the corners of its rows, the crossing runs included, without
# mismatch samples
corners: netlist
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --samples 0 || exit 1; \
	done

# Fixed-seed mismatch run of the oscillator at tt
mc: netlist
	signoff sim $(CONFIG) osc --corner tt --samples 20 --at temp=27

# Model fitted at one corner (FIT = tt, ss or ff), run, and compared with
# the transistors; the parameter file lands in build/model
model: netlist
	signoff sim $(CONFIG) model --corner $(FIT_AT) --out build/model/$(FIT_AT)
	cp build/model/$(FIT_AT)/spec/model/$(FIT_AT)/$(FIT_AT).params build/model/

# Block benches at the typical corner
blocks: netlist
	@for bench in copies pairs large detector headroom; do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# The oscillator forced to codes 5 and 8 at tt, recorded in runs/codes.md
codes: netlist
	python3 scripts/record_codes.py

# Block benches and the oscillator at the crossings of the ranges, recorded
# in runs/crossings.md
crossings: netlist
	python3 scripts/record_crossings.py 8

# One sweep into $(SWEEP_OUT)/NAME, with signoff's output in NAME.out and the
# start, end, exit status and command in NAME.time. A failed sweep does not
# stop the next, because the record script reports every failure.
define sweep
	@echo "$(1): $(2)"
	@start=$$(date +%s); $(2) --out $(SWEEP_OUT)/$(1) > $(SWEEP_OUT)/$(1).out 2>&1; \
	    status=$$?; echo "$$start $$(date +%s) $$status $(2)" > $(SWEEP_OUT)/$(1).time
endef

# The model's tuning at every code, its long record under the supply tone and
# its target steps at code 7, and the transistors' tuning, at the three
# corners on at most JOBS cores, recorded in runs/sweeps.md and runs/sweeps.csv
sweeps: netlist
	rm -rf $(SWEEP_OUT)
	mkdir -p $(SWEEP_OUT)
	git rev-parse HEAD > $(SWEEP_OUT)/commit
	git status --porcelain --untracked-files=no >> $(SWEEP_OUT)/commit
	$(call sweep,tuning,signoff sim $(CONFIG) sweeps --corner $(CORNERS) --at code=$(CODES) -j $(JOBS))
	$(call sweep,long,signoff sim $(CONFIG) sweeps --corner $(CORNERS) --at code=7 --at tone_mv=10 -j $(JOBS))
	$(call sweep,steps,signoff sim $(CONFIG) sweeps --corner $(CORNERS) --at code=7 --at step_pct=10 -j $(JOBS))
	$(call sweep,transistor,signoff sim $(CONFIG) tuning --corner $(CORNERS) --samples 0 -j $(JOBS))
	python3 scripts/record_sweeps.py $(SWEEP_OUT) "make sweeps JOBS=$(JOBS)"

# Rule check, measurement tests, then the whole sign-off of every
# configuration
test: rules netlist
	python3 -m pytest -q tests
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Datasheet, its plots and the README's results from the last sign-off run
# (build/signoff) and the sweeps. RUN names that run, and SWEEPS_RUN the one
# that wrote the sweeps when it differs.
ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
ifeq ($(RUN),)
$(error make datasheet needs RUN, the name of the sign-off run, as RUN="CI run of <commit>")
endif
endif

datasheet: layout
	python3 scripts/plots.py --run "$(RUN)" --sweeps $(SWEEPS) --sweeps-run "$(SWEEPS_RUN)"
	$(KLAYOUT) -r scripts/layout_png.py -rd gds=$(CORE) -rd png=doc/core_layout.png
	python3 scripts/datasheet.py --run "$(RUN)" --sweeps $(SWEEPS) --sweeps-run "$(SWEEPS_RUN)"
