# Mekora build.
#   make          netlist every xschem schematic into build/xschem/
#   make sim      the filter at typical, mid code: AC of lp and bp, plot in build/sim/
#   make test     measurement tests, then signoff run on each configuration in signoff/
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

BLOCKS := tdac cds lgm enable cdta
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist sim test pytest signoff clean
all: netlist
netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder; several runs at once need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< >$(@D)/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(@D)/$*.xschem.log; exit 1; }

build/xschem/cdta.spice: xschem/cds.sch xschem/cds.sym xschem/lgm.sch xschem/lgm.sym

sim: netlist
	$(PYTHON) -m meas.showcase --out build/sim

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build
