# ---------------------------------------------------------------------------
# Makefile    BHAVI simulation, tests and sign-off
# ---------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
LOGIC    := build/logic

.PHONY: all twotone logic test test-measure signoff corners clean

# ---------------------------------------------------------------------------
# Whole circuit at typical
# ---------------------------------------------------------------------------
all: twotone

twotone: logic
	signoff sim signoff/bhavi.toml twotone --corner $(CORNER)

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
# The twotone bench builds its own copy in its run folder; this build
# checks the sources with Verilator ahead of any simulation.
logic: $(LOGIC)/bhavi_cosim.so

$(LOGIC)/bhavi_cosim.so: rtl/bhavi_cosim.v rtl/dither_lfsr.sv rtl/selftest.sv
	rm -rf $(LOGIC) && mkdir -p $(LOGIC)
	cd $(LOGIC) && ngspice vlnggen $(addprefix ../../,$^) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: test-measure logic signoff

test-measure:
	tclsh tests/test_measure.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Longer runs, outside CI
# ---------------------------------------------------------------------------
corners: logic
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/bhavi.toml twotone --corner $$corner \
	        --out build/signoff/twotone.$$corner || exit 1; \
	done

clean:
	rm -rf build
