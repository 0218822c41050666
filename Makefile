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

# Every configuration loads the netlists, the drawn core and the model
LOADED    := netlists layout model

.PHONY: all netlists model test pending signoff check chain records mismatch200 crossings clean layout layout-plot

all: $(LOADED)

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
OSDI := build/model/lo_doubler.osdi

model: $(OSDI)

$(OSDI): model/lo_doubler.va
	@mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTEST)

signoff: $(LOADED)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test pending signoff

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

# signoff sim empties its folder first, so the chain gets its own and leaves
# the sign-off run's reports in build/signoff alone
CHAIN_OUT := build/chain

chain: $(LOADED)
	@echo "The chain bench at typ takes about 11 minutes of one core."
	@echo "Its decks, waveforms and ngspice logs go to $(CHAIN_OUT)/spec/chain/typ/, and its own log to $(CHAIN_OUT)/spec/chain/typ/command.log."
	signoff sim $(CONFIG) chain --corner typ --out $(CHAIN_OUT)

# Phase sigma over 200 samples, outside CI
mismatch200: $(LOADED)
	signoff sim $(CONFIG) mismatch --corner typ --samples 200 -j 4 --out build/mismatch200

# Model records over codes, input levels and EN bursts, outside CI
records: $(LOADED)
	signoff sim $(CONFIG) records --corner typ,slow,fast,cold -j 4 --out build/records

# Once-only runs of each block's shortest bench at the corner crossings
CROSSINGS := fast_hot_low,ff_wcs,ss_bcs
BLOCKS    := core_block buffer13_block buffer26_trim bias_block powerdown

crossings: $(LOADED)
	signoff sim benches/crossings.toml $(BLOCKS) --corner $(CROSSINGS) --out build/crossings

# ------------------------------------------------------------------------------
# Drawn doubler core
# ------------------------------------------------------------------------------
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT    := build/layout/doubler_core.gds
PYTHON    := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: $(LAYOUT)

$(LAYOUT): layout/doubler_core.tcl layout/extblock.py
	@mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/doubler_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "$@ was not written"; exit 1; }
	$(PYTHON) layout/extblock.py $@

layout-plot: $(LAYOUT)
	$(PYTHON) layout/plot.py $(LAYOUT) doc/doubler_core_layout.png

clean:
	rm -rf build
