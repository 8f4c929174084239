# Mekora build.
#   make          netlist every xschem schematic into build/xschem/
#   make sim      the filter at typical, mid code: AC of lp and bp, plot in build/sim/
#   make layout   the drawn CDTA: build/layout/cdta.gds (Magic, then the rppd markers)
#   make layout-png  its picture, doc/cdta_layout.png
#   make test     measurement tests, then signoff run on each configuration in signoff/
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

BLOCKS := tdac cds lgm enable cdta
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout layout-png sim test pytest signoff clean
all: netlist
netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder; several runs at once need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< >$(@D)/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(@D)/$*.xschem.log; exit 1; }

build/xschem/cdta.spice: xschem/cds.sch xschem/cds.sym xschem/lgm.sch xschem/lgm.sym

# The CDTA layout: Magic draws it from layout/cdta.tcl in build/layout (its kit cells land there too); Magic
# writes no EXTBlock over an rppd, so layout/extblock.py adds it to the GDS that sign-off reads.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/cdta.gds
build/layout/cdta.gds: layout/cdta.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdta.tcl >magic.log 2>&1
	@grep -q "^cdta:" $(@D)/magic.log && test -s $(@D)/cdta_raw.gds || { grep -i "error" $(@D)/magic.log; exit 1; }
	@grep "^cdta:" $(@D)/magic.log
	klayout -zz -r layout/extblock.py -rd inp=$(@D)/cdta_raw.gds -rd out=$@

layout-png: doc/cdta_layout.png
doc/cdta_layout.png: build/layout/cdta.gds layout/png.py
	klayout -zz -r layout/png.py -rd inp=$< -rd out=$@

sim: netlist
	$(PYTHON) -m meas.showcase --out build/sim

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build
