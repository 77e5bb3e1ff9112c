# susize build

SHELL := /bin/bash
.DELETE_ON_ERROR:

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

SUSIZE := susize/bin/susize
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

LEAF_SIZES := designs/leaf/sizes.tcl
LEAVES := dtmos_pair mirror_n mirror_p mim_unit res_segment
LEAF_OF_dtmos_pair := dtmos_pair
LEAF_OF_mirror_n := mirror
LEAF_OF_mirror_p := mirror
LEAF_OF_mim_unit := mim_unit
LEAF_OF_res_segment := res_segment

CELL_VIEWS := $(LEAVES:%=build/cells/%.spice)
MAG_VIEWS := $(LEAVES:%=build/mag/%.mag)

LIMITS := signoff/lowpass.limits.toml
DEVICES := models/devices.tcl
WORKERS ?= $(shell nproc)
SWEEPS := build/sweep/complete
FITS := build/models/sky130A.fits.tcl

STUDY_SIZES := designs/cmult/study-sizes.tcl

CMULT_DIR := build/designs/cmult
CMULT_SIZES := $(CMULT_DIR)/sizes.tcl
CMULT_BIAS := $(CMULT_DIR)/bias.tcl
CMULT_CELLS := cm_amp ota_sense ota_gain ota_out fold_bias cmult
CMULT_VIEWS := $(CMULT_CELLS:%=build/cells/%.spice)
# Cells the tiler draws, each from the schematics that NETLISTS_OF_cell names
TILE_CELLS := $(CMULT_CELLS) buffer
TILE_VIEWS := $(TILE_CELLS:%=build/mag/%.mag)
$(foreach cell,$(CMULT_CELLS),$(eval NETLISTS_OF_$(cell) := $(CMULT_VIEWS)))
NETLISTS_OF_buffer := build/cells/buffer.spice
MODEL_CODE := susize/lib/model.tcl susize/lib/size.tcl susize/lib/cell.tcl susize/lib/fit.tcl susize/lib/spec.tcl \
	susize/lib/filter.tcl susize/lib/spice.tcl
LOWPASS_DIR := build/designs/lowpass
LOWPASS_SIZES := $(LOWPASS_DIR)/sizes.tcl
LOWPASS_BIAS := $(LOWPASS_DIR)/bias.spice
LOWPASS_CELLS := lowpass res_chain filter_segment buffer
LOWPASS_VIEWS := $(LOWPASS_CELLS:%=build/cells/%.spice)
LOWPASS_TEMPLATES := cells/lowpass.spice cells/res_chain.spice cells/res_segment.spice cells/buffer.spice
STUDY_CELLS := cm_amp ota_sense ota_gain ota_out fold_bias cmult ota_out_mirror cmult_mirror \
	ota_sense_plan ota_gain_plan ota_out_plan cmult_plan

.PHONY: all views fits sizes test signoff update clean review benchmark study lowpass-study ci-time layout-picture

all: fits sizes views

views: $(CELL_VIEWS) $(MAG_VIEWS) $(CMULT_VIEWS) $(TILE_VIEWS) $(LOWPASS_VIEWS)

fits: $(FITS)

sizes: $(CMULT_SIZES) $(LOWPASS_SIZES)

# Device sweeps, one ngspice session a corner
$(SWEEPS): $(LIMITS) $(DEVICES) susize/lib/sweep.tcl susize/lib/spice.tcl susize/lib/spec.tcl susize/lib/cell.tcl
	$(SUSIZE) sweep --limits $(LIMITS) --devices $(DEVICES) --out build/sweep --workers $(WORKERS)
	touch $@

# Weak-inversion fits of every corner
$(FITS): $(SWEEPS) susize/lib/fit.tcl susize/lib/spice.tcl susize/lib/sweep.tcl susize/lib/cell.tcl
	$(SUSIZE) fit --limits $(LIMITS) --devices $(DEVICES) --sweeps build/sweep --out $@

# Multiplier sizes and bias sets, every check at every corner; a check that
# fails must stand in signoff/pending
$(CMULT_SIZES) $(CMULT_BIAS) &: $(FITS) designs/cmult/targets.tcl $(STUDY_SIZES) $(LIMITS) signoff/pending $(MODEL_CODE)
	$(SUSIZE) size cmult --targets designs/cmult/targets.tcl --fits $(FITS) --limits $(LIMITS) \
		--out $(CMULT_DIR) --pending signoff/pending

# Multiplier schematics from the sized design
$(CMULT_VIEWS): build/cells/%.spice: cells/%.spice $(CMULT_SIZES) susize/lib/cell.tcl
	$(SUSIZE) cell $* $(CMULT_SIZES) $@

