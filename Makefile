# ---------------------------------------------------------------------------
# Makefile   Netlists, layouts, benches and tests of the Dintaf macro
# ---------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CELLS      := gm_cell cmfb bias refdrv phase_detect tune_vi clamp cap_array
NETLISTS   := $(CELLS:%=build/netlists/%.spice)
CAP_CELLS  := cap_array
RES_CELLS  := cmfb clamp
DRAWN      := gm_cell $(RES_CELLS) $(CAP_CELLS)
GDS        := $(DRAWN:%=build/gds/%.gds)
MOS_CELLS  := gm_cell $(RES_CELLS)
MERGED     := $(MOS_CELLS:%=build/merged/%.spice)

CONFIG     := signoff/dintaf.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS  := ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs,sf,fs
BENCH      ?= macro
CORNER     ?= tt
JOBS       ?= 4
MISMATCH_CORNERS ?= tt,ss_cold
CROSS_BENCHES ?= startup cmfb headroom pd macro wake overload
DUTY_CORNERS ?= tt,ss_cold,ff_hot
SWEEP_CORNERS ?= tt,ss_cold,ff_hot
SWEEP_CELLS  ?= model

export PDK := ihp-sg13g2

.PHONY: all netlists layout layout-caps merged model doc-layout doc-plots sim main test signoff check \
        headroom crossings mismatch merge-stats duty noise sweeps sweep-thd sweep-im3 sweep-response \
        sweep-plots clean

all: netlists layout merged model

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

