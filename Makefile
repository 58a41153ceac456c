# ridgeband_lna: build from source and run the project's own tests.
#   make            netlists (xschem), the co-simulation library of the calibration logic and the drawn blocks
#   make test       the measurement and co-simulation tests (pytest)
#   make demo       the main job: the wake bench at the typical corner, through signoff
#   make stages     the per-stage runs at tt, slow_hot and fast_cold (tune/stages.py), into build/tune/rec
#   make tune       the fit of the four networks (tune/fit.py) on per-stage runs at the four corners (stage 1 as
#                   signoff extracts its layout), into
#                   build/tune/fit.txt (recorded in docs/tuning.md, failures too)
#   make layout     the drawn blocks (layout/<cell>.tcl, Magic Tcl scripts) into build/layout/<cell>.gds
#   make crossings  each block's shortest bench at the crossings of tune/crossings.toml (outside CI), nominal
#                   sample, into build/crossings (recorded in docs/crossings.md)
ROOT := $(CURDIR)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_stage1 lna_stage bias_dac1 bias_dac replica1 replica strongarm vcas_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test demo stages tune crossings layout clean
all: netlists cosim layout

netlists: $(NETLISTS)

# xschem writes each leaf cell as a real .subckt (top_is_subckt); its undo buffer in memory so that
# several runs may start together.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; exit 1; }

include cosim/cosim.mk

test: all
	python3 -m pytest -q tests

demo: all
	signoff sim signoff/ridgeband_lna.toml wake --corner tt

STAGE_CORNERS := tt slow_hot fast_cold
stages: netlists
	@mkdir -p build/tune/rec
	for c in $(STAGE_CORNERS); do python3 -m tune.stages $$c build/tune/rec > build/tune/rec/$$c.txt || exit 1; done
	cat $(STAGE_CORNERS:%=build/tune/rec/%.txt)

TUNE_EVALS := 3000
TUNE_STARTS := 6
tune: netlists layout
	@mkdir -p build/tune
	signoff extract signoff/lna_stage1.toml lna_stage1
	python3 -m tune.fit --evals $(TUNE_EVALS) --starts $(TUNE_STARTS) > build/tune/fit.txt
	cat build/tune/fit.txt

# Drawn blocks: one Magic Tcl script a block, run in batch mode with the kit's Magic set-up; each script writes
# build/layout/<cell>.gds itself.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(LAYOUTS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/$*.tcl < /dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

CROSS_CORNERS := x_slow_cold_high x_fast_hot_low x_mixed_low_high x_mixed_high_low x_passives_fast x_passives_slow
CROSS_BENCHES := sp cmstab dac replica comp wake
crossings: all
	@mkdir -p build/crossings
	for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  signoff sim tune/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$c-$$b \
	    > build/crossings/$$c-$$b.txt 2>&1 || echo "$$c $$b: signoff sim exit $$?" >> build/crossings/$$c-$$b.txt; \
	done; done
	grep -h "^[a-z]* x_" build/crossings/*.txt

clean:
	rm -rf build
