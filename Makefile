# ============================================================================
# Makefile    Build, test and sign-off targets of viridian-regfile
# ============================================================================

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/regfile.toml

LEVELS  := netlists/rf_bitcol.spice netlists/rf_edgecol.spice \
           netlists/rf_macro.spice netlists/rf_slice.spice
BENCHES := benches/access.sp benches/checker.sp benches/macro.sp \
           benches/rbl.sp benches/rfail.sp

.PHONY: all deps generate test signoff check sim crossings clean

all: generate

# ---------------------------------------------------------------- set-up

deps:
	@command -v $(TCLSH) >/dev/null || (apt-get update -qq && apt-get install -y -qq tcl)
	@command -v ngspice >/dev/null || (echo "ngspice is missing from PATH" >&2; exit 1)
	@command -v $(SIGNOFF) >/dev/null || (echo "signoff is missing from PATH" >&2; exit 1)

# ---------------------------------------------------------------- generated files

generate: deps
	$(TCLSH) scripts/gen_levels.tcl netlists
	$(TCLSH) scripts/gen_benches.tcl benches

# ---------------------------------------------------------------- tests

test: deps
	$(TCLSH) tests/run_all.tcl

# ---------------------------------------------------------------- sign-off

signoff: generate
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending"
	@cat signoff/pending

check: test signoff

# One bench at one corner while working: make sim BENCH=access CORNER=tt
BENCH  ?= access
CORNER ?= tt
sim: generate
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Short benches at the crossings of scripts/crossings.toml, outside CI.
# make crossings CROSSINGS_SKIP="-skip access" leaves the access bench out.
crossings: generate
	$(TCLSH) scripts/crossings.tcl $(CROSSINGS_SKIP)

clean:
	rm -rf build
