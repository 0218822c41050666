# ==============================================================================
# Makefile      netlists, tests and sign-off of the LO doubler
# ==============================================================================
export HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := buffer13 doubler_core buffer26 bias decap
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIG    := signoff/lo_doubler.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTEST    := PYTHONPATH=src python3 -m pytest -q tests

.PHONY: all netlists test pending signoff check chain clean

all: netlists

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTEST)

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test pending signoff

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

chain: netlists
	signoff sim $(CONFIG) chain --corner typ

clean:
	rm -rf build
