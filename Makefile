# wattle-bias

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/wattle.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_3p3V_27C
SLOW := slow_2p7V_m40C
FAST := fast_3p6V_105C
SIM = $(SIGNOFF) sim $(CONFIG)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

# tree that the records, the plots and the crossings report name
TREE = $(shell git describe --always --dirty 2>/dev/null || echo an unknown tree)

.PHONY: all deps test pytest signoff layout layout-check pictures model records plots trim mc300 knee crossings ladder review review-r1 review-r4 review-r5 review-r7 review-r23 review-r28 review-blocks

# whole macro at typical, every output's current
all: layout
	$(SIM) func --corner $(TYPICAL)

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "the ihp-sg13g2 kit is missing under PDK_ROOT"; exit 1; }
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	@for tool in openvaf iverilog vvp yosys openroad; do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "OpenROAD-flow-scripts are missing under FLOW_HOME"; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c "import klayout.db, klayout.lay" 2>/dev/null || $(PYTHON) -m pip install --quiet klayout

test: pytest model layout layout-check signoff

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

# Verilog-A model, compiled with OpenVAF under build/model
model: deps build/model/wattle_bias.osdi

build/model/wattle_bias.osdi: model/wattle_bias.va
	mkdir -p build/model
	rm -f $@
	openvaf $< -o $@
	test -s $@

# datasheet plots from the runs' outputs, committed under doc/img
plots: knee
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(SIM) seqloop --corner $(TYPICAL) --out build/seqloop/$(TYPICAL)
	test -d build/mc300/spec/mc || $(MAKE) mc300
	$(PYTHON) doc/plots.py curves --output doc/img/output-curves.png --tree "$(TREE)"
	$(PYTHON) doc/plots.py matching --output doc/img/matching.png --tree "$(TREE)"
	$(PYTHON) doc/plots.py temperature --output doc/img/trim-temperature.png --tree "$(TREE)"
	$(PYTHON) doc/plots.py wake --output doc/img/wake-ready.png --tree "$(TREE)"

# own checks of the drawn blocks: LU.b, wide-line space, common centroid
layout-check: layout
	status=0; for block in $(DRAWN); do \
	  echo "layout-check $$block"; \
	  $(PYTHON) -m layoutcheck.rules build/gds/$$block.gds || status=1; \
	  $(PYTHON) -m layoutcheck.centroid build/gds/$$block.gds || status=1; \
	done; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# production trim at each corner, one record line a corner, failures too
trim: layout
	mkdir -p build/trim doc/records
	rm -f build/trim/record.txt
	status=0; for corner in $(TYPICAL) $(SLOW) $(FAST); do \
	  TRIM_RECORD=$(CURDIR)/build/trim/record.txt $(SIM) trim --corner $$corner --at temp=27 --at vdd=3.3 --out build/trim/$$corner; \
	  grep -q "^corner=$$corner " build/trim/record.txt 2>/dev/null || { echo "corner=$$corner failed, see build/trim/$$corner" >> build/trim/record.txt; status=1; }; \
	done; \
	{ echo "# Written by make trim on $$(date -u +%Y-%m-%d) from $(TREE)"; cat build/trim/record.txt; } > doc/records/trim.txt; \
	cat doc/records/trim.txt; exit $$status

# long records on the model at each corner, written to doc/records, failures too
RECORD_TABLES := temperature bursts

records: layout
	mkdir -p build/records doc/records
	status=0; \
	for corner in $(TYPICAL) $(SLOW) $(FAST); do \
	  rm -f $(RECORD_TABLES:%=build/records/$$corner/spec/records/$$corner/%.csv); \
	  $(SIM) records --corner $$corner --out build/records/$$corner || status=1; \
	done; \
	for table in $(RECORD_TABLES); do \
	  record=doc/records/model_$$table.csv; first=1; \
	  echo "# Written by make records on $$(date -u +%Y-%m-%d) from $(TREE), Verilog-A model" > $$record; \
	  for corner in $(TYPICAL) $(SLOW) $(FAST); do \
	    run=build/records/$$corner/spec/records/$$corner/$$table.csv; \
	    if test -s $$run; then \
	      if test $$first = 1; then cat $$run; else tail -n +2 $$run; fi >> $$record; first=0; \
	    else echo "# $$corner failed, see build/records/$$corner" >> $$record; status=1; fi; \
	  done; \
	done; exit $$status

# matching at slow and cold, 300 samples, log kept under build/
mc300: layout
	mkdir -p build
	$(SIM) mc --corner $(SLOW) --samples 300 --out build/mc300 | tee build/mc300.log

# 1 % knee of every output at the three corners
knee: layout
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(SIM) knee --corner $$corner --out build/knee/$$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	$(PYTHON) crossings/run.py --tree "$(TREE)"

ladder:
	$(PYTHON) spice/gen_vi_ladder.py

# design-review cases that no row covers, each in its own run folder
REVIEW = $(SIGNOFF) sim $(CONFIG) --out build/review/$@

review: review-r1 review-r4 review-r5 review-r7 review-r23 review-r28 review-blocks

review-r1: layout
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) r1_nodeset --corner $$corner; done
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) zero_state --corner $$corner; done
	for corner in $(SLOW) $(FAST); do for tramp in 2u 200u; do $(REVIEW) late_vdd --corner $$corner --at tramp=$$tramp; done; done
	$(REVIEW) r1_brownout --corner $(TYPICAL)

review-r4: layout
	for corner in $(SLOW) $(FAST); do $(REVIEW) r4_vddd_step --corner $$corner --at vdd=3.6; done
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) r4_vdd_ramp --corner $$corner; done

review-r23: layout
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) trim_step --corner $$corner; done

# the VDDD-good gate against the shifters' flip, nominal and over 100 mismatch samples
review-r28: layout
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) vddd_good_trip --corner $$corner; done
	$(REVIEW) vddd_good_trip --corner $(SLOW) --at vdd=3.6
	for corner in $(TYPICAL) $(SLOW) $(FAST); do $(REVIEW) vddd_good_trip --corner $$corner --samples 100; done
	$(REVIEW) vddd_good_trip --corner $(SLOW) --at vdd=3.6 --samples 100

review-r5: layout
	$(REVIEW) lvl_shift_cross --corner $(SLOW) --at vdd=3.6
	$(REVIEW) wake --corner $(SLOW) --at vdd=3.6

review-r7: layout
	$(REVIEW) wake --corner $(TYPICAL)

# block benches: shifter, VDDD-good gate, kick and bias start-up at the three corners
review-blocks: layout
	for corner in $(TYPICAL) $(SLOW) $(FAST); do \
	  for bench in lvl_shift_cross kick bm_start vddd_step vddd_ramp vddd_good_trip; do \
	    $(REVIEW) $$bench --corner $$corner || exit 1; \
	  done; \
	done

FORCE:
