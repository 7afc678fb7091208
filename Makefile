# ============================================================================
# Makefile  stage benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/biopipestage.toml
CORNER  ?= tt

BLOCKS     := cmfb boost_n boost_p ota
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: typ check tests bench model lengths parts clean layout kit-rules pictures plots logic logic-bench flow sndr $(addprefix layout-,$(BLOCKS))

# Whole stage at typical: codes and residue errors
typ:
	signoff sim $(CONFIG) stage --corner tt
	@cat build/signoff/biopipestage.sim.stage/spec/stage/tt/post.log

# Every test, then signoff run on every configuration
check:
	tclsh scripts/check.tcl

tests:
	tclsh tests/all.tcl

# One bench at one corner: make bench BENCH=settle CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Model fitted at one corner and run against the stage: make model CORNER=ss_hot
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Threshold against length at ss_cold
lengths:
	mkdir -p build/lengths
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/lengths/
	cd build/lengths && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/vth_length.sp

# Drawn blocks: GDS in build/layout
layout: $(addprefix layout-,$(BLOCKS))

# A script error or a Magic DRC error fails the draw; Magic leaves its exit
# status at 0 in both cases, so the log is read.
$(addprefix layout-,$(BLOCKS)): layout-%:
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@if grep -q -e "^Error" -e "^magic drc:" build/layout/$*.log || [ ! -s build/layout/$*.gds ]; then \
		grep -e "^Error" -e "^magic drc:" -e "too close" -A20 build/layout/$*.log | head -40; \
		echo "layout of $* failed, see build/layout/$*.log"; exit 1; fi
	$(PYTHON_EXE) scripts/gds_extblock.py build/layout/$*.gds
	@grep "^$*: " build/layout/$*.log

# Margins to the kit rules LU.b and wide-metal spacing, for the datasheet
kit-rules: layout
	$(PYTHON_EXE) scripts/kit_rules.py $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))

# Datasheet plots from the runs of make typ, make sndr and make check
STAGE_LOG := build/signoff/biopipestage.sim.stage/spec/stage/tt/post.log
SNDR_LOG  := build/sndr/sndr.log
STEP_LOG  := build/signoff/biopipestage/spec/model/ss_hot/stage.log
VALUES    := build/signoff/biopipestage/spec/values.csv

plots:
	tclsh scripts/plots.tcl residue $(STAGE_LOG) doc/residue.png
	tclsh scripts/plots.tcl spectrum $(SNDR_LOG) doc/spectrum.png
	tclsh scripts/plots.tcl step $(STEP_LOG) doc/step.png
	tclsh scripts/plots.tcl thresholds $(VALUES) doc/thresholds.png

# Pictures of the drawn blocks in doc/
pictures: layout
	for block in $(BLOCKS); do \
		$(PYTHON_EXE) scripts/layout_png.py build/layout/$$block.gds doc/layout_$$block.png 1000 || exit 1; done

# SNDR of the model, with a fitted parameter file or design values:
# make sndr PARAMS=FILE
sndr:
	tclsh scripts/sndr_run.tcl $(PARAMS)

# Correction logic: Icarus benches, then the OpenROAD flow
logic: logic-bench flow

logic-bench:
	@mkdir -p build/logic
	@test -f model/stage_model.sv || { echo "logic bench: model/stage_model.sv is missing"; exit 1; }
	iverilog -g2012 -o build/logic/bench.vvp model/stage_model.sv rtl/correction.sv rtl/correction_tb.sv
	vvp -n build/logic/bench.vvp
	iverilog -g2012 -o build/logic/reset.vvp rtl/correction.sv rtl/correction_reset_tb.sv
	vvp -n build/logic/reset.vvp

flow:
	tclsh flow/run.tcl

clean:
	rm -rf build
