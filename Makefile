# ridgeband_lna: build from source and run the project's own tests. `make help` lists the targets.
# The tools' output goes to logs under build/log (one file a step); a failed step prints the end of its log.
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
ROOT := $(CURDIR)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_stage1 lna_stage bias_dac1 bias_dac replica1 replica strongarm vcas_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

LOG := build/log
# $(call logged,NAME,COMMAND): the command's output into build/log/NAME.log; on a failure the log's last 40 lines,
# and the step fails (COMMAND holds no comma: make would split it there)
logged = mkdir -p $(LOG) && { $(2); } > $(LOG)/$(1).log 2>&1 || \
  { rc=$$?; echo "$(1) failed (exit $$rc), the end of $(LOG)/$(1).log:"; tail -n 40 $(LOG)/$(1).log; exit $$rc; }

.PHONY: all help netlists lvsnets test demo pydeps-test pydeps-demo stages straps tune tune-drawn return-sweep crossings \
  layout model p1db clean
all: netlists lvsnets cosim layout model

help:
	@echo "make [all]        netlists (xschem), the logic's co-simulation library, the drawn blocks' layouts, the model"
	@echo "make demo         the main job: the wake bench at tt through signoff, its figures and build/demo/wake.png"
	@echo "make test         the measurement and co-simulation tests (pytest)"
	@echo "make netlists     the leaf cells' netlists from cells/*.sch into build/xschem"
	@echo "make layout       the drawn blocks from their Magic Tcl scripts (layout/) into build/layout"
	@echo "make model        the Verilog-A model (model/ridgeband_lna.va) compiled by OpenVAF"
	@echo "make stages       the per-stage runs at tt, slow_hot and fast_cold (tune/stages.py) into build/tune/rec"
	@echo "make tune         the fit of the four networks on per-stage runs at four corners, build/tune/fit.txt"
	@echo "make tune-drawn   the same fit with both stage cells as extracted from their layouts, build/tune/fit_drawn.txt"
	@echo "make straps       each drawn stage core alone at slow_hot with and without its straps' R and L, build/straps"
	@echo "make return-sweep the largest return both baluns may share (tune/returns.py, outside CI), build/returns"
	@echo "make p1db         the compression sweep of the transistor chain at each corner (outside CI), model/op1db.toml"
	@echo "make crossings    each block's shortest bench at the crossing corners (outside CI), build/crossings"
	@echo "make clean        removes build/"
	@echo "Logs: build/log/<step>.log (CI: build/log/ci_<step>.log). PDK_ROOT defaults to /opt/pdk."

netlists: $(NETLISTS)

# xschem writes each leaf cell as a real .subckt (top_is_subckt); its undo buffer in memory so that
# several runs may start together.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "xschem   $<"
	@$(call logged,xschem_$*,xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<)
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@ (log: $(LOG)/xschem_$*.log)"; exit 1; }

include cosim/cosim.mk

# The Verilog-A model, compiled by OpenVAF; loaded by every simulation through the configuration's [spice] osdi.
model: build/model/ridgeband_lna.osdi
build/model/ridgeband_lna.osdi: model/ridgeband_lna.va
	@mkdir -p build/model
	@echo "openvaf  $<"
	@$(call logged,model,openvaf $< -o $@)

# Python packages that a target imports, installed with pip only when missing (and only these)
define pip_missing
	@missing=$$(for m in $(1); do python3 -c "import $$m" 2>/dev/null || echo $$m; done); \
	if [ -n "$$missing" ]; then echo "pip install $$missing"; \
	  $(call logged,pip,python3 -m pip install -q --disable-pip-version-check $$missing); fi
endef
pydeps-test:
	$(call pip_missing,numpy scipy pytest)
pydeps-demo:
	$(call pip_missing,numpy scipy matplotlib)

test: all pydeps-test
	python3 -m pytest -q tests

# The wake bench at tt (nominal sample) into build/demo, then its figures (done time, codes, stage currents and
# their errors at done, gain) and its plot build/demo/wake.png (ridgeband/datasheet.py's wake plot)
DEMO := build/demo
demo: all pydeps-demo
	signoff sim signoff/ridgeband_lna.toml wake --corner tt --out $(DEMO)
	@grep -E "^(note: enable at|note: final codes|note: \.sp at|[a-z_]+ = )" $(DEMO)/spec/wake/tt/command.log \
	  || { echo "the wake run printed no figures: $(DEMO)/spec/wake/tt/command.log"; exit 1; }
	@python3 -c 'import sys, matplotlib; matplotlib.use("Agg"); import matplotlib.pyplot as plt; \
	  from pathlib import Path; from ridgeband import datasheet; \
	  datasheet.wake(plt, Path(sys.argv[1]), Path(sys.argv[2]))' $(DEMO)/spec $(DEMO)
	@echo "plot: $(DEMO)/wake.png (EN and DONE, the three codes, the three stage currents)"