# Magic leaves EXTBlock off its rppd, so it is added to the written GDS.
$(RES_CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# Netlists that the macro configuration simulates: signoff's extraction
# with the fingers of each MOS device merged (layout/merge_fingers.py).
# signoff extract writes nothing for a layout that does not match its
# schematic, so this is not part of make layout, which the planted layout
# fault builds. The slave's configuration gives the extraction, because the
# macro's names these files as its own.
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds build/netlists/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/slave.toml $*
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/$*.spice $@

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

# One nominal run at the typical corner; the mismatch samples run in CI and make mismatch.
main: all
	signoff sim $(CONFIG) macro --corner tt --samples 0 -j 1

test: netlists
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Tests, the whole sign-off of every configuration, then the open items
# The other configurations run beside the macro's, each with its output held
# in a log until the macro's run ends, so that the runs do not interleave.
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

check: test layout merged model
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
# Each record is written in build/ first and copied at the end, so that git
# describe does not see the tracked record being rewritten as a change.
crossings: all
	@mkdir -p doc/records build/records
	{ echo "Generated by make crossings on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  echo "signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS)"; echo; \
	  signoff sim crossings/crossings.toml $(CROSS_BENCHES) \
	    --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings 2>&1; \
	  echo; cat build/crossings/spec/table.md; } > build/records/crossings.txt
	cp build/records/crossings.txt doc/records/crossings.txt

mismatch: all
	@mkdir -p doc/records build/records
	{ echo "Generated by make mismatch on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  echo "signoff sim signoff/dintaf.toml macro --corner $(MISMATCH_CORNERS) --samples 30 -j $(JOBS)"; echo; \
	  signoff sim signoff/dintaf.toml macro --corner $(MISMATCH_CORNERS) --samples 30 -j $(JOBS) \
	    --out build/mismatch 2>&1; \
	  echo; cat build/mismatch/spec/table.md; } > build/records/mismatch.txt
	cp build/records/mismatch.txt doc/records/mismatch.txt

# sigma(G) of 64 gm_cells on the merged netlist against Magic's per-finger one
MERGE_SAMPLES ?= 8
merge-stats: all
	@mkdir -p doc/records build/records
	@status=0; \
	{ echo "Generated by make merge-stats on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  for netlists in merged extracted; do \
	    echo "signoff sim signoff/dintaf.toml gm_mismatch --corner tt --samples $(MERGE_SAMPLES) -j $(JOBS) -D netlists=$$netlists"; \
	    signoff sim signoff/dintaf.toml gm_mismatch --corner tt --samples $(MERGE_SAMPLES) -j $(JOBS) \
	      -D netlists=$$netlists --out build/merge_stats/$$netlists 2>&1 || status=1; echo; \
	  done; \
	  python3 benches/merge_stats.py build/merge_stats/merged build/merge_stats/extracted 2>&1 || status=1; \
	} > build/records/merge_stats.txt; \
	cp build/records/merge_stats.txt doc/records/merge_stats.txt; \
	exit $$status

# The macro bench with clk_ref at 40 % and 60 % duty, the ends of its stated range
duty: all
	@mkdir -p doc/records build/records
	{ echo "Generated by make duty on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  echo "signoff sim crossings/duty.toml macro_duty40 macro_duty60 --corner $(DUTY_CORNERS) --samples 0 -j $(JOBS)"; echo; \
	  signoff sim crossings/duty.toml macro_duty40 macro_duty60 --corner $(DUTY_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/duty 2>&1; } > build/records/duty.txt
	cp build/records/duty.txt doc/records/duty.txt

# ---------------------------------------------------------------------------
# Noise estimate and long sweeps of the slave
# ---------------------------------------------------------------------------
# Each bench of sweeps/sweeps.toml holds the tuning at the master's quadrature
# value. The sweeps run on the fitted model cell unless SWEEP_CELLS=transistor,
# whose records take the suffix _transistor. SWEEP_JOBS=1 lets two targets
# run side by side within two ngspice processes.
SWEEP_JOBS ?= 2
SOURCE_model      := the Verilog-A model of gm_cell, fitted at each corner, in the slave and the master, with cmfb, clamp and the capacitor arrays extracted. The transistor check points come from the transistor-level slave and master with gm_cell extracted
SOURCE_transistor := the transistor-level slave and master, with gm_cell, cmfb, clamp and the capacitor arrays extracted, not from the Verilog-A model

# $(call sweep_record,BENCH,RECORD,CELLS)
# The record is written in build/ first, so that git describe does not see
# the tracked record being rewritten as a change of the tree.
define sweep_record
	@mkdir -p doc/records build/sweeps
	@status=0; \
	{ echo "Generated by make $@ on $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)."; \
	  echo "The figures come from $(SOURCE_$(3))."; \
	  echo "SWEEP_CELLS=$(3) signoff sim sweeps/sweeps.toml $(1) --corner $(SWEEP_CORNERS) --samples 0 -j 1"; echo; \
	  SWEEP_CELLS=$(3) SWEEP_JOBS=$(SWEEP_JOBS) nice -n 10 signoff sim sweeps/sweeps.toml $(1) \
	    --corner $(SWEEP_CORNERS) --samples 0 -j 1 --out build/sweeps/$(1)_$(3) 2>&1 || status=1; \
	  echo; cat build/sweeps/$(1)_$(3)/spec/table.md || status=1; \
	  for corner in $$(echo $(SWEEP_CORNERS) | tr , ' '); do \
	    echo; cat build/sweeps/$(1)_$(3)/spec/$(1)/$$corner/*_table.txt 2>/dev/null || \
	      { echo "$$corner: no table, the run failed (build/sweeps/$(1)_$(3)/spec/$(1)/$$corner/command.log)"; status=1; }; \
	  done; } > build/sweeps/$(2)_$(3).txt; \
	cp build/sweeps/$(2)_$(3).txt doc/records/$(2)$(if $(filter transistor,$(3)),$(if $(filter noise,$(1)),,_transistor)).txt; \
	exit $$status
endef

noise: all
	$(call sweep_record,noise,noise,transistor)

sweeps: sweep-thd sweep-im3 sweep-response
	$(MAKE) sweep-plots

sweep-thd: all
	$(call sweep_record,sweep_thd,sweep_thd,$(SWEEP_CELLS))

sweep-im3: all
	$(call sweep_record,sweep_im3,sweep_im3,$(SWEEP_CELLS))

sweep-response: all
	$(call sweep_record,sweep_response,sweep_response,$(SWEEP_CELLS))

# The pictures are drawn from the runs above and named in their records.
sweep-plots:
	python3 benches/sweep_plots.py build/sweeps $(SWEEP_CELLS) doc

clean:
	rm -rf build
