# ---------------------------------------------------------------------------
# Makefile    BHAVI simulation, tests and sign-off
# ---------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
LOGIC    := build/logic

.PHONY: all twotone logic layout flow model test test-measure test-host signoff corners crossings clean

# ---------------------------------------------------------------------------
# Whole circuit at typical
# ---------------------------------------------------------------------------
all: twotone

twotone: logic layout
	signoff sim signoff/bhavi.toml twotone --corner $(CORNER)

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
# The twotone bench builds its own copy in its run folder; this build
# checks the sources with Verilator ahead of any simulation.
logic: $(LOGIC)/bhavi_cosim.so

# Lint and a synthesis that must infer no latch come before the build.
$(LOGIC)/bhavi_cosim.so: rtl/bhavi_cosim.v rtl/dither_lfsr.sv rtl/selftest.sv
	rm -rf $(LOGIC) && mkdir -p $(LOGIC)
	verilator --lint-only -Wall $^
	yosys -q -p 'read_slang rtl/dither_lfsr.sv rtl/selftest.sv; synth -top selftest; check -assert; select -assert-none t:$$_DLATCH* t:$$_DLATCHSR_* t:$$_SR_*'
	cd $(LOGIC) && ngspice vlnggen $(addprefix ../../,$^) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Each script draws one cell into the current folder; the core script
# reads the three blocks drawn before it.
LAYOUT   := build/layout
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && for cell in quad tia comparator core; do \
	    $(MAGIC) ../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1 \
	        && test -f $$cell.gds || { cat $$cell.log; exit 1; }; \
	done

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: test-measure test-host logic layout signoff

test-measure:
	tclsh tests/test_measure.tcl
	tclsh tests/test_netlist.tcl
	tclsh tests/test_comparator.tcl
	tclsh tests/test_model.tcl

test-host:
	python3 tests/test_estimate.py

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Longer runs, outside CI
# ---------------------------------------------------------------------------
corners: logic layout
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/bhavi.toml twotone --corner $$corner \
	        --out build/signoff/twotone.$$corner || exit 1; \
	done

# The controller through the stock OpenROAD flow on its own
flow:
	tclsh benches/logic_flow.tcl

# One full model record at a corner with the block runs it needs, and
# the host's reading; MODEL_ARGUMENTS sets the model's plusargs.
model: layout
	signoff sim signoff/model/model.toml model_record --corner $(CORNER) \
	    --out build/model/$(CORNER)

# Each block's shortest bench at the crossings of the specification's
# ranges; the datasheet records the table that it prints.
crossings: layout
	signoff run signoff/crossings/crossings.toml

clean:
	rm -rf build
