# ============================================================================
# Makefile    Build, test and sign-off targets of viridian-regfile
# ============================================================================

TCLSH      ?= tclsh
SIGNOFF    ?= signoff
MAGIC      ?= magic
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
CONFIG     := signoff/regfile.toml

export PYTHON_EXE FLOW_HOME

LEVELS  := netlists/rf_bitcol.spice netlists/rf_edgecol.spice \
           netlists/rf_macro.spice netlists/rf_slice.spice
BENCHES := benches/access.sp benches/checker.sp benches/macro.sp \
           benches/rbl.sp benches/rfail.sp
LAYOUTS := build/layout/rf_bitcol.gds build/layout/rf_replica.gds

.PHONY: all deps generate layout picture plots test rules signoff check sim model gate_open bist reset flow cosim crossings defect leakage_split clean

all: generate

# ---------------------------------------------------------------- set-up

deps:
	@command -v $(TCLSH) >/dev/null || (apt-get update -qq && apt-get install -y -qq tcl)
	@command -v ngspice >/dev/null || (echo "ngspice is missing from PATH" >&2; exit 1)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is missing from PATH" >&2; exit 1)
	@command -v $(MAGIC) >/dev/null || (echo "magic is missing from PATH" >&2; exit 1)
	@command -v iverilog >/dev/null || (apt-get update -qq && apt-get install -y -qq iverilog)
	@command -v yosys >/dev/null || (echo "yosys is missing from PATH" >&2; exit 1)
	@command -v openroad >/dev/null || (echo "openroad is missing from PATH" >&2; exit 1)
	@$(PYTHON_EXE) -c "import klayout.db, numpy" 2>/dev/null || \
		(echo "$(PYTHON_EXE) lacks the klayout or numpy module" >&2; exit 1)

# ---------------------------------------------------------------- generated files

generate: deps layout
	$(TCLSH) scripts/gen_levels.tcl netlists
	$(TCLSH) scripts/gen_benches.tcl benches

# ---------------------------------------------------------------- layout

# Magic writes the column, the replica and their device cells in build/layout
layout: deps
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/draw_core.tcl < /dev/null

picture: layout
	$(PYTHON_EXE) scripts/core_png.py build/layout doc/core_layout.png

# Datasheet plots from the last sign-off run, drawn by gnuplot
plots:
	@command -v gnuplot >/dev/null || (apt-get update -qq && apt-get install -y -qq gnuplot-nox)
	$(TCLSH) scripts/plots.tcl build/signoff/regfile/spec doc

# ---------------------------------------------------------------- tests

test: deps
	$(TCLSH) tests/run_all.tcl

# ---------------------------------------------------------------- layout rules

# LU.b tie distance and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

# ---------------------------------------------------------------- sign-off

signoff: generate
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml
	@echo "---- signoff/pending"
	@cat signoff/pending

check: test signoff

# One bench at one corner while working: make sim BENCH=access CORNER=tt
BENCH  ?= access
CORNER ?= tt
sim: generate
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The timed model against the transistors at one corner: make model CORNER=ss
model: generate
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# The model's RD gate open on the defect bench's sequences, tau = R x 0.29 fF
gate_open: deps
	@mkdir -p build/model
	iverilog -g2012 -o build/model/gate_open.vvp rtl/rf_model.sv benches/model_gate_open.sv
	vvp -n build/model/gate_open.vvp

# March C engine around the model, and its reset test, in Icarus
BIST_RTL := rtl/rf_bist.sv rtl/rf_model.sv

bist: deps
	@mkdir -p build/bist
	iverilog -g2012 -o build/bist/bist.vvp $(BIST_RTL) rtl/tb_rf_bist.sv
	vvp -n build/bist/bist.vvp

reset: deps
	@mkdir -p build/bist
	iverilog -g2012 -o build/bist/reset.vvp $(BIST_RTL) rtl/tb_rf_bist_reset.sv
	vvp -n build/bist/reset.vvp

# March C engine through the kit's stock OpenROAD flow, in build/flow
flow: deps
	$(TCLSH) flow/run.tcl

# W1-W1-W0-R0 and W0-W0-W0-R0 of the engine on word 15 of the transistor
# slice, the engine in Icarus through ngspice's d_cosim, at tt, outside CI
# (about 35 CPU minutes)
cosim: generate
	@mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/rf_bist_cosim.vvp rtl/rf_bist_cosim.sv rtl/rf_bist.sv
	$(SIGNOFF) sim scripts/cosim.toml cosim --corner tt

# Short benches at the crossings of scripts/crossings.toml, outside CI.
# make crossings CROSSINGS_SKIP="-skip access" leaves the access bench out.
crossings: generate
	$(TCLSH) scripts/crossings.tcl $(CROSSINGS_SKIP)

# Read-port opens of the far cell at tt, outside CI, summary in build/defect
defect: generate
	$(TCLSH) scripts/defect.tcl

# Standby leakage of the cell and the sense path split by device at ff,
# outside CI
SPLIT_LOG := build/signoff/leakage_split.sim.leakage_split/spec/leakage_split/ff/run.log
leakage_split: deps
	$(SIGNOFF) sim scripts/leakage_split.toml leakage_split --corner ff
	@grep -E '^[a-z0-9_]+ = ' $(SPLIT_LOG)
	@grep -q '^state_errors = 0$$' $(SPLIT_LOG) || (echo "leakage_split: a cell or latch missed its state" >&2; exit 1)

clean:
	rm -rf build
