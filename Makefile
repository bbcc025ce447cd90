# ---------------------------------------------------------------------------
# Makefile   Netlists, benches and tests of the Dintaf macro
# ---------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := gm_cell cmfb bias refdrv phase_detect tune_vi clamp cap_slave cap_master
NETLISTS  := $(CELLS:%=build/netlists/%.spice)
CONFIG    := signoff/dintaf.toml
BENCH     ?= macro
CORNER    ?= tt

export PDK := ihp-sg13g2

MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CAP_CELLS := cap_slave cap_master
CAP_GDS   := $(CAP_CELLS:%=build/gds/%.gds)
PYTHON_EXE ?= python3

.PHONY: all netlists sim main test signoff check headroom layout-caps doc-caps clean

all: netlists

netlists: $(NETLISTS)

# Leaf netlists
# xschem exits 1 without a netlist where HOME has no .xschem folder, so make it first.
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# One bench at one corner
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

main: netlists
	signoff sim $(CONFIG) macro --corner tt

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# Tests, the whole sign-off, then the open items
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending || status=1; exit $$status

# Cell headroom at the slow corner, outside the rows
headroom: netlists
	signoff sim $(CONFIG) headroom --corner ss_cold

# Capacitor arrays from their Magic scripts
layout-caps: $(CAP_GDS)

build/gds/%.gds: layout/%.tcl layout/cap_units.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@

# Pictures of the arrays for the documents
doc-caps: layout-caps
	$(PYTHON_EXE) layout/render_caps.py

clean:
	rm -rf build
