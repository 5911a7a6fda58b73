# Tulip-ring build, tests and sign-off

CELLS := tulip_core tulip_error_amp tulip_bias tulip_level_shift tulip_shaper tulip_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/tulip_ring.toml

# xschem wants a ~/.xschem folder; give it one of its own under build/
XSCHEM_HOME := $(CURDIR)/build/home

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists schematics test tune signoff clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.cir xschem/place.py
	$(PYTHON) xschem/place.py $< $@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

test: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# main job: the whole VCO's tuning curve at tt
tune: netlists
	signoff sim $(CONFIG) tune --corner tt

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

# runs kept outside CI, recorded in doc/runs.rst
.PHONY: powerup ring-sweep
powerup: netlists
	$(PYTHON) benches/extra/powerup.py

ring-sweep: netlists
	$(PYTHON) benches/extra/ring_sweep.py
