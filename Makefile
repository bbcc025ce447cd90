# ---------------------------------------------------------------------------
# Makefile   Netlists, benches and tests of the Dintaf macro
# ---------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := gm_cell cmfb bias refdrv phase_detect tune_vi
NETLISTS  := $(CELLS:%=build/netlists/%.spice)
CONFIG    := signoff/dintaf.toml
BENCH     ?= macro
CORNER    ?= tt

export PDK := ihp-sg13g2

.PHONY: all netlists sim main test signoff check headroom layout clean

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

# Cell headroom at the slow corner and the crossings, outside the rows
CROSSINGS := ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs,sf,fs

headroom: netlists
	signoff sim $(CONFIG) headroom --corner ss_cold
	signoff sim crossings/crossings.toml headroom --corner $(CROSSINGS)

# Drawn gm_cell
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/gm_cell.gds

build/gds/gm_cell.gds: layout/gm_cell.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl
	@test -s $@

clean:
	rm -rf build
