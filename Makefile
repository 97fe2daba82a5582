CORNER ?= tt
VDD ?=
TEMP ?=
CS ?= 1p
LEVEL ?= 0.2
MERGE_ALONE ?=
CONFIG = signoff/rufsdm.toml
BENCHES = ota_ac int1_loop int2_loop bias_start cmfb_start noise clockgen_tr comparator_tr offset comparator_offset chop_offset chop_resolution chop_mode modulator
CROSSING_BENCHES = ota_ac int1_loop int2_loop bias_start cmfb_start noise clockgen_tr comparator_tr

# a bare process letter picks the locked corner of that process
corner_name = $(or $(filter tt ss_cold ss_hot ff_hot,$(CORNER)),$(if $(filter tt,$(CORNER)),tt),$(if $(filter ss,$(CORNER)),ss_hot),$(if $(filter ff,$(CORNER)),ff_hot),$(error unknown CORNER $(CORNER)))
at = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: sim budget test crossings layout-draw layout-pictures layout model deck-compare decim datasheet check

# every bench runs; the exit status says whether any row was missed or not measured
sim:
	@status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(corner_name) $(at) || status=1; \
	done; exit $$status

budget:
	python3 -m rufsdm.budget --cs $(CS)

test:
	python3 -m pytest -q tests

# the block benches at the crossings outside the locked corners, with a table of their rows
crossings: layout-draw
	python3 -m rufsdm.crossings config build/crossings.toml
	@status=0; signoff sim build/crossings.toml $(CROSSING_BENCHES) --corner $$(python3 -m rufsdm.crossings names) \
		--samples 0 -j 6 --out build/signoff/crossings || status=1; \
	python3 -m rufsdm.crossings table build/signoff/crossings/spec/values.csv > build/crossings.rst || status=1; \
	cat build/crossings.rst; exit $$status

layout-draw:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

layout-pictures: layout-draw
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py

layout: layout-draw
	python3 -m rufsdm.layout_rules build/layout/*.gds
	signoff run signoff/core.toml

# block runs and the model at one corner, then from the same parameters sndr against input level with
# the overload level, and the stability limit over three seeds and three tones
model:
	signoff sim $(CONFIG) model --corner $(corner_name) --out build/signoff/model
	python3 -m rufsdm.sweep --params build/signoff/model/spec/model/$(corner_name)/model.params --out build/model

# the modulator bench's deck against its reference (no deck options, transistors unmerged) at tt,
# 200 cycles each, decision by decision and v1 and v2 at every phase end; LEVEL=-0.35 sets the
# input, MERGE_ALONE=1 keeps the deck options out of both runs
deck-compare:
	signoff sim $(CONFIG) modulator --corner tt
	python3 -m rufsdm.modulator --compare build/signoff/rufsdm.sim.modulator/spec/modulator/tt \
		--level $(LEVEL) $(if $(MERGE_ALONE),--merge-alone) --out build/modulator_compare

# decimator testbench and reset test in icarus, then the openroad flow
decim:
	python3 -m rufsdm.decim --out build/decim
	python3 -m rufsdm.decim_flow build/decim_flow

# from the last sign-off runs and the last model run
datasheet:
	python3 -m rufsdm.datasheet

# the python tests run beside the sign-off, which takes far longer, and their log follows its verdict
check: layout
	@status=0; $(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$tests || { status=1; echo "make test failed"; }; \
	cat build/test.log; exit $$status