# Filter sizes and bias settings around the sized multiplier; a check that
# fails must stand in signoff/pending
$(LOWPASS_SIZES) $(LOWPASS_BIAS) &: $(FITS) $(CMULT_SIZES) $(CMULT_BIAS) designs/lowpass/targets.tcl $(LIMITS) \
		signoff/pending $(MODEL_CODE) susize/lib/lowpass.tcl susize/lib/size.tcl cells/res_chain.spice $(LOWPASS_TEMPLATES)
	$(SUSIZE) size lowpass --targets designs/lowpass/targets.tcl --fits $(FITS) --limits $(LIMITS) \
		--multiplier $(CMULT_DIR) --out $(LOWPASS_DIR) --pending signoff/pending

# Filter schematics from the filter's sizes
$(LOWPASS_VIEWS): build/cells/%.spice: $(LOWPASS_SIZES) $(LOWPASS_TEMPLATES) susize/lib/cell.tcl
	$(SUSIZE) cell $* $(LOWPASS_SIZES) $@

# Schematics from the templates
.SECONDEXPANSION:
build/cells/%.spice: cells/$$(LEAF_OF_$$*).spice $(LEAF_SIZES) susize/lib/cell.tcl
	$(SUSIZE) cell $* $(LEAF_SIZES) $@

# Schematics of the multiplier study
$(STUDY_CELLS:%=build/study/cells/%.spice): build/study/cells/%.spice: cells/%.spice $(STUDY_SIZES) susize/lib/cell.tcl
	$(SUSIZE) cell $* $(STUDY_SIZES) $@

# Layouts from the leaf procedures
build/mag/%.mag: layout/leaf/$$(LEAF_OF_$$*).tcl layout/leaf/common.tcl layout/draw.tcl $(LEAF_SIZES) susize/lib/cell.tcl
	@mkdir -p build/mag build/log
	CELL=$* SIZES=$(LEAF_SIZES) OUT=$@ $(MAGIC) layout/draw.tcl </dev/null >build/log/draw-$*.log 2>&1 \
		|| { tail -n 20 build/log/draw-$*.log; exit 1; }

# Layouts tiled from the built schematics, the base capacitor from the MIM leaf
$(TILE_VIEWS): build/mag/%.mag: layout/tile.tcl layout/assemble.tcl $$(NETLISTS_OF_$$*) build/mag/mim_unit.mag
	@mkdir -p build/mag build/log
	CELL=$* NETLISTS="$(NETLISTS_OF_$*)" OUT=$@ $(MAGIC) layout/assemble.tcl </dev/null >build/log/assemble-$*.log 2>&1 \
		|| { tail -n 20 build/log/assemble-$*.log; exit 1; }
	@grep '^assemble:' build/log/assemble-$*.log

# GDS of a laid-out cell, as signoff judges it
build/gds/%.gds: build/mag/%.mag layout/gds.tcl
	@mkdir -p build/gds build/log
	CELL=$* OUT=$@ $(MAGIC) layout/gds.tcl </dev/null >build/log/gds-$*.log 2>&1 \
		|| { tail -n 20 build/log/gds-$*.log; exit 1; }

# Picture of the multiplier layout for the docs, outside CI
layout-picture: build/gds/cmult.gds
	GDS=$< PNG=docs/cmult-layout.png LYP=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
		$${PYTHON_EXE:-python3} scripts/layout-picture.py

test: $(FITS) $(CMULT_SIZES) $(CMULT_VIEWS) $(LOWPASS_SIZES) $(LOWPASS_VIEWS)
	tclsh tests/all.tcl

signoff: views
	signoff run signoff/lowpass.toml

# Device runs behind the review cases, outside CI
REVIEW_RUNS := pfet_floor:ff:85 pfet_mismatch:ff_mm:85 \
	dtmos_gate:tt:27 dtmos_gate:tt:85 dtmos_gate:ss:85 dtmos_gate:ff:85 dtmos_gate:fs:85 dtmos_gate:sf:85 \
	res_temp:tt:-40 res_temp:tt:27 res_temp:tt:85
review:
	@for run in $(REVIEW_RUNS); do set -- $${run//:/ }; benches/review/run.sh benches/review/$$1.sp $$2 $$3 || exit 1; done

# Multiplier study on the hand-sized schematics, outside CI
study: $(STUDY_CELLS:%=build/study/cells/%.spice)
	tclsh benches/study/run.tcl docs/cmult-study-figures.md

# Filter design study over candidate multipliers, outside CI
lowpass-study: $(FITS)
	tclsh scripts/lowpass-study.tcl docs/lowpass-study-figures.md

# Time CI on a clean clone pinned to two cores, outside CI
ci-time:
	tclsh scripts/ci-time.tcl docs/benchmarks.md

# Time the sweeps, the fits and the filter sign-off, outside CI
benchmark: all
	tclsh scripts/benchmark.tcl docs/benchmarks.md

# Copy built views over the committed ones
update: fits sizes
	cp $(FITS) models/sky130A.fits.tcl
	cp $(CMULT_SIZES) $(CMULT_BIAS) designs/cmult/
	cp $(LOWPASS_SIZES) $(LOWPASS_BIAS) designs/lowpass/

clean:
	rm -rf build
