# Tulip-ring build, tests and sign-off

CELLS := tulip_core tulip_error_amp tulip_bias tulip_level_shift tulip_shaper tulip_buffer tulip_prescaler tulip_charge_pump tulip_loop_filter
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/tulip_ring.toml

# pinned packages in a virtual environment of our own; the benches run in it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

# xschem wants a ~/.xschem folder; give it one of its own under build/
XSCHEM_HOME := $(CURDIR)/build/home

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv netlists model test tune signoff clean
.DELETE_ON_ERROR:

all: venv netlists

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# the Verilog-A model, which the VCO configuration's [spice] section loads
model: build/model/tulip_vco.osdi

build/model/tulip_vco.osdi: model/tulip_vco.va
	@mkdir -p build/model
	openvaf $< -o $@

test: venv netlists layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(PYTHON) layout/rules.py build/gds/tulip_core.gds --cell tulip_core

# main job: the whole VCO's tuning curve at tt
tune: venv netlists merged model
	$(RUN) signoff sim $(CONFIG) tune --corner tt --samples 0

# every configuration at once, each with its log under build/; the verdict lines decide
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: venv netlists layout merged model
	@for config in $(CONFIGS); do \
		$(RUN) signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		log=build/signoff_$$(basename $$config .toml).log; \
		echo; echo "$$config:"; cat $$log; \
		case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

clean:
	rm -rf build

# the PLL logic's benches one at a time: the reset test, the d_cosim run behind the prescaler, the flow
.PHONY: reset cosim flow
reset cosim flow: venv netlists
	$(RUN) signoff sim $(CONFIG) $@ --corner tt

include layout/layout.mk

# runs kept outside CI, recorded in doc/runs.rst
.PHONY: extracted merged powerup ring-sweep crossings dip rest prescaler toggle plots pll schematic-tune
extracted: build/extracted/tulip_core.spice

build/extracted/tulip_core.spice: build/gds/tulip_core.gds build/netlist/tulip_core.spice
	$(RUN) signoff extract signoff/tulip_core.toml
	@test -s $@

# Magic's extraction with its parallel fingers merged, which the whole VCO's benches simulate
merged: build/extracted/tulip_core_merged.spice

build/extracted/tulip_core_merged.spice: build/extracted/tulip_core.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@

crossings: venv netlists layout
	$(RUN) signoff run benches/extra/crossings.toml

# one target a corner, so that make -j4 dip runs them side by side
dip: dip-tt dip-ss_cold dip-ss_hot dip-ff_hot

dip-%: venv netlists merged
	$(PYTHON) benches/extra/dip.py $*

powerup: venv netlists merged
	$(PYTHON) benches/extra/powerup.py

ring-sweep: venv netlists merged
	$(PYTHON) benches/extra/ring_sweep.py

rest: venv netlists merged
	$(PYTHON) benches/extra/rest.py

prescaler: venv netlists
	$(PYTHON) benches/extra/prescaler.py

# the PLL with the VCO, prescaler and pump as transistors, enabled from the VCO stopped at tt; make pll REUSE=1
# reads a finished run again
pll: venv netlists merged
	$(PYTHON) benches/extra/pll.py $(if $(REUSE),--reuse)

toggle:
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} sta -no_splash -exit benches/extra/toggle/toggle.tcl

# The tuning curves with the schematic core at the four corners, which the datasheet's tuning plot shows.
# signoff sim exits 1 here, because without the layout's loads the clock is not read at 1.3 V and
# tuning_high reads 0 (see the README), so the target checks instead that every corner printed its figures.
schematic-tune: venv netlists model
	-$(RUN) signoff sim $(CONFIG) tune --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_hot -j 2 \
		--out build/schematic_tune
	@for corner in tt ss_cold ss_hot ff_hot; do \
		grep -q "^duty_max_pct = " build/schematic_tune/spec/tune/$$corner/command.log || \
			{ echo "schematic-tune: no figures at $$corner"; exit 1; }; \
	done

# the datasheet's plots from a whole sign-off run in RUN (build/signoff/tulip_ring by default), made on commit
# COMMIT, and from make schematic-tune, made on commit SCHEMATIC_COMMIT
RUN_FOLDER ?= build/signoff/tulip_ring
plots: venv
	@test -n "$(COMMIT)" -a -n "$(SCHEMATIC_COMMIT)" || \
		{ echo "make plots COMMIT=<commit of the sign-off run> SCHEMATIC_COMMIT=<commit of make schematic-tune>"; exit 1; }
	$(PYTHON) doc/plots.py $(RUN_FOLDER) doc $(COMMIT) build/schematic_tune $(SCHEMATIC_COMMIT)

# the model's parameters at each corner, fitted by the model bench, for the PLL benches and the datasheet;
# signoff sim exits 1 while model_agreement is missed (signoff/pending), so each corner is checked for the
# bench's last figure instead
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
# (each corner's run, with the bench's printout in command.log, stays in build/model_params/CORNER)
.PHONY: model-params
model-params: venv netlists merged model
	@for corner in $(MODEL_CORNERS); do \
		run=build/model_params/$$corner; rm -rf $$run; \
		$(RUN) signoff sim $(CONFIG) model --corner $$corner --out $$run > build/model_$$corner.log 2>&1; \
		grep -q "^spur_dbc = " $$run/spec/model/$$corner/command.log || { tail -5 build/model_$$corner.log; exit 1; }; \
		{ echo "* generated by make model-params: the model bench's fit at $$corner, commit $$(git rev-parse --short HEAD)"; \
		  cat $$run/spec/model/$$corner/tulip_vco.model; } > model/params/$$corner.model; \
		echo "model/params/$$corner.model"; \
	done