STAGE_CORNERS := tt slow_hot fast_cold
stages: netlists
	@mkdir -p build/tune/rec
	for c in $(STAGE_CORNERS); do python3 -m tune.stages $$c build/tune/rec > build/tune/rec/$$c.txt || exit 1; done
	cat $(STAGE_CORNERS:%=build/tune/rec/%.txt)

TUNE_EVALS := 3000
TUNE_STARTS := 6
tune: netlists
	@mkdir -p build/tune
	python3 -m tune.fit --evals $(TUNE_EVALS) --starts $(TUNE_STARTS) > build/tune/fit.txt
	cat build/tune/fit.txt

# the same fit with both stage cells as signoff extracts their layouts, started from the chain's networks;
# TUNE_JOBS starts at a time; TUNE_FLAGS=--apply writes the best networks into spice/ridgeband_lna.spice;
# TUNE_STRAPS=1 fits on the extractions with the drawn straps' R and L put in (tune/straps.py, each corner)
TUNE_JOBS := 3
TUNE_FLAGS :=
tune-drawn: netlists lvsnets layout
	@mkdir -p build/tune
	signoff extract signoff/lna_stage1.toml lna_stage1
	signoff extract signoff/lna_stage.toml lna_stage
	$(if $(TUNE_STRAPS),for c in tt slow_hot slow_cold fast_cold; do python3 -m tune.straps $$c build/straps || exit 1; done)
	RIDGEBAND_EXTRACTED=lna_stage1,lna_stage RIDGEBAND_STRAPS=$(TUNE_STRAPS) python3 -m tune.fit --evals $(TUNE_EVALS) --starts $(TUNE_STARTS) \
	  --start chain --jobs $(TUNE_JOBS) $(TUNE_FLAGS) > build/tune/fit_drawn.txt
	cat build/tune/fit_drawn.txt

# Each drawn stage core alone at slow_hot, with and without its straps' R and estimated L (tune/straps.py, outside
# CI): the stand-in for the wire resistance that signoff does not extract from these cells
straps: netlists lvsnets layout
	signoff extract signoff/lna_stage1.toml lna_stage1
	signoff extract signoff/lna_stage.toml lna_stage
	python3 -m tune.straps slow_hot build/straps

# The largest ground return that both baluns may share and keep mu >= 1, at each corner (tune/returns.py, outside CI;
# recorded in docs/returns.md)
RETURN_JOBS := 2
return-sweep: all
	python3 -m tune.returns --jobs $(RETURN_JOBS) build/returns | tee build/returns.txt

# The drawn blocks' LVS netlists: the xschem netlist without its ideal capacitors (the estimated wire loads that
# the schematic simulates until the block's extraction replaces them in the chain); generated, never committed.
DRAWN := lna_stage1 lna_stage bias_dac1 replica1
lvsnets: $(DRAWN:%=build/lvs/%.spice)
build/lvs/%.spice: build/xschem/%.spice
	@mkdir -p build/lvs
	@echo "lvsnet   $<"
	@{ echo "* generated by make from $< (ideal C lines of the estimated wire loads left out): do not edit"; \
	  grep -v '^C' $<; } > $@

# Drawn blocks: one Magic Tcl script a block, run in batch mode with the kit's Magic set-up; each script writes
# build/layout/<cell>.gds itself; the old one is removed first, so a script that stops on its own sizing rule
# leaves none and the rule fails.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(LAYOUTS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*)
	@mkdir -p build/layout
	@rm -f $@
	@echo "magic    $<"
	@$(call logged,layout_$*,(cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/$*.tcl < /dev/null))
	@test -s $@ || { echo "layout/$*.tcl wrote no $@ (log: $(LOG)/layout_$*.log)"; exit 1; }

# The large-signal sweep of the transistor chain at each corner (tune/p1db.py, outside CI): drawn blocks as
# signoff extracts them; its record model/op1db.toml gives the model its compression (recorded in docs/p1db.md)
P1DB_CORNERS := tt slow_hot slow_cold fast_cold
p1db: all
	for c in $(DRAWN); do signoff extract signoff/ridgeband_lna.toml $$c || exit 1; done
	for c in $(P1DB_CORNERS); do python3 -m tune.p1db $$c build/p1db || exit 1; done
	python3 -m tune.p1db --record build/p1db $(P1DB_CORNERS) > model/op1db.toml
	cat model/op1db.toml

CROSS_CORNERS := x_slow_cold_high x_fast_hot_low x_mixed_low_high x_mixed_high_low x_passives_fast x_passives_slow
CROSS_BENCHES := sp cmstab dac replica comp wake
CROSS_JOBS := 3
crossings: all
	@mkdir -p build/crossings
	for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do echo "$$c $$b"; done; done | \
	  xargs -P $(CROSS_JOBS) -L 1 sh -c 'signoff sim tune/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.txt 2>&1 || \
	    echo "$$0 $$1: signoff sim exit $$?" >> build/crossings/$$0-$$1.txt'
	grep -h "^[a-z]* x_" build/crossings/*.txt

clean:
	rm -rf build
