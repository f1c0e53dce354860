# wattle-bias

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/wattle.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_3p3V_27C
SLOW := slow_2p7V_m40C
FAST := fast_3p6V_105C
SIM = $(SIGNOFF) sim $(CONFIG)

.PHONY: all deps test pytest signoff layout layout-check pictures trim mc300 knee crossings ladder review review-r1 review-r4 review-r5 review-r7 review-blocks

# whole macro at typical, every output's current
all: deps
	$(SIM) func --corner $(TYPICAL)

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "the ihp-sg13g2 kit is missing under PDK_ROOT"; exit 1; }
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c "import klayout.db, klayout.lay" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout

test: pytest layout layout-check signoff

# drawn blocks, GDS under build/gds
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := casc_bias dist

layout: deps $(DRAWN:%=build/gds/%.gds)

# always redrawn, so that a patched script never meets an old GDS
build/gds/%.gds: layout/%.tcl FORCE
	mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	test -s $@
	$(PYTHON) layout/extblock.py $@

# layout pictures for the docs, committed
pictures: layout
	mkdir -p doc/img
	for block in $(DRAWN); do $(PYTHON) layout/render.py build/gds/$$block.gds doc/img/$$block-layout.png || exit 1; done

# own checks of the drawn blocks: LU.b, wide-line space, common centroid
layout-check: layout
	status=0; for block in $(DRAWN); do \
	  echo "layout-check $$block"; \
	  $(PYTHON) -m layoutcheck.rules build/gds/$$block.gds || status=1; \
	  $(PYTHON) -m layoutcheck.centroid build/gds/$$block.gds || status=1; \
	done; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# production trim at typical, code recorded under build/trim
trim: deps
	mkdir -p build/trim
	rm -f build/trim/code.txt
	TRIM_RECORD=$(CURDIR)/build/trim/code.txt $(SIM) trim --corner $(TYPICAL) --at temp=27 --at vdd=3.3
	cat build/trim/code.txt

# matching at slow and cold, 300 samples, log kept under build/
mc300: deps
	mkdir -p build
	$(SIM) mc --corner $(SLOW) --samples 300 --out build/mc300 | tee build/mc300.log

# 1 % knee of every output at the three corners
knee: deps
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(SIM) knee --corner $$corner --out build/knee/$$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: deps layout
	$(PYTHON) crossings/run.py

ladder:
	$(PYTHON) spice/gen_vi_ladder.py

# design-review cases that no row covers, each in its own run folder
REVIEW = $(SIGNOFF) sim $(CONFIG) --out build/review/$@

review: review-r1 review-r4 review-r5 review-r7 review-blocks

review-r1: deps
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) r1_nodeset --corner $$corner; done
	$(REVIEW) r1_brownout --corner $(TYPICAL)

review-r4: deps
	for corner in $(SLOW) $(FAST); do $(REVIEW) r4_vddd_step --corner $$corner --at vdd=3.6; done
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) r4_vdd_ramp --corner $$corner; done

review-r5: deps
	$(REVIEW) lvl_shift_cross --corner $(SLOW) --at vdd=3.6
	$(REVIEW) wake --corner $(SLOW) --at vdd=3.6

review-r7: deps
	$(REVIEW) wake --corner $(TYPICAL)

# block benches: shifter, kick and bias start-up at the three corners
review-blocks: deps
	for corner in $(TYPICAL) $(SLOW) $(FAST); do \
	  for bench in lvl_shift_cross kick bm_start vddd_step vddd_ramp; do \
	    $(REVIEW) $$bench --corner $$corner || exit 1; \
	  done; \
	done

FORCE:
