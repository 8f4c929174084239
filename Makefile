# Mekora build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
SHELL := /bin/bash

BLOCKS := tdac cds lgm enable cdta
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# A target whose recipe fails is deleted, so no half-written netlist or plot is taken for a good one.
.DELETE_ON_ERROR:
.PHONY: all netlist kit layout widespace layout-png schematic-png model model-vs-tune datasheet sim test pytest signoff crossings clean
all: netlist model
netlist: $(NETLISTS)

kit:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem" || { echo "make: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# xschem wants a ~/.xschem folder; several runs at once need the undo buffer in memory.
# A symbol xschem could not find leaves 'IS MISSING' in the netlist: that netlist is refused, with the log.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | kit
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "xschem: $< -> $@"
	@status=0; xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< \
	  >$(@D)/$*.xschem.log 2>&1 || status=$$?; \
	if [ $$status -ne 0 ] || [ ! -s $@ ] || grep -q 'IS MISSING' $@; then \
	  echo "make: no good netlist for $* (xschem exit $$status)"; \
	  if [ -f $@ ]; then grep 'IS MISSING' $@; fi; cat $(@D)/$*.xschem.log; rm -f $@; exit 1; fi

build/xschem/cdta.spice: xschem/cds.sch xschem/cds.sym xschem/lgm.sch xschem/lgm.sym

# The drawn CDTA into build/layout (Magic, then the rppd markers Magic does not write).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/cdta.gds
build/layout/cdta.gds: layout/cdta.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdta.tcl >magic.log 2>&1
	@grep -q "^cdta:" $(@D)/magic.log && test -s $(@D)/cdta_raw.gds || { grep -i "error" $(@D)/magic.log; exit 1; }
	@grep "^cdta:" $(@D)/magic.log
	klayout -zz -r layout/extblock.py -rd inp=$(@D)/cdta_raw.gds -rd out=$@

# The own check of wide-metal space (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck, run by signoff, can't see
# between two wide lines (layout/widespace.py), with its values from the kit's rule table. Then its planted case: the
# layout drawn from a copy of layout/cdta.tcl with tests/faults/cdta_cap_space.patch applied must fail it on M5.f.
KIT_DRC_RULES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
WSF := build/widespace-fault
widespace: build/layout/cdta.gds layout/widespace.py tests/faults/cdta_cap_space.patch
	klayout -zz -r layout/widespace.py -rd inp=$< -rd rules=$(KIT_DRC_RULES)
	@rm -rf $(WSF) && mkdir -p $(WSF)/layout $(WSF)/build/layout && cp layout/cdta.tcl $(WSF)/layout/
	patch -s -d $(WSF) -p1 < tests/faults/cdta_cap_space.patch
	cd $(WSF)/build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdta.tcl >magic.log 2>&1
	@test -s $(WSF)/build/layout/cdta_raw.gds || { echo "make: the planted case drew no layout"; exit 1; }
	@status=0; klayout -zz -r layout/widespace.py -rd inp=$(WSF)/build/layout/cdta_raw.gds -rd rules=$(KIT_DRC_RULES) \
	  >$(WSF)/widespace.log 2>&1 || status=$$?; \
	if [ $$status -eq 1 ] && grep -q '^widespace: M5.f .*: [1-9][0-9]* error' $(WSF)/widespace.log; then \
	  echo "widespace: the planted case (tests/faults/cdta_cap_space.patch) failed on M5.f, as it must"; \
	else echo "make: widespace passed the planted case (exit $$status)"; cat $(WSF)/widespace.log; exit 1; fi

# Its picture for doc/.
layout-png: doc/cdta_layout.png
doc/cdta_layout.png: build/layout/cdta.gds layout/png.py
	klayout -zz -r layout/png.py -rd inp=$< -rd out=$@

# Pictures of the cds and lgm schematics for doc/, drawn by xschem. xschem draws a PNG only on an X display:
# this target needs xvfb-run (Debian package xvfb). 6000 x 2400 pixels (lgm, wider, 7200 x 2700), so the size notes
# can be read; Pillow (matplotlib's) then stores them with a 16-colour palette, which keeps each under 300 kB.
SCHEMATIC_PNGS := doc/cds_sch.png doc/lgm_sch.png
schematic-png: $(SCHEMATIC_PNGS)
PNG_SIZE := 6000 2400
doc/lgm_sch.png: PNG_SIZE := 7200 2700
doc/%_sch.png: xschem/%.sch xschem/%.sym xschem/xschemrc | kit
	@command -v xvfb-run >/dev/null || { echo "make: schematic-png needs xvfb-run (apt-get install xvfb)"; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	xvfb-run -a -s '-screen 0 1600x1200x24' xschem -r -q --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png build/xschem/$*_sch.png $(PNG_SIZE)' $< \
	  </dev/null >build/xschem/$*_png.log 2>&1
	@test -s build/xschem/$*_sch.png || { cat build/xschem/$*_png.log; exit 1; }
	$(PYTHON) -c "import sys; from PIL import Image; \
	  Image.open(sys.argv[1]).convert('RGB').quantize(16).save(sys.argv[2], optimize=True)" build/xschem/$*_sch.png $@
	@ls -l $@

# The biquad's Verilog-A model, compiled from source. signoff/mekora.toml loads it into every simulation
# ([spice] osdi), so every target that simulates needs it first.
MODEL_OSDI := build/model/mekora.osdi
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/mekora.va
	@mkdir -p $(@D)
	openvaf model/mekora.va -o $@

# Once, outside CI: at each locked corner the transistor tune bench (about 8 minutes a corner on the extraction)
# and the model bench, and the worst model-against-transistor f0 error over the 16 codes.
model-vs-tune: netlist layout model
	$(PYTHON) -m meas.model_vs_tune --corners tt,ss_cold,ff_hot --out build/model-vs-tune

# The filter at typical, mid code: AC of lp and bp, plot in build/sim/; the leapfrog at codes 0, 8, 15 (on the
# CDTA's extraction, so the layout too): plots in build/sim/ and doc/leapfrog_tt.png.
sim: netlist layout model
	$(PYTHON) -m meas.showcase --out build/sim

# Outside CI: the datasheet's curves (doc/ds_*.png) from signoff sim runs of the benches at the three corners
# (build/datasheet/; tune takes about 8 minutes a corner on the extraction).
datasheet: netlist layout model
	$(PYTHON) -m meas.datasheet --runs build/datasheet --out doc

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration in signoff/, whole; a line as it starts, its verdict as it ends.
signoff: netlist layout model
	@set -eo pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c: started $$(date -u +%H:%M:%S)"; \
	  status=0; signoff run $$c | tee build/signoff-$$(basename $$c .toml).log || status=$$?; \
	  echo "== signoff run $$c: $$(tail -n 1 build/signoff-$$(basename $$c .toml).log | cut -c1-60) (exit $$status)"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# The README's test command: measurement tests, the own wide-metal space check, then signoff run on each
# configuration.
test: pytest widespace signoff

# Once, outside CI: each block's shortest bench and the filter's mid and tune at the crossings, into doc/.
crossings: netlist layout model
	$(PYTHON) benches/crossings.py --out doc/crossings.md

clean:
	rm -rf build
