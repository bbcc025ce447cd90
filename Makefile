# ---------------------------------------------------------------------------
# Makefile   Netlists, layouts, benches and tests of the Dintaf macro
# ---------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CELLS      := gm_cell cmfb bias refdrv phase_detect tune_vi clamp cap_slave cap_master
NETLISTS   := $(CELLS:%=build/netlists/%.spice)
CAP_CELLS  := cap_slave cap_master
RES_CELLS  := cmfb clamp
DRAWN      := gm_cell $(RES_CELLS) $(CAP_CELLS)
GDS        := $(DRAWN:%=build/gds/%.gds)

CONFIG     := signoff/dintaf.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS  := ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs,sf,fs
BENCH      ?= macro
CORNER     ?= tt
JOBS       ?= 4
MISMATCH_CORNERS ?= tt,ss_cold
CROSS_BENCHES ?= startup cmfb headroom pd macro wake overload
DUTY_CORNERS ?= tt

export PDK := ihp-sg13g2

.PHONY: all netlists layout layout-caps model doc-layout doc-plots sim main test signoff check \
        headroom crossings mismatch duty clean

all: netlists layout model

netlists: $(NETLISTS)

# ---------------------------------------------------------------------------
# Leaf netlists
# ---------------------------------------------------------------------------
# xschem exits 1 without a netlist where HOME has no .xschem folder, so make it first.
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------
layout: $(GDS)

layout-caps: $(CAP_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@

$(CAP_CELLS:%=build/gds/%.gds): layout/cap_units.tcl

# Magic leaves EXTBlock off its rppd, so it is added to the written GDS.
$(RES_CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl layout/analog_rows.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# Pictures of the drawn cells for the documents
doc-layout: layout
	$(PYTHON_EXE) layout/render_caps.py
	$(PYTHON_EXE) layout/gm_cell_png.py
	$(PYTHON_EXE) layout/cell_png.py

# Wake-up picture of the datasheet from one wake run at tt
# The run's own rows are judged by the sign-off, so its exit status is not
# taken here. plot_wake.py fails when the run left no records.
PLOT_COMMAND := signoff sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out build/plots

doc-plots: all
	-$(PLOT_COMMAND)
	$(PYTHON_EXE) doc/plot_wake.py build/plots/spec/wake/tt \
	  --command "$(PLOT_COMMAND)" --commit "$$(git describe --always --dirty)"

# ---------------------------------------------------------------------------
# Verilog-A model
# ---------------------------------------------------------------------------
# signoff loads the compiled model before any run starts, so it is built here
# and never from the model bench, whose corners run in parallel.
model: build/gm_cell.osdi

build/gm_cell.osdi: model/gm_cell.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# ---------------------------------------------------------------------------
# Benches and sign-off
# ---------------------------------------------------------------------------
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

main: all
	signoff sim $(CONFIG) macro --corner tt

test: netlists
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Tests, the whole sign-off of every configuration, then the open items
# The other configurations run beside the macro's, each with its output held
# in a log until the macro's run ends, so that the runs do not interleave.
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

check: test layout model
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "--- signoff/pending"; cat signoff/pending || status=1; exit $$status

# Cell headroom at the slow corner and the crossings, outside the rows
headroom: all
	signoff sim $(CONFIG) headroom --corner ss_cold
	signoff sim crossings/crossings.toml headroom --corner $(CROSSINGS)

# ---------------------------------------------------------------------------
# Records outside CI
# ---------------------------------------------------------------------------
# Each writes the whole output of its run and signoff's row table under
# doc/records/, failures included, with the command that made it.
crossings: all
	@mkdir -p doc/records
	{ echo "Generated by make crossings on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  echo "signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS)"; echo; \
	  signoff sim crossings/crossings.toml $(CROSS_BENCHES) \
	    --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings 2>&1; \
	  echo; cat build/crossings/spec/table.md; } > doc/records/crossings.txt

mismatch: all
	@mkdir -p doc/records
	{ echo "Generated by make mismatch on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  echo "signoff sim signoff/dintaf.toml macro --corner $(MISMATCH_CORNERS) --samples 30 -j $(JOBS)"; echo; \
	  signoff sim signoff/dintaf.toml macro --corner $(MISMATCH_CORNERS) --samples 30 -j $(JOBS) \
	    --out build/mismatch 2>&1; \
	  echo; cat build/mismatch/spec/table.md; } > doc/records/mismatch.txt

# The macro bench with clk_ref at 40 % and 60 % duty, the ends of its stated range
duty: all
	@mkdir -p doc/records
	{ echo "Generated by make duty on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  echo "signoff sim crossings/duty.toml macro_duty40 macro_duty60 --corner $(DUTY_CORNERS) --samples 0 -j $(JOBS)"; echo; \
	  signoff sim crossings/duty.toml macro_duty40 macro_duty60 --corner $(DUTY_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/duty 2>&1; } > doc/records/duty.txt

clean:
	rm -rf build
