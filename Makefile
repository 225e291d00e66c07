# BUKCAL build: leaf-cell netlists from xschem, the calibration engine for d_cosim, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl layout layout-picture plots model-draws energy-split carry-steps offset-draws offset-draws-listed test test-python test-rtl rules logic flow signoff check crossings clean

all: netlists rtl layout

# Leaf cells
#
# xschem takes the port order from the symbol. It sometimes exits 1 with no netlist when
# $HOME has no .xschem folder, so make one, and check that the .subckt line is really there.
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

# Calibration engine
rtl: build/rtl/bukcal_calibration.vvp

build/rtl/bukcal_calibration.vvp: rtl/bukcal_calibration.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Column slice layout, drawn by a Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/column_slice.gds

build/layout/column_slice.gds: layout/column_slice.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

# Picture of the slice for the design notes, committed with its generator
layout-picture: build/layout/column_slice.gds layout/plot_layout.py
	$$PYTHON_EXE layout/plot_layout.py $< column_slice doc/column_slice_layout.png --segments 3 --width 640

# The datasheet's curves from one signoff run folder of signoff/bukcal.toml, committed with
# their generator: make plots RUN=build/signoff/bukcal LABEL="CI of commit ..."
RUN ?= build/signoff/bukcal
LABEL ?= signoff run in $(RUN)
plots:
	$(PYTHON) doc/plots.py $(RUN) doc --label "$(LABEL)"

# The model bench at tt with 40 mismatch draws instead of CI's 12, outside CI (about ten CPU
# minutes); the design notes keep its results (Untrimmed spread over 40 draws)
model-draws: all
	BUKCAL_MODEL_DRAWS=40 signoff sim signoff/bukcal.toml model --corner tt

# The access bench's read energy split by part at tt and ss_cold, outside CI, two simulations at
# a time; the design notes keep its tables (Read energy over the limit)
energy-split: all
	$(PYTHON) benches/energy_split.py tt ss_cold

# Trim steps at the carries into codes 8, 16 and 24 over 24 mismatch draws (seed 7) at three
# corners, outside CI; the design notes keep the results (Carry steps under mismatch, before the
# redesign). signoff empties a run folder when it starts, so each corner gets a folder of its own,
# and the three run at once on one core each. The summaries are read back from the runs' logs.
CARRY_CORNERS := tt ss_cold fs_hot
CARRY_RUNS := build/signoff/carry_steps

carry-steps: all
	@mkdir -p build/signoff
	@pids=""; for corner in $(CARRY_CORNERS); do \
	  echo "signoff sim benches/design/carry_steps.toml steps --corner $$corner -j 1 --out $(CARRY_RUNS).$$corner"; \
	  signoff sim benches/design/carry_steps.toml steps --corner $$corner -j 1 --out $(CARRY_RUNS).$$corner \
	    >$(CARRY_RUNS).$$corner.out 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CARRY_CORNERS); do \
	  echo "carry steps at $$corner:"; cat $(CARRY_RUNS).$$corner.out; \
	  $(PYTHON) benches/carry_steps.py --log $(CARRY_RUNS).$$corner/spec/steps/$$corner/command.log || status=1; \
	  grep -h "took" $(CARRY_RUNS).$$corner/spec/steps/$$corner/command.log || status=1; done; \
	exit $$status

# The offset bench on seed 7 (samples 70001 and 70002) at tt and fs_hot, judged by signoff on the
# trimmed-offset row; it fails while that row is missed. In make check a miss passes only while
# signoff/pending lists it under offset_trimmed, and a met row there fails, so the row leaves the list.
offset-draws: all
	$(PYTHON) benches/offset_draws.py

offset-draws-listed: all
	$(PYTHON) benches/offset_draws.py --pending signoff/pending

# Tests of our own measurement code and logic
test: test-python test-rtl

test-python: rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-rtl: rtl
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "test-rtl needs iverilog and vvp from Icarus Verilog" >&2; exit 1; }
	iverilog -g2012 -s engine_testbench -o build/rtl/engine_testbench.vvp tests/rtl/engine_testbench.sv rtl/bukcal_calibration.sv
	vvp -N build/rtl/engine_testbench.vvp

# Own measurement of LU.b and the wide-line space rules on the drawn slice
#
# tools/rules.py needs a KLayout Python module that passes its probe, and the Pythons here carry
# different versions, so take the first of them that passes. The script exits 1 on a broken rule
# and 2 where it can't run or measured nothing.
SLICE_GDS := build/layout/column_slice.gds
RULES_PYTHONS = $(PYTHON_EXE) $(PYTHON) /usr/bin/python3
KLAYOUT_PYTHON = $(firstword $(foreach python,$(RULES_PYTHONS),$(shell $(python) tools/rules.py --probe >/dev/null 2>&1 && echo $(python))))

rules: layout
	@python="$(KLAYOUT_PYTHON)"; \
	if [ -z "$$python" ]; then echo "make rules needs a Python whose klayout passes the probe of tools/rules.py, and none of $(RULES_PYTHONS) does" >&2; exit 2; fi; \
	echo "$$python tools/rules.py $(SLICE_GDS)"; \
	$$python tools/rules.py $(SLICE_GDS)

# Logic bench around the model and the engine's reset test, as signoff runs them
logic:
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/reset.py

# Calibration engine through the kit's stock OpenROAD flow, routed and timed at two corners
flow:
	$(PYTHON) flow/run.py

# Sign-off, every configuration in signoff/ (the limits files are included by them)
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGURATIONS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test rules signoff offset-draws-listed

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# About an hour of CPU, two simulations at a time; writes doc/crossings.rst, failures too.
crossings: all
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
