# ============================================================================
# Makefile  stage benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/biopipestage.toml
CORNER  ?= tt

.PHONY: typ check tests bench lengths parts clean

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

# Threshold against length at ss_cold
lengths:
	mkdir -p build/lengths
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/lengths/
	cd build/lengths && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/vth_length.sp

clean:
	rm -rf build
